import os
import random
import subprocess

import numpy
import pytest

from conftest import ROOT
from duqshift import corners, divider, toggle

VDD = 1.2
EDGE = 20e-12
CYCLES = divider.SETTLE_CYCLES + divider.JUDGED_CYCLES + 3


def wave(times, edges, levels=None):
    """Linear edges centred on the given times, alternating from low; levels maps an edge's index
    to the share of VDD that it reaches."""
    levels = levels or {}
    points, level = [(0.0, 0.0)], 0.0
    for index, time in enumerate(sorted(edges)):
        target = levels.get(index, 1.0 if level < VDD / 2 else 0.0) * VDD
        points += [(time - EDGE / 2, level), (time + EDGE / 2, target)]
        level = target
    points.append((times[-1] + 1e-12, level))
    return numpy.interp(times, *zip(*points))


def dividing(mhz, delay=(150e-12, 150e-12), skip=None, levels=None):
    """CLK and four outputs that toggle after each CLK edge of their kind with the given rise and
    fall delays; skip maps an output to the CLK cycle whose toggle it misses."""
    period = 1e-6 / mhz
    times = numpy.linspace(0, period / 2 + CYCLES * period, 30000)
    rising = [period / 2 + cycle * period for cycle in range(CYCLES)]
    falling = [tick + period / 2 for tick in rising]
    clock = wave(times, sorted(rising + falling))
    outputs = {}
    for name, sense in divider.DIVIDER_OUTPUTS.items():
        ticks = rising if sense > 0 else falling
        # Q0 and Q90 rise first, Q180 and Q270 are their complements
        high = name in ("q0", "q90")
        edges = []
        for cycle, tick in enumerate(ticks):
            if skip and skip.get(name) == cycle:
                continue
            edges.append(tick + delay[0 if high else 1])
            high = not high
        outputs[name] = wave(times, edges, (levels or {}).get(name))
        if name in ("q180", "q270"):
            outputs[name] = VDD - outputs[name]
    return times, clock, outputs


def judged(times, clock, outputs, mhz, order=divider.ORDER):
    senses = divider.DIVIDER_OUTPUTS
    return divider.judge(times, clock, {name: (outputs[name], senses[name]) for name in outputs},
                         VDD, mhz, order)


def test_dividing_outputs_pass():
    point = judged(*dividing(2000), 2000)
    assert point.passed, point.reason


def test_missing_edge_fails():
    point = judged(*dividing(2000, skip={"q90": divider.SETTLE_CYCLES + 3}), 2000)
    assert not point.passed and "q90 has 0 edges" in point.reason


def test_missing_edge_out_of_order_fails():
    # a skipped toggle, even while settling, leaves Q180 in step with Q0
    point = judged(*dividing(2000, skip={"q180": divider.SETTLE_CYCLES - 3}), 2000)
    assert not point.passed and "rise in the order" in point.reason
    assert "q0 q180 q90 q270" in point.reason


def test_short_swing_while_settling_passes():
    point = judged(*dividing(2000, levels={"q0": {divider.SETTLE_CYCLES - 4: 0.7}}), 2000)
    assert point.passed, point.reason


def test_wrong_order_fails():
    times, clock, outputs = dividing(2000)
    outputs["q90"], outputs["q270"] = outputs["q270"], outputs["q90"]
    point = judged(times, clock, outputs, 2000)
    assert not point.passed and "rise in the order" in point.reason
    assert "q0 q270 q180 q90" in point.reason


def test_order_is_not_asked_of_the_flip_flop():
    times, clock, outputs = dividing(2000)
    outputs["q90"], outputs["q270"] = outputs["q270"], outputs["q90"]
    assert judged(times, clock, outputs, 2000, order=None).passed


def test_output_at_the_clock_rate_fails():
    times, clock, outputs = dividing(2000)
    outputs["q0"] = clock
    point = judged(times, clock, outputs, 2000)
    assert not point.passed and "q0 has 2 edges" in point.reason


def test_stuck_output_fails():
    times, clock, outputs = dividing(2000)
    outputs["q270"] = numpy.full_like(times, VDD)
    point = judged(times, clock, outputs, 2000)
    assert not point.passed and "q270 does not switch" in point.reason


@pytest.mark.parametrize("delay", [(480e-12, 520e-12), (520e-12, 480e-12), (990e-12, 990e-12)])
def test_delay_near_a_period_passes(delay):
    # at 2 GHz each output edge lies near the next CLK edge of its kind
    point = judged(*dividing(2000, delay=delay), 2000)
    assert point.passed, point.reason


