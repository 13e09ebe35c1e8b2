import os
import shutil
import subprocess

import numpy
import pytest

from conftest import ROOT, case
from duqshift import corners, quad

VDD = 1.2
T = 1e-9
EDGE = 20e-12
START = T / 4
# ph0 rises this far into each period after START
OFFSET = 0.3 * T
PERIODS = 10
FIRST_JUDGED = quad.SETTLE_PERIODS


def wave(times, edges):
    """Linear edges of EDGE centred on the given (time, sense) pairs, from the level before the
    first."""
    edges = sorted(edges)
    senses = [sense for _, sense in edges]
    assert all(a != b for a, b in zip(senses, senses[1:])), "edges must alternate"
    level = 0.0 if senses[0] > 0 else VDD
    points = [(0.0, level)]
    for time, sense in edges:
        points += [(time - EDGE / 2, level), (time + EDGE / 2, VDD - level)]
        level = VDD - level
    points.append((times[-1] + 1e-12, level))
    return numpy.interp(times, *zip(*points))


def synthetic(position_deg=(0, 90, 180, 270), width_pct=(25, 25, 25, 25), rise_delay=40e-12,
              fall_delay=30e-12, shift=None, stretch=None, periods=PERIODS):
    """The four phases and the divider outputs that cause them through NORs with the given
    delays; shift and stretch map (phase, period) to seconds added to that rise or width."""
    shift, stretch = shift or {}, stretch or {}
    rises, falls = {}, {}
    for m in range(periods):
        for k in range(4):
            rise = START + OFFSET + m * T + position_deg[k] / 360 * T + shift.get((k, m), 0)
            rises[k, m] = rise
            falls[k, m] = rise + width_pct[k] / 100 * T + stretch.get((k, m), 0)
    times = numpy.linspace(0, START + OFFSET + (periods + 1) * T, 40000)
    waves = {}
    for k, name in enumerate(quad.PHASES):
        waves[name] = wave(times, [(rises[k, m], 1) for m in range(periods)] +
                           [(falls[k, m], -1) for m in range(periods)])
    for j, name in enumerate(quad.OUTPUTS):
        # Qj ends phase j - 1 with its rise and starts phase j - 2 with its fall
        edges = [(falls[(j - 1) % 4, m] - fall_delay, 1) for m in range(periods)]
        edges += [(rises[(j - 2) % 4, m] - rise_delay, -1) for m in range(periods)]
        waves[name] = wave(times, edges)
    return times, waves


def measured(times, waves):
    return quad.measure(times, waves, VDD, T, START)


def limit(row, key):
    for entry in corners.read_specification(corners.SPECIFICATION)["spec"]:
        if entry["name"] == row:
            return entry[key]
    raise AssertionError(f"no row {row}")


# a hand calculation

def test_figures_of_edges_worked_by_hand():
    # rises after ph0 in ps: 262.5, 505, 740; widths in ps: 260, 235, 250, 248 (T = 1000 ps)
    # spacings: 262.5, 242.5, 235, 260 ps = 94.5, 87.3, 84.6, 93.6 degrees, so the phase error
    # is 90 - 84.6 = 5.4 (ph2); widths 26, 23.5, 25, 24.8%, so the width error is 1.5 (ph1);
    # gaps: 262.5 - 260 = 2.5, 505 - 497.5 = 7.5, 740 - 755 = -15, 1000 - 988 = 12 ps
    times, waves = synthetic(position_deg=(0, 94.5, 181.8, 266.4),
                             width_pct=(26, 23.5, 25, 24.8))
    result = measured(times, waves)
    assert result.position_deg == pytest.approx([0, 94.5, 181.8, 266.4], abs=0.01)
    assert result.spacing_deg == pytest.approx([94.5, 87.3, 84.6, 93.6], abs=0.01)
    assert result.width_pct == pytest.approx([26, 23.5, 25, 24.8], abs=0.01)
    assert result.gap_ps == pytest.approx([2.5, 7.5, -15, 12], abs=0.05)
    assert result.phase_error_deg == pytest.approx(5.4, abs=0.01)
    assert result.width_error_pct == pytest.approx(1.5, abs=0.01)
    assert result.gap_min_ps == pytest.approx(-15, abs=0.05)


