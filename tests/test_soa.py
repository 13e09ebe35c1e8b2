import contextlib
import io
import os
import re

import numpy
import pytest

from conftest import ROOT, case
from duqshift import kit, soa

EXTRACTED = os.path.join(ROOT, "build", "extracted", "duq_lsup_1.spice")
PORTS = ("A", "X", "VDD", "VDDH", "VSS")
VDD, VDDH = 1.2, 3.6
REPORT = re.compile(r"^duq_lsup_1 (thin|thick)-oxide: ([\d.]+) V.* on (\S+) \(\S+\) from "
                    r"(\w+) \((\S+)\) to (\w+) \((\S+)\) in (\S+) at ([\d.]+) ns")


def _device(name, nets, model="sg13_hv_nmos"):
    return soa.Device(name, model, tuple(nets))


def _run(**nodes):
    return {"toggle": (numpy.array([0.0, 1e-9, 2e-9]),
                       {net: numpy.array(volts) for net, volts in nodes.items()})}


# netlist

def test_thin_and_thick_devices_are_told_apart():
    devices = soa.read_devices(case("soa_devices.spice"))["duq_case"].devices
    assert [(device.name, device.thick) for device in devices] == [
        ("X0", False), ("M1", False), ("X2", True), ("X3", True)]
    assert devices[1].model == "sg13_lv_pmos"
    assert devices[3].nets == ("X", "ab", "VDDH", "VDDH")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(soa.SoaError, match="no such file"):
        soa.read_devices(str(tmp_path / "none.spice"))


def test_garbled_device_line_fails():
    with pytest.raises(soa.SoaError, match=r"soa_garbled.spice:3: X3 has 3 terminals, not 4"):
        soa.read_devices(case("soa_garbled.spice"))


# maxima

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_highest_terminal_voltage_whichever_device_comes_first(order):
    devices = [_device("X0", ["d0", "g0", "VSS", "VSS"]),
               _device("X1", ["d1", "g1", "VSS", "VSS"])]
    runs = _run(d0=[0, 3.0, 0], g0=[0, 0, 0], d1=[1.0, 0, 0], g1=[3.3, 0, 0], vss=[0, 0, 0])
    peak = soa.worst([devices[i] for i in order], runs)
    assert (peak.device.name, peak.terminals, peak.volts, peak.time) == ("X1", (1, 2), 3.3, 0.0)


def test_worst_takes_the_absolute_difference():
    runs = _run(d=[0, 0.5, 0], g=[0, 0, 0], s=[0, 1.7, 0], b=[0, 0, 0])
    peak = soa.worst([_device("X0", ["d", "g", "s", "b"])], runs)
    assert (peak.terminals, peak.volts, peak.time) == ((1, 2), pytest.approx(1.7), 1e-9)


def test_missing_node_in_the_runs_fails():
    runs = _run(d=[0, 1, 0], g=[0, 0, 0], vss=[0, 0, 0])
    with pytest.raises(soa.SoaError, match="no waveform of net s"):
        soa.worst([_device("X0", ["d", "g", "s", "VSS"])], runs)


def test_waves_are_read_by_column_name():
    times, nodes = soa.read_waves(case("soa_waves.txt"), {"ab": "v(xdut.ab)", "X": "v(X)"})
    assert list(times) == [0.0, 1e-9, 2e-9]
    assert list(nodes["ab"]) == [1.2, 0.01, 1.25]
    assert list(nodes["x"]) == [0.0, 3.3, 0.2]


def test_missing_node_in_the_waves_fails():
    with pytest.raises(soa.SoaError, match=r"no column v\(xdut.n1\) for net n1"):
        soa.read_waves(case("soa_waves.txt"), {"n1": "v(xdut.n1)"})


@pytest.mark.parametrize("name", ["soa_waves_garbled.txt", "soa_none.txt"])
def test_garbled_or_missing_waves_fail(name):
    with pytest.raises(soa.SoaError, match=name):
        soa.read_waves(case(name), {"A": "v(A)"})