def test_order_near_the_ends_of_the_judged_cycles():
    # at 2 GHz, Q0 and Q180 switch 520 ps after rising CLK edges and Q90 and Q270 300 ps after
    # falling ones, so Q0 or Q180 rises 20 ps and Q90 or Q270 50 ps after each rising CLK edge,
    # in order, but before the falling CLK edge from which Q90 and Q270 are judged
    times, clock, outputs = dividing(2000, delay=(520e-12, 520e-12))
    late = dividing(2000, delay=(300e-12, 300e-12))[2]
    outputs["q90"], outputs["q270"] = late["q90"], late["q270"]
    point = judged(times, clock, outputs, 2000)
    assert point.passed, point.reason


@pytest.mark.parametrize("share, passes", [(0.899, False), (0.901, True)])
def test_high_swing_at_90_percent(share, passes):
    edge = divider.SETTLE_CYCLES + 2
    point = judged(*dividing(2000, levels={"q0": {edge: share}}), 2000)
    assert point.passed == passes
    if not passes:
        assert "q0 peaks at 89.9%" in point.reason


@pytest.mark.parametrize("share, passes", [(0.101, False), (0.099, True)])
def test_low_swing_at_10_percent(share, passes):
    edge = divider.SETTLE_CYCLES + 3
    point = judged(*dividing(2000, levels={"q90": {edge: share}}), 2000)
    assert point.passed == passes
    if not passes:
        assert "q90 stays above 10.1%" in point.reason


def test_truncated_run_fails():
    times, clock, outputs = dividing(2000)
    keep = times < 6e-9
    with pytest.raises(divider.DividerError, match="CLK has 12 rising edges, 17 are needed"):
        judged(times[keep], clock[keep], {name: wave[keep] for name, wave in outputs.items()},
               2000)


def test_quiet_delay_lies_between_the_output_edges():
    period = 1e-9
    assert divider.quiet_delay([0.1e-9, 0.3e-9, 1.1e-9], 0, period) == pytest.approx(0.7e-9)
    assert divider.quiet_delay([0.95e-9, 2.05e-9], 0, period) == pytest.approx(0.5e-9)
    assert divider.quiet_delay([0.2e-9], 0, period) == pytest.approx(0.7e-9)


# the rate over the grid

def test_rate_is_the_last_pass_below_the_first_fail():
    points = [divider.Point(mhz, mhz not in (2500, 4000)) for mhz in divider.GRID_MHZ]
    assert toggle.rate(points, divider.GRID_MHZ) == 2000
    for seed in range(3):
        random.Random(seed).shuffle(points)
        assert toggle.rate(points, divider.GRID_MHZ) == 2000
    assert toggle.rate(list(reversed(points)), divider.GRID_MHZ) == 2000


def test_rate_at_the_top_and_bottom_of_the_grid():
    assert toggle.rate([divider.Point(mhz, True) for mhz in divider.GRID_MHZ],
                       divider.GRID_MHZ) == divider.GRID_MHZ[-1]
    assert toggle.rate([divider.Point(divider.GRID_MHZ[0], False)], divider.GRID_MHZ) == 0


def test_rate_needs_every_point_below():
    points = [divider.Point(mhz, True) for mhz in divider.GRID_MHZ if mhz != 3500]
    with pytest.raises(toggle.ToggleError, match="3500 MHz"):
        toggle.rate(points, divider.GRID_MHZ)


def test_limits_of_the_specification_lie_on_the_grid():
    divider.check_grid(corners.SPECIFICATION)
    assert 2000 in divider.GRID_MHZ and 6000 in divider.GRID_MHZ


def test_limit_off_the_grid_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "x"\nfigure = "div2q_fmax.clk_max_mhz"\nmin = 6200\n')
    with pytest.raises(divider.DividerError, match="6200 MHz is not on the grid"):
        divider.check_grid(str(path))


def test_clock_edges_shrink_to_a_quarter_period():
    assert divider.clock_edge(50e-12, 1e-9) == 50e-12
    assert divider.clock_edge(50e-12, 200e-12) == 50e-12
    assert divider.clock_edge(50e-12, 1e-6 / 12000) == pytest.approx(1e-6 / 48000)


# files, the deck and the command

def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(divider.DividerError, match="no waveforms"):
        divider.read_waveforms(str(tmp_path / "divider_1000.dat"))


def test_garbled_waveforms_fail(tmp_path):
    path = tmp_path / "divider_1000.dat"
    header = " " + " ".join(divider.COLUMNS) + "\n"
    path.write_text(header + " 0 0 0 0 0 0 0 0\n 1e-12 0 0 0 0.1 0 O 0\n")
    with pytest.raises(divider.DividerError, match=":3: cannot read"):
        divider.read_waveforms(str(path))
    path.write_text(" time v(clk) v(q0)\n 0 0 0\n 1e-12 0 0\n")
    with pytest.raises(divider.DividerError, match="columns"):
        divider.read_waveforms(str(path))