def test_nor_delay_and_pair_skew():
    # the NORs rise 40 ps after the input that falls last and fall 30 ps after the one that
    # rises first, so d is 10 ps; with no gap, the rising output of each pair leads by 10 ps
    result = measured(*synthetic(rise_delay=40e-12, fall_delay=30e-12))
    assert result.nor_d_ps == pytest.approx([10] * 4, abs=0.05)
    assert result.skew_ps["a"] == pytest.approx(10, abs=0.05)
    assert result.skew_ps["b"] == pytest.approx(10, abs=0.05)
    assert result.gap_min_ps == pytest.approx(0, abs=0.05)


def test_gap_is_d_less_the_pair_skew():
    # ph2 ends 30 ps early in judged period 1, so its gap there is 30 ps, and Q270, whose rise
    # ends it, rises 20 ps (30 - d) before Q90 falls to start ph3
    times, waves = synthetic(stretch={(2, FIRST_JUDGED + 1): -30e-12})
    result = measured(times, waves)
    assert result.skew_ps["b"] == pytest.approx(-20, abs=0.05)
    assert result.skew_ps["a"] == pytest.approx(10, abs=0.05)
    assert result.nor_d_ps == pytest.approx([10] * 4, abs=0.05)


def test_ideal_phases():
    result = measured(*synthetic())
    assert result.phase_error_deg == pytest.approx(0, abs=0.01)
    assert result.width_error_pct == pytest.approx(0, abs=0.01)
    figures = dict(line.split(" = ") for line in result.figures())
    for name in ("phase_error_deg", "width_error_pct", "gap_min_ps", "pair_a_skew_ps",
                 "pair_b_skew_ps", "nor_d_ps", "ph3_position_deg", "ph2_spacing_deg",
                 "ph1_width_pct", "ph0_gap_ps", "ph3_nor_d_ps"):
        float(figures[name])
    assert len(figures) == 4 * 5 + 6


# worst phase, width and gap, in both orders

@pytest.mark.parametrize("late, early", [(1, 3), (3, 1)])
def test_worst_phase_in_either_order(late, early):
    # one phase 4 degrees late and another 2 degrees early, each in every period
    position = [0, 90, 180, 270]
    position[late] += 4
    position[early] -= 2
    result = measured(*synthetic(position_deg=position))
    assert result.phase_error_deg == pytest.approx(4, abs=0.01)
    # the late phase's own spacing is 4 degrees short of the next phase's rise
    assert result.spacing_deg[late] == pytest.approx(86, abs=0.01)


@pytest.mark.parametrize("wide, narrow", [(0, 2), (2, 0)])
def test_worst_width_in_either_order(wide, narrow):
    width = [25, 25, 25, 25]
    width[wide] = 26.5
    width[narrow] = 23
    result = measured(*synthetic(width_pct=width))
    assert result.width_error_pct == pytest.approx(2, abs=0.01)
    assert result.width_pct[narrow] == pytest.approx(23, abs=0.01)


@pytest.mark.parametrize("first, second", [(1, 3), (3, 1)])
def test_least_gap_in_either_order(first, second):
    width = [24, 24, 24, 24]
    width[first] = 25.5
    width[second] = 26.2
    result = measured(*synthetic(width_pct=width))
    assert result.gap_min_ps == pytest.approx(-12, abs=0.05)
    assert result.gap_ps[first] == pytest.approx(-5, abs=0.05)


@pytest.mark.parametrize("period", [0, 3])
def test_worst_period_is_found(period):
    # one judged period only, at either end of the judged periods
    times, waves = synthetic(shift={(2, FIRST_JUDGED + period): 5e-12},
                             stretch={(1, FIRST_JUDGED + period): 15e-12})
    result = measured(times, waves)
    assert result.phase_error_deg == pytest.approx(1.8, abs=0.01)
    assert result.width_error_pct == pytest.approx(1.5, abs=0.01)
    # ph1 ends 15 ps late and ph2 starts 5 ps late
    assert result.gap_min_ps == pytest.approx(-10, abs=0.05)