@pytest.mark.parametrize("share, fails", [(0.009, False), (0.011, True)])
def test_power_up_must_settle(share, fails):
    times = numpy.linspace(0, 100e-9, 101)
    moving = numpy.where(times > 95e-9, share * VDDH, 0.0)
    nodes = {"n1": moving, "n2": numpy.zeros_like(times)}
    if fails:
        with pytest.raises(soa.SoaError, match="n1 still moves"):
            soa.settled("vdd_first_inputs_low", times, nodes, VDDH)
    else:
        soa.settled("vdd_first_inputs_low", times, nodes, VDDH)


def test_missing_setting_fails(tmp_path, monkeypatch, capsys):
    for name in soa.SETTINGS:
        monkeypatch.setenv(f"SIGNOFF_{name}", "1")
    monkeypatch.delenv("SIGNOFF_VDDH")
    assert soa.main() == 1
    assert "no SIGNOFF_VDDH" in capsys.readouterr().err


# the extracted cell in ngspice

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The bench on the extracted cell at tt, toggling and with VDDH first."""
    assert os.path.isfile(EXTRACTED), f"{EXTRACTED}: no such file (run make extract)"
    folder = tmp_path_factory.mktemp("soa")
    models = os.path.join(kit.kit_root(), "libs.tech", "ngspice", "models")
    header = folder / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n"
                      f".lib {models}/cornerMOShv.lib mos_tt\n"
                      f".option seed=1\n.temp 25\n.param vdd={VDD} vddh={VDDH}\n")
    settings = {"DIR": str(folder), "HEADER": str(header), "NETLIST": EXTRACTED,
                "CORNER": "tt", "PROCESS": "tt", "VDD": str(VDD), "TEMP": "25",
                "VDDH": str(VDDH), "RAMP_PS": "50", "UNIT_LOAD_FF": "10"}
    with pytest.MonkeyPatch.context() as patch:
        for name, value in settings.items():
            patch.setenv(f"SIGNOFF_{name}", value)
        patch.setattr(soa, "RUNS", ("toggle", "vddh_first_inputs_high"))
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            code = soa.main()
    figures = re.findall(r"^(\w+) = (\S+)$", output.getvalue(), re.M)
    return code, {name: float(value) for name, value in figures}, folder


def test_figures_match_a_hand_reading_of_the_worst_devices(bench):
    code, figures, folder = bench
    assert code == 0
    with open(EXTRACTED) as handle:
        netlist = {line.split()[0]: line.split() for line in handle if line.startswith("X")}
    readings = {}
    for line in (folder / "soa_report.txt").read_text().splitlines()[1:]:
        kind, _, device, first, first_net, second, second_net, run, time_ns = \
            REPORT.match(line).groups()
        words = netlist[device]
        assert words[5].startswith({"thin": "sg13_lv_", "thick": "sg13_hv_"}[kind])
        nets = dict(zip(("drain", "gate", "source", "bulk"), words[1:5]))
        assert (nets[first], nets[second]) == (first_net, second_net)

        data = folder / f"duq_lsup_1_{run}.txt"
        with open(data) as handle:
            header = handle.readline().split()
        values = numpy.loadtxt(data, skiprows=1)

        def column(net):
            return values[:, header.index(f"v({net})" if net in PORTS else f"v(xdut.{net})")]

        across = numpy.abs(column(nets[first]) - column(nets[second]))
        readings[kind] = across.max()
        assert values[across.argmax(), 0] * 1e9 == pytest.approx(float(time_ns), abs=1e-3)
    assert figures["lsup_1_lv_max_v"] == pytest.approx(readings["thin"], abs=5e-4)
    assert figures["lsup_1_hv_share"] == pytest.approx(readings["thick"] / VDDH, abs=5e-4)
    assert figures["lsup_1_lv_max_v"] > 0.99 * VDD
    assert figures["lsup_1_hv_share"] > 0.99