def test_deck_wires_the_flip_flop_as_a_divider(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt duq_div2q_1 CLK Q0 Q90 Q180 Q270 VDD VSS\n.ends\n"
                       ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n")
    bench = divider.Bench([".include /some/header.spice"], str(netlist), str(tmp_path), VDD,
                          50e-12, 10e-15)
    deck = bench.deck([1000, 12000])
    assert ".include /some/header.spice\n" in deck
    assert ("xreference REFERENCE_Q REFERENCE_Q_N CLK REFERENCE_Q_N VDD VDD VSS "
            "sg13g2_dfrbp_1") in deck
    for name in ("Q0", "Q90", "Q180", "Q270", "REFERENCE_Q", "REFERENCE_Q_N"):
        assert f"cload_{name.lower()} {name} 0 1e-14" in deck
    assert deck.count("\ntran ") == 2
    assert "wrdata divider_12000.dat v(clk) v(q0)" in deck


def test_deck_without_the_reference_needs_no_flip_flop(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt duq_div2q_1 CLK Q0 Q90 Q180 Q270 VDD VSS\n.ends\n")
    bench = divider.Bench(["* models"], str(netlist), str(tmp_path), VDD, 50e-12, 10e-15,
                          reference=False)
    deck = bench.deck([1000])
    assert "xreference" not in deck and "REFERENCE" not in deck
    assert "wrdata divider_1000.dat v(clk) v(q0) v(q90) v(q180) v(q270)\n" in deck
    assert deck.count("cload_") == 4


class StubBench:
    """Points of a bench at the grid points that pass(mhz) and reference(mhz) accept."""

    def __init__(self, passes, reference=None):
        self.passes, self.reference_passes = passes, reference
        self.reference = reference is not None
        self.runs = []

    def run(self, grid):
        self.runs.append(list(grid))
        return [(divider.Point(mhz, self.passes(mhz)),
                 divider.Point(mhz, self.reference_passes(mhz)) if self.reference else None)
                for mhz in grid]


def test_scan_without_the_reference_stops_at_the_first_failing_run(tmp_path):
    bench = StubBench(lambda mhz: mhz < 1700)
    with open(tmp_path / "grid.txt", "w") as log:
        ours, theirs = divider.scan(bench, log, divider.PERIOD_GRID_MHZ)
    assert bench.runs[-1] == [1700, 1800, 1900, 2000] and theirs == []
    assert toggle.rate(ours, divider.PERIOD_GRID_MHZ) == 1600


def test_scan_with_the_reference_goes_on_until_both_fail(tmp_path):
    for passes, reference in ((lambda mhz: mhz < 2000, lambda mhz: mhz < 3000),
                              (lambda mhz: mhz < 3000, lambda mhz: mhz < 2000)):
        bench = StubBench(passes, reference)
        with open(tmp_path / "grid.txt", "w") as log:
            ours, theirs = divider.scan(bench, log)
        assert bench.runs == [[1000, 1500, 2000, 2500], [3000, 3500, 4000, 4500]]
        rates = toggle.rate(ours, divider.GRID_MHZ), toggle.rate(theirs, divider.GRID_MHZ)
        assert sorted(rates) == [1500, 2500]


def test_least_period_is_the_last_pass_below_the_first_failure(tmp_path):
    bench = StubBench(lambda mhz: mhz not in (2900, 3100))
    bench.folder = str(tmp_path)
    mhz, points = divider.least_period(bench)
    assert mhz == 2800 and points[-1].mhz == 3200


def test_least_period_of_a_divider_that_fails_at_the_bottom_fails(tmp_path):
    bench = StubBench(lambda mhz: False)
    bench.folder = str(tmp_path)
    with pytest.raises(divider.DividerError, match="fails at 100 MHz"):
        divider.least_period(bench)


def test_bench_without_environment_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["python3", "-m", "duqshift.divider"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR is not set" in result.stderr


def test_failure_at_the_lowest_point_exits_after_printing(monkeypatch, tmp_path, capsys):
    for name, value in (("HEADER", "h.spice"), ("NETLIST", "n.spice"), ("DIR", str(tmp_path)),
                        ("VDD", "1.2"), ("RAMP_PS", "50"), ("UNIT_LOAD_FF", "10")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    lowest, next_point = divider.GRID_MHZ[:2]
    monkeypatch.setattr(divider, "scan", lambda bench, log: (
        [divider.Point(lowest, False, "q0 does not switch")],
        [divider.Point(lowest, True), divider.Point(next_point, False, "late")]))
    with pytest.raises(SystemExit) as stop:
        divider.main([])
    assert "duq_div2q_1 fails at 1000 MHz: q0 does not switch" in str(stop.value.code)
    printed = capsys.readouterr().out
    assert "clk_max_mhz = 0\n" in printed and "reference_clk_max_mhz = 1000\n" in printed