@pytest.mark.parametrize("first, second", [(-20e-12, 10e-12), (45e-12, -5e-12)])
def test_worst_pair_skew_in_either_sign(first, second):
    # gaps of ph3 in two judged periods; Q0 rises (ends ph3) against Q180 falling (starts ph0)
    times, waves = synthetic(rise_delay=40e-12, fall_delay=30e-12,
                             stretch={(3, FIRST_JUDGED + 1): -first,
                                      (3, FIRST_JUDGED + 2): -second})
    result = measured(times, waves)
    worst = max((10e-12 - first, 10e-12 - second), key=abs)
    assert result.skew_ps["a"] == pytest.approx(1e12 * worst, abs=0.05)
    assert result.skew_ps["b"] == pytest.approx(10, abs=0.05)


def test_settling_periods_are_not_judged():
    times, waves = synthetic(shift={(1, FIRST_JUDGED - 1): 30e-12},
                             stretch={(2, FIRST_JUDGED - 2): 40e-12})
    result = measured(times, waves)
    assert result.phase_error_deg == pytest.approx(0, abs=0.01)
    assert result.width_error_pct == pytest.approx(0, abs=0.01)


# the limits of the specification

def test_phase_just_past_and_inside_the_limit():
    maximum = limit("quad_phase", "max")
    for error, passes in ((maximum + 0.01, False), (maximum - 0.01, True)):
        result = measured(*synthetic(position_deg=(0, 90 + error, 180, 270)))
        assert result.phase_error_deg == pytest.approx(error, abs=0.002)
        assert (result.phase_error_deg <= maximum) == passes


def test_width_just_past_and_inside_the_limit():
    maximum = limit("quad_width", "max")
    for error, passes in ((maximum + 0.01, False), (maximum - 0.01, True)):
        result = measured(*synthetic(width_pct=(25, 25, 25 + error, 25)))
        assert result.width_error_pct == pytest.approx(error, abs=0.002)
        assert (result.width_error_pct <= maximum) == passes


def test_gap_just_past_and_inside_the_limit():
    minimum = limit("quad_gap", "min")
    for gap, passes in ((minimum - 0.1, False), (minimum + 0.1, True)):
        # ph1 ends the gap before ph2 starts, the others 1 ps before
        result = measured(*synthetic(width_pct=(24.9, 25 - 100 * gap * 1e-12 / T, 24.9,
                                                24.9)))
        assert result.gap_min_ps == pytest.approx(gap, abs=0.01)
        assert (result.gap_min_ps >= minimum) == passes


# broken waveforms

def test_missing_phase_pulse_fails():
    times, waves = synthetic()
    rise = START + OFFSET + (FIRST_JUDGED + 2) * T + T / 2
    waves["ph2"] = numpy.where(abs(times - rise - T / 8) < T / 4, 0.0, waves["ph2"])
    with pytest.raises(quad.QuadError, match="ph2 has the edges 'none' in period 2"):
        measured(times, waves)


def test_extra_edge_fails():
    times, waves = synthetic()
    middle = START + OFFSET + (FIRST_JUDGED + 1) * T + T / 4 + T / 8
    waves["ph1"] = numpy.where(abs(times - middle) < 20e-12, 0.0, waves["ph1"])
    with pytest.raises(quad.QuadError, match="ph1 has the edges 'rise fall rise fall'"):
        measured(times, waves)


def test_phase_that_never_rises_fails():
    times, waves = synthetic()
    waves["ph0"] = numpy.zeros_like(times)
    with pytest.raises(quad.QuadError, match="ph0 rises 0 times"):
        measured(times, waves)


def test_missing_output_edge_fails():
    # Q90 stays high for a period: ph3 and ph0, whose ends it makes, lose their fall
    times, waves = synthetic()
    start = START + OFFSET + (FIRST_JUDGED + 1) * T
    waves["q90"] = numpy.where((times > start) & (times < start + T), VDD, waves["q90"])
    with pytest.raises(quad.QuadError, match="q90"):
        measured(times, waves)


def test_output_edge_missing_behind_a_phase_fails():
    # the phases are intact but Q180 never falls in the judged periods
    times, waves = synthetic()
    begin = START + OFFSET + FIRST_JUDGED * T
    waves["q180"] = numpy.where(times > begin - T / 2, VDD, waves["q180"])
    with pytest.raises(quad.QuadError, match="without a fall of q180"):
        measured(times, waves)


