import dataclasses
import math
import os
import re

import numpy
import pytest

from conftest import ROOT, case
from duqshift import characterise, corners, library
from duqshift import divider as division

SPECIFICATION = os.path.join(ROOT, "signoff", "duqshift.limits.toml")
RISE_OHMS = 1e3
FALL_OHMS = 2e3
OWN_PF = 0.005
CLOCK_PF = 0.002
LEAK_OHMS = 1e9
# the behavioural divider's latch time constant and the gap below half of VDD where B opens
LATCH_NS = 0.001
GAP = 0.02


@pytest.fixture(scope="module")
def typical():
    return corners.corner("tt", SPECIFICATION)


@pytest.fixture(scope="module")
def divider():
    return library.cell("duq_div2q_1")


def _variant(folder, **params):
    """The behavioural divider with some of its parameters changed."""
    text = open(case("char_rc_divider.spice")).read()
    line = re.search(r"^\.param (.*)$", text, re.M)
    values = dict(word.split("=") for word in line.group(1).split())
    values.update(params)
    text = text.replace(line.group(0), ".param " + " ".join(f"{key}={value}" for key, value
                                                             in values.items()))
    path = os.path.join(folder, "divider.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    """The behavioural divider with fast latches, characterised once. It divides at every
    point of the period grid, so the grid is cut short here, and the period has tests of its
    own."""
    work = tmp_path_factory.mktemp("clocked")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(division, "PERIOD_GRID_MHZ", (100, 200))
        return characterise.characterise("duq_div2q_1", "tt", case("char_rc_divider.spice"),
                                         str(work), 2, SPECIFICATION)


# the whole characterisation against the closed form

def test_clock_to_output_follows_the_rc_by_hand(result):
    # latch B opens only once CLK is a gap below half of VDD, so its outputs start later
    ramp = result["slews_ns"][0] / characterise.SLEW_SHARE
    for arc in result["arcs"]:
        late = GAP * ramp if arc["timing_type"] == "falling_edge" else 0.0
        for l, load in enumerate(result["loads_pf"]):
            for edge, ohms in (("rise", RISE_OHMS), ("fall", FALL_OHMS)):
                tau_ns = ohms * (OWN_PF + load) * 1e-3
                hand = tau_ns * math.log(2) + LATCH_NS * math.log(2) + late
                assert arc[f"cell_{edge}"][0][l] == pytest.approx(hand, rel=0.05, abs=1.5e-3)
                assert arc[f"{edge}_transition"][0][l] == pytest.approx(
                    tau_ns * math.log(4), rel=0.05, abs=1.5e-3)


def test_edge_arcs_follow_each_latch(result):
    assert [(arc["output"], arc["timing_type"]) for arc in result["arcs"]] == [
        ("Q0", "rising_edge"), ("Q90", "falling_edge"), ("Q180", "rising_edge"),
        ("Q270", "falling_edge")]
    assert {arc["sense"] for arc in result["arcs"]} == {"non_unate"}


def test_each_edge_shares_the_load_charge_between_its_two_outputs(result, typical):
    # the behavioural supply gives leakage alone, so an edge's energy is the rising output's
    # load charge below zero, half of it on each output that the edge moves
    for arc in result["arcs"]:
        for l, load in enumerate(result["loads_pf"]):
            for edge in ("rise", "fall"):
                assert arc["energy_pj"][edge]["VDD"][0][l] == pytest.approx(
                    -load * typical.vdd ** 2 / 2, rel=0.02, abs=1e-4)


def test_clock_capacitance_and_leakage_by_hand(result, typical):
    capacitance = result["capacitance_pf"]["CLK"]
    assert capacitance["rise"] == pytest.approx(CLOCK_PF, rel=0.02)
    assert capacitance["fall"] == pytest.approx(CLOCK_PF, rel=0.02)
    assert [entry["state"] for entry in result["leakage"]] == [
        {"CLK": 1, "Q0": 1, "Q90": 0, "Q180": 0, "Q270": 1},
        {"CLK": 0, "Q0": 1, "Q90": 1, "Q180": 0, "Q270": 0},
        {"CLK": 1, "Q0": 0, "Q90": 1, "Q180": 1, "Q270": 0},
        {"CLK": 0, "Q0": 0, "Q90": 0, "Q180": 1, "Q270": 1}]
    for entry in result["leakage"]:
        assert entry["power_pw"]["VDD"] == pytest.approx(typical.vdd ** 2 / LEAK_OHMS * 1e12,
                                                         rel=0.01)


def test_shortest_pulses_of_ideal_gates_by_hand(result):
    # with fast latches a pulse works once CLK crosses the gate's threshold: half of VDD for
    # latch A, a gap below it for latch B, which a ramp reaches at that share of its width
    assert result["pulse_reference"] == "sg13g2_dfrbp_1"
    assert result["pulse_slews_ns"] == [0.0186, 0.51636, 1.263, 2.5074]
    for kind, share in (("high", 0.5), ("low", 0.5 + GAP)):
        for slew, width in zip(result["pulse_slews_ns"], result["pulse_ns"]["CLK"][kind]):
            assert width == pytest.approx(share * slew / characterise.SLEW_SHARE, rel=0.03,
                                          abs=1.5e-3)


# pulse widths of slow latches

@pytest.mark.parametrize("up, down", [("100p", "60p"), ("60p", "100p")])
def test_shortest_pulse_serves_the_slower_write(tmp_path, typical, divider, up, down):
    # latch A is open for the pulse's width and must cross half of VDD: up ln 2 from Q0 low,
    # down ln 2 from Q0 high; latch B is open a gap shorter at each end
    netlist = _variant(str(tmp_path), up=up, down=down, bee="80p")
    ports = characterise.subckt_ports(netlist, divider.name)
    races = characterise.pulse_races(divider, library.cycle(divider))
    slew = 0.0186
    widths = characterise.pulse_job(divider, typical, netlist, ports, races, slew, 0.001,
                                     str(tmp_path / "pulse"))
    ramp = slew / characterise.SLEW_SHARE
    rising, falling = (float(value[:-1]) * 1e-3 * math.log(2) for value in (up, down))
    bee = 0.08 * math.log(2) + 2 * GAP * ramp
    hand = [rising, bee, falling, bee]
    assert [race["kind"] for race in races] == ["high", "low", "high", "low"]
    assert widths == pytest.approx(hand, rel=0.02, abs=1.5e-3)
    least = characterise.least_pulses(races, widths)
    assert least["high"] == pytest.approx(max(rising, falling), rel=0.02, abs=1.5e-3)
    assert least["low"] == pytest.approx(bee, rel=0.02, abs=1.5e-3)


@pytest.mark.parametrize("order", [(0.07, 0.05), (0.05, 0.07)])
def test_least_pulse_of_a_kind_is_the_widest_of_its_races(order):
    races = [{"kind": "high"}, {"kind": "low"}, {"kind": "high"}, {"kind": "low"}]
    widths = [order[0], 0.03, order[1], 0.04]
    assert characterise.least_pulses(races, widths) == {"high": 0.07, "low": 0.04}


@pytest.mark.parametrize("first_ns, found", [(0.045, True), (0.035, False)])
def test_pulse_search_ends_at_its_widest_trial(tmp_path, monkeypatch, typical, divider,
                                               first_ns, found):
    # one trial width only, the ramp plus first_ns, against writes of 100 ps ln 2 (69 ps)
    monkeypatch.setattr(characterise, "PULSE_TRIES", 1)
    monkeypatch.setattr(characterise, "PULSE_STEPS", 2)
    monkeypatch.setattr(characterise, "PULSE_FIRST_NS", first_ns)
    netlist = _variant(str(tmp_path), up="100p", down="100p", bee="100p")
    ports = characterise.subckt_ports(netlist, divider.name)
    races = characterise.pulse_races(divider, library.cycle(divider))
    if found:
        widths = characterise.pulse_job(divider, typical, netlist, ports, races, 0.0186, 0.001,
                                        str(tmp_path / "pulse"))
        assert all(0.069 < width <= 0.031 + first_ns for width in widths)
    else:
        with pytest.raises(characterise.CharacteriseError, match="fails a clock pulse"):
            characterise.pulse_job(divider, typical, netlist, ports, races, 0.0186, 0.001,
                                   str(tmp_path / "pulse"))


@pytest.mark.parametrize("share, works", [(0.099, True), (0.101, False)])
def test_pulse_works_within_its_share_of_the_rail(typical, divider, share, works):
    races = characterise.pulse_races(divider, library.cycle(divider))[:1]
    vdd = typical.vdd
    values = {f"end0_{name.lower()}": vdd * level for name, level in races[0]["after"].items()}
    values["end0_q90"] = vdd * (1 - share)
    assert characterise.pulse_works(divider, typical, races, values, "case.sp") == [works]


def test_missing_pulse_figure_fails(typical, divider):
    races = characterise.pulse_races(divider, library.cycle(divider))[:1]
    with pytest.raises(characterise.CharacteriseError, match="end0_q270 failed"):
        characterise.pulse_works(divider, typical, races,
                                 {"end0_q0": 1.2, "end0_q90": 1.2, "end0_q180": 0.0},
                                 "case.sp")


def test_pulse_is_two_ramps_added(tmp_path):
    # a pulse shorter than its ramp stops short of the rail, and its 50% points lie width apart
    wide = characterise._pulse_points(0, 1.2, 0.1, 0.05, 0.08)
    assert wide == "0 0 0.1n 0 0.15n 1.2 0.18n 1.2 0.23n 0"
    narrow = characterise._pulse_points(1.2, 0, 0.1, 0.05, 0.02)
    assert narrow == "0 1.2 0.1n 1.2 0.12n 0.72 0.15n 0.72 0.17n 1.2"


# settling of the clocked windows

@pytest.mark.parametrize("share, settled", [(0.019, True), (0.021, False)])
def test_window_is_settled_within_its_share_of_the_rail(typical, divider, share, settled):
    windows = library.cycle(divider)
    vdd = typical.vdd
    values = {f"end{k}_{name.lower()}": vdd * window["after"][name]
              for k, window in enumerate(windows, 1) for name in divider.outputs()}
    values["end3_q180"] = vdd * (1 - share)
    assert characterise._clocked_settled(divider, typical, windows, values) is settled


def test_output_that_never_follows_the_clock_fails(tmp_path, typical, divider):
    # latch B is given a write time of a second, so Q90 never leaves VSS
    netlist = _variant(str(tmp_path), bee="1")
    ports = characterise.subckt_ports(netlist, divider.name)
    with pytest.raises(characterise.CharacteriseError, match="did not all follow the clock"):
        characterise.clocked_job(divider, typical, netlist, ports, library.cycle(divider),
                                 0.001, [0.0186], str(tmp_path / "timing"))


# the clock period in continuous clocking

def test_period_is_the_last_pass_below_the_first_failure(tmp_path, monkeypatch, typical,
                                                         divider):
    # the stand-in with slow latches divides up to 7300 MHz and not at 7400 (its first run on
    # the whole grid); 7600 lies past the first run of four points and is never judged
    monkeypatch.setattr(division, "PERIOD_GRID_MHZ", (7200, 7300, 7400, 7500, 7600))
    netlist = _variant(str(tmp_path), up="200p", down="200p", bee="200p")
    found = characterise.period_job(divider, typical, netlist, str(tmp_path / "period"))
    assert (found["clock"], found["clk_max_mhz"]) == ("CLK", 7300)
    assert found["min_period_ns"] == pytest.approx(1e3 / 7300, abs=1e-9)
    assert [(point["mhz"], point["passed"]) for point in found["points"]] == [
        (7200, True), (7300, True), (7400, False), (7500, False)]
    assert (found["ramp_ps"], found["load_pf"]) == (50, pytest.approx(0.01))


def test_period_of_a_divider_that_fails_at_the_bottom_fails(tmp_path, monkeypatch, typical,
                                                            divider):
    # latch B never writes, so Q90 stays low and latch A holds Q0 after its first edge
    monkeypatch.setattr(division, "PERIOD_GRID_MHZ", (100, 200))
    netlist = _variant(str(tmp_path), bee="1")
    with pytest.raises(characterise.CharacteriseError, match="fails at 100 MHz: q0 does not switch"):
        characterise.period_job(divider, typical, netlist, str(tmp_path / "period"))


def test_period_needs_the_ramp_of_the_corner(tmp_path, typical, divider):
    corner = dataclasses.replace(typical, params={"vddh": 3.3, "unit_load_ff": 10})
    with pytest.raises(characterise.CharacteriseError, match="has no 'ramp_ps'"):
        characterise.period_job(divider, corner, case("char_rc_divider.spice"),
                                str(tmp_path / "period"))


def test_period_of_a_cell_without_its_bench_fails(tmp_path, typical):
    with pytest.raises(characterise.CharacteriseError, match="no bench finds its clock period"):
        characterise.period_job(library.cell("duq_nor25_1"), typical,
                                case("char_rc_divider.spice"), str(tmp_path / "period"))


# missing and garbled netlists

def test_netlist_without_a_storage_net_fails(tmp_path, divider):
    path = tmp_path / "renamed.spice"
    path.write_text(open(case("char_rc_divider.spice")).read().replace("iqb_n", "iqbn"))
    with pytest.raises(characterise.CharacteriseError, match="has no net iqb_n"):
        characterise.storage_nets(str(path), divider)


def test_netlist_without_ends_fails(tmp_path, divider):
    path = tmp_path / "open.spice"
    path.write_text(open(case("char_rc_divider.spice")).read().replace(".ends", ""))
    with pytest.raises(characterise.CharacteriseError, match="has no .ends"):
        characterise.storage_nets(str(path), divider)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no such file"):
        characterise.characterise("duq_div2q_1", "tt", str(tmp_path / "none.spice"),
                                  str(tmp_path), 1, SPECIFICATION)


def test_operating_point_that_loses_its_state_fails(tmp_path, typical, divider):
    # a 1 Ohm drain on iqa beats the keeper, so no state with iqa high holds
    path = tmp_path / "drained.spice"
    path.write_text(open(case("char_rc_divider.spice")).read().replace(
        "rleak VDD VSS 1g", "rleak VDD VSS 1g\nrdrain iqa VSS 1"))
    ports = characterise.subckt_ports(str(path), divider.name)
    states = [window["after"] for window in library.cycle(divider)]
    with pytest.raises(characterise.CharacteriseError, match="state 0 has iqa at"):
        characterise.clocked_leakage_job(divider, typical, str(path), ports, states,
                                         str(tmp_path / "leakage"))


# a measured figure against a second simulation of the stand-in

def test_clock_to_output_agrees_with_the_waveform(tmp_path, typical, divider):
    # the stand-in's transistors, once through the characteriser's measures and once read
    # from a waveform written on a 1 ps step
    netlist = case("div2q_standin.spice")
    ports = characterise.subckt_ports(netlist, divider.name)
    windows = library.cycle(divider)
    slew, load = 0.0966, 0.0234
    (values,) = characterise.clocked_job(divider, typical, netlist, ports, windows, load,
                                         [slew], str(tmp_path / "timing"))
    ramp = slew / characterise.SLEW_SHARE
    start = characterise.LEAD_NS
    lines = characterise._header("clock to Q0 from a waveform", typical, netlist)
    lines += [f"vVDD VDD 0 {typical.vdd:g}", "vVSS VSS 0 0",
              f"vin CLK 0 pwl(0 0 {start}n 0 {start + ramp:.6g}n {typical.vdd:g})",
              *(f"cload_{name} {name} 0 {load:g}p" for name in divider.outputs()),
              characterise._instance(divider, ports),
              characterise._stored(divider, typical, "xdut", windows[0]["before"], ".ic"),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "tran 1p 1.5n",
              "wrdata wave.txt v(CLK) v(Q0)", "quit", ".endc", ".end"]
    characterise.run_ngspice("\n".join(lines) + "\n", str(tmp_path / "wave"), "wave")
    names, rows = characterise.read_wrdata(str(tmp_path / "wave" / "wave.txt"),
                                           ["time", "v(clk)", "v(q0)"])
    half = typical.vdd / 2
    clock = numpy.interp(half, rows[:, 1], rows[:, 0])
    rising = numpy.flatnonzero(rows[:, 2] >= half)[0]
    output = numpy.interp(half, rows[rising - 1:rising + 1, 2], rows[rising - 1:rising + 1, 0])
    assert values["delay1_q0"] == pytest.approx(output - clock, rel=0.01, abs=1e-12)