@pytest.mark.parametrize("peak, passes", [(0.899, False), (0.901, True)])
def test_phase_swing_at_90_percent(peak, passes):
    times, waves = synthetic()
    waves["ph3"] = numpy.minimum(waves["ph3"], peak * VDD)
    if passes:
        measured(times, waves)
    else:
        with pytest.raises(quad.QuadError, match="ph3 peaks at 89.9% of VDD"):
            measured(times, waves)


@pytest.mark.parametrize("bottom, passes", [(0.101, False), (0.099, True)])
def test_output_swing_at_10_percent(bottom, passes):
    times, waves = synthetic()
    waves["q270"] = numpy.maximum(waves["q270"], bottom * VDD)
    if passes:
        measured(times, waves)
    else:
        with pytest.raises(quad.QuadError, match="q270 stays above 10.1% of VDD"):
            measured(times, waves)


def test_too_few_judged_periods_fail():
    times, waves = synthetic(periods=FIRST_JUDGED + quad.JUDGED_PERIODS)
    with pytest.raises(quad.QuadError, match="ph0 rises 4 times after 4 settling periods, 5"):
        measured(times, waves)


def test_wrong_output_period_fails():
    times, waves = synthetic()
    with pytest.raises(quad.QuadError, match="ph0 rises again after 1000.0 ps, not 666.7 ps"):
        quad.measure(times, waves, VDD, 2 * T / 3, START)


# files and the deck

def write_waves(path, times, waves):
    names = quad.OUTPUTS + quad.PHASES
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(f"v({name})" for name in names) + "\n")
        for index, time in enumerate(times):
            handle.write(f" {time:e} " + " ".join(f"{waves[name][index]:e}" for name in names)
                         + "\n")


def test_waveform_file_round_trip(tmp_path):
    times, waves = synthetic()
    write_waves(tmp_path / "quad.dat", times[::4], {name: value[::4] for name, value in
                                                    waves.items()})
    read_times, read_waves = quad.read_waveforms(str(tmp_path / "quad.dat"))
    result = quad.measure(read_times, read_waves, VDD, T, START)
    assert result.phase_error_deg == pytest.approx(0, abs=0.01)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(quad.QuadError, match="no waveforms"):
        quad.read_waveforms(str(tmp_path / "quad.dat"))


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "quad.dat"
    times, waves = synthetic()
    write_waves(path, times[:50], {name: value[:50] for name, value in waves.items()})
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(quad.QuadError, match=":21: cannot read"):
        quad.read_waveforms(str(path))
    lines[20] = " 1e-12 0.5"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(quad.QuadError, match=":21: 2 columns"):
        quad.read_waveforms(str(path))
    path.write_text(" time v(q0) v(q90)\n 0 0 0\n 1e-12 0 0\n")
    with pytest.raises(quad.QuadError, match="columns"):
        quad.read_waveforms(str(path))


def test_unknown_start_net_fails(tmp_path):
    log = tmp_path / "quad.log"
    log.write_text("Warning : IC on non-existent node - xdut.iqa, ignored\n")
    with pytest.raises(quad.QuadError, match="iqa, iqa_n, iqb, iqb_n"):
        quad.check_start(str(log))
    log.write_text("ngspice-45 done\n")
    quad.check_start(str(log))


def test_deck_takes_the_header_as_given_and_the_port_order_of_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt duq_div2q_1 VDD VSS CLK Q270 Q180 Q90 Q0\n.ends\n"
                       ".subckt duq_nor25_1 Y B A VSS VDD\n.ends\n")
    bench = quad.Bench("/some/header.spice", str(netlist), str(tmp_path), VDD, 2000, 50e-12,
                       10e-15)
    deck = bench.deck()
    assert ".include /some/header.spice\n" in deck
    assert ".lib" not in deck and ".option" not in deck
    assert "xdut VDD VSS CLK Q270 Q180 Q90 Q0 duq_div2q_1" in deck
    # ph0 = NOR(Q90, Q180)
    assert "xnor0 PH0 Q180 Q90 VSS VDD duq_nor25_1" in deck
    assert "xnor2 PH2 Q0 Q270 VSS VDD duq_nor25_1" in deck
    assert ".ic v(xdut.iqa)=0 v(xdut.iqa_n)=1.2 v(xdut.iqb)=0 v(xdut.iqb_n)=1.2" in deck
    # CLK at 2 GHz, 250 ps high at mid-swing
    assert "vclk CLK 0 pulse(0 1.2 2.5e-10 5e-11 5e-11 2e-10 5e-10)" in deck


def test_deck_with_wrong_ports_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt duq_div2q_1 CLK Q0 Q90 Q180 Q270 VDD VSS\n.ends\n"
                       ".subckt duq_nor25_1 A B X VDD VSS\n.ends\n")
    bench = quad.Bench("h.spice", str(netlist), str(tmp_path), VDD, 2000, 50e-12, 10e-15)
    with pytest.raises(quad.QuadError, match="duq_nor25_1 has the ports A B X VDD VSS"):
        bench.deck()
    netlist.write_text(".subckt duq_div2q_1 CLK Q0 Q90 Q180 Q270 VDD VSS\n.ends\n")
    with pytest.raises(quad.characterise.CharacteriseError, match="no .subckt duq_nor25_1"):
        bench.deck()


def test_clock_without_a_flat_top_fails():
    with pytest.raises(quad.QuadError, match="no flat top"):
        quad.clock_source(VDD, 100e-12, 50e-12)


def test_bench_without_environment_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["python3", "-m", "duqshift.quad"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_HEADER is not set" in result.stderr


# single-ended latches, whose complements switch one inverter late

def header(path):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice",
                          "models")
    corner = corners.corner("tt")
    path.write_text(f"* tt\n.lib {models}/cornerMOSlv.lib mos_{corner.process}\n"
                    f".lib {models}/cornerMOShv.lib mos_{corner.process}\n"
                    f".temp {corner.temp:g}\n")
    return str(path), corner


def test_single_ended_latches_report_about_ten_degrees(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path, corner = header(tmp_path / "header.spice")
    cells = tmp_path / "cells.spice"
    cells.write_text(open(case("quad_single_ended.spice")).read() +
                     open(case("quad_nor25.spice")).read())
    environment = dict(os.environ, SIGNOFF_HEADER=path, SIGNOFF_NETLIST=str(cells),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD=f"{corner.vdd:g}")
    for name in ("quad_clk_mhz", "ramp_ps", "unit_load_ff"):
        environment[f"SIGNOFF_{name.upper()}"] = f"{corner.params[name]:g}"
    result = subprocess.run(["python3", "-m", "duqshift.quad"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    print(result.stdout)
    assert 6 <= figures["phase_error_deg"] <= 20
    # the pair skew is the complement's inverter
    assert min(abs(figures["pair_a_skew_ps"]), abs(figures["pair_b_skew_ps"])) >= 25


# CLK from a kit buffer

def trapezoid(times, period, high, rise, fall, begin):
    """A clock of linear edges, high for the given time at mid-swing, from begin."""
    points = [(0.0, 0.0)]
    edge = begin
    while edge < times[-1]:
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, VDD),
                   (edge + high - fall / 2, VDD), (edge + high + fall / 2, 0.0)]
        edge += period
    return numpy.interp(times, *zip(*points))


def test_clock_figures_worked_by_hand():
    # 500 ps period, 260 ps high at mid-swing: 52% duty; a 40 ps linear rise spends 24 ps
    # between 20 and 80%, a 60 ps fall 36 ps
    times = numpy.linspace(0, 6e-9, 60001)
    clock = trapezoid(times, 500e-12, 260e-12, 40e-12, 60e-12, 250e-12)
    duty, rise, fall = quad.clock_figures(times, clock, VDD, 500e-12, 1e-9, 8)
    assert duty == pytest.approx(52, abs=0.01)
    assert rise == pytest.approx(24, abs=0.05)
    assert fall == pytest.approx(36, abs=0.05)


def test_clock_with_too_few_rises_fails():
    times = numpy.linspace(0, 3e-9, 30001)
    clock = trapezoid(times, 500e-12, 250e-12, 40e-12, 40e-12, 250e-12)
    with pytest.raises(quad.QuadError, match="CLK rises 4 times after 1000.0 ps, 9"):
        quad.clock_figures(times, clock, VDD, 500e-12, 1e-9, 8)


def test_clock_that_stays_high_fails():
    times = numpy.linspace(0, 6e-9, 60001)
    clock = trapezoid(times, 500e-12, 250e-12, 40e-12, 40e-12, 250e-12)
    clock = numpy.where((times > 2.3e-9) & (times < 2.8e-9), VDD, clock)
    with pytest.raises(quad.QuadError, match="CLK rises at 2250.0 ps and again after 1000.0 ps, "
                                             "not 500.0 ps"):
        quad.clock_figures(times, clock, VDD, 500e-12, 1e-9, 8)


def test_clock_that_never_reaches_80_percent_fails():
    times = numpy.linspace(0, 6e-9, 60001)
    # a clock that peaks at 75% of VDD
    clock = 0.75 * trapezoid(times, 500e-12, 250e-12, 40e-12, 40e-12, 250e-12)
    with pytest.raises(quad.QuadError, match="does not cross 20 and 80% of VDD"):
        quad.clock_figures(times, clock, VDD, 500e-12, 1e-9, 8)


def driven(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt duq_div2q_1 CLK Q0 Q90 Q180 Q270 VDD VSS\n.ends\n"
                       ".subckt duq_nor25_1 A B Y VDD VSS\n.ends\n"
                       ".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    return quad.Bench("h.spice", str(netlist), str(tmp_path), VDD, 2000, 50e-12, 10e-15,
                      driver="sg13g2_buf_2")


def test_driven_deck(tmp_path):
    bench = driven(tmp_path)
    bench.trim = -5e-12
    deck = bench.deck()
    # 250 ps high at mid-swing less the trim: a flat top of 250 - 50 - 5 ps
    assert "vclk CLKIN 0 pulse(0 1.2 2.5e-10 5e-11 5e-11 1.95e-10 5e-10)" in deck
    assert "xclk CLK CLKIN VDD VSS sg13g2_buf_2" in deck
    assert "cwire CLK 0 5e-15" in deck
    assert "wrdata quad.dat v(q0) v(q90) v(q180) v(q270) v(ph0) v(ph1) v(ph2) v(ph3) v(clk)" \
        in deck
    trim = bench.trim_deck()
    assert "xclk CLK CLKIN VDD VSS sg13g2_buf_2" in trim and "xdut CLK" in trim
    assert "duq_nor25_1" not in trim.split(".include h.spice")[1].split("\n", 2)[2]
    assert "wrdata trim.dat v(clk)" in trim


def fake_driver(bench, offset, follows=True):
    """A run_ngspice whose buffer holds CLK high offset longer than its source, or ignores
    the trim when follows is false."""
    def run(deck, folder, name):
        assert name == "trim"
        clock_period = bench.period / 2
        high = clock_period / 2 + offset + (bench.trim if follows else 0.0)
        times = numpy.arange(0, bench.start + (quad.TRIM_CLOCKS + 1) * clock_period, 1e-12)
        clock = trapezoid(times, clock_period, high, 30e-12, 30e-12, bench.start)
        runs.append(bench.trim)
        with open(os.path.join(folder, "trim.dat"), "w") as handle:
            handle.write(" time v(clk)\n")
            for time, value in zip(times, clock):
                handle.write(f" {time:.6e} {value:.6e}\n")
    runs = []
    return run, runs


@pytest.mark.parametrize("offset", [7e-12, -4e-12])
def test_trim_takes_out_the_buffer_skew(tmp_path, monkeypatch, offset):
    bench = driven(tmp_path)
    run, runs = fake_driver(bench, offset)
    monkeypatch.setattr(quad.characterise, "run_ngspice", run)
    assert bench.trim_source() == pytest.approx(-offset, abs=quad.TRIM_TOLERANCE)
    assert len(runs) == 2 and runs[0] == 0


def test_trim_that_does_not_settle_fails(tmp_path, monkeypatch):
    bench = driven(tmp_path)
    run, runs = fake_driver(bench, 7e-12, follows=False)
    monkeypatch.setattr(quad.characterise, "run_ngspice", run)
    with pytest.raises(quad.QuadError, match=r"still \+7.000 ps off half the period after 4"):
        bench.trim_source()
    assert len(runs) == quad.TRIM_RUNS
