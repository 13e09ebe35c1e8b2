import os
import random
import re
import shutil
import subprocess

import numpy
import pytest

from conftest import ROOT, case
from duqshift import characterise, corners, library, toggle

VIN, VOUT = 1.2, 3.3
RAMP = 50e-12


def square(mhz, cycles, delay_rise=300e-12, delay_fall=300e-12, high=1.0, edge=100e-12,
           high_at=None):
    """Sampled input and output of a cell that follows A with the given delays; high_at maps a
    cycle to the share of VOUT that X reaches in it."""
    period = 1e-6 / mhz
    times = numpy.linspace(0, period / 2 + (cycles + 2) * period, 20000)
    a_points, x_points = [(0, 0)], [(0, 0)]
    for cycle in range(cycles + 2):
        start = period / 2 + cycle * period
        a_points += [(start, 0), (start + RAMP, VIN), (start + period / 2, VIN),
                     (start + period / 2 + RAMP, 0)]
        level = (high_at or {}).get(cycle, high) * VOUT
        rise = start + RAMP / 2 + delay_rise - edge / 2
        fall = start + period / 2 + RAMP / 2 + delay_fall - edge / 2
        x_points += [(rise, 0), (rise + edge, level), (fall, level), (fall + edge, 0)]
    a = numpy.interp(times, *zip(*a_points))
    x = numpy.interp(times, *zip(*x_points))
    return times, a, x


def judged(waves, mhz, limit=5.0):
    return toggle.judge(*waves, VIN, VOUT, mhz, limit)


# swing

def test_swing_just_under_90_percent_fails():
    waves = square(500, 12, high_at={10: 0.899})
    point = judged(waves, 500)
    assert not point.passed and "89.9%" in point.reason


def test_swing_just_over_90_percent_passes():
    assert judged(square(500, 12, high_at={10: 0.901}), 500).passed


def test_delays_of_a_full_swing():
    point = judged(square(500, 12, delay_rise=250e-12, delay_fall=350e-12), 500)
    assert point.delay_rise_ps == pytest.approx(250, abs=0.5)
    assert point.delay_fall_ps == pytest.approx(350, abs=0.5)


def test_swing_in_settling_cycles_is_not_judged():
    assert judged(square(500, 12, high_at={2: 0.3}), 500).passed


def test_output_that_stays_high_fails():
    times, a, x = square(500, 12)
    x = numpy.where(times > 11e-9, VOUT, x)
    assert not judged((times, a, x), 500).passed


def test_glitch_within_a_high_phase_fails():
    times, a, x = square(500, 12)
    period = 2e-9
    middle = period / 2 + 9 * period + 0.3e-9 + period / 4
    x = numpy.where(abs(times - middle) < 20e-12, 0.0, x)
    point = judged((times, a, x), 500)
    assert not point.passed and "edges" in point.reason


# duty

def test_duty_error_just_past_the_limit_fails():
    # 5.01 points of a 2 ns period is 100.2 ps of skew
    point = judged(square(500, 12, delay_rise=300e-12, delay_fall=400.2e-12), 500)
    assert point.duty_error_pct == pytest.approx(5.01, abs=0.005)
    assert not point.passed


def test_duty_error_just_inside_the_limit_passes():
    point = judged(square(500, 12, delay_rise=300e-12, delay_fall=399.8e-12), 500)
    assert point.duty_error_pct == pytest.approx(4.99, abs=0.005)
    assert point.passed
    assert point.skew_ps == pytest.approx(-99.8, abs=0.5)


def test_duty_error_either_sense():
    early = judged(square(500, 12, delay_rise=400.2e-12, delay_fall=300e-12), 500)
    late = judged(square(500, 12, delay_rise=300e-12, delay_fall=400.2e-12), 500)
    assert early.duty_error_pct == pytest.approx(late.duty_error_pct, abs=1e-3)
    assert early.skew_ps > 0 > late.skew_ps


# the rate over the grid

def grid_points(passing):
    return [toggle.Point(mhz, passing(mhz)) for mhz in toggle.GRID_MHZ if mhz <= 1000]


def test_rate_is_the_last_pass_not_the_first_fail():
    points = [point for point in grid_points(lambda mhz: mhz <= 300) if point.mhz <= 400]
    assert toggle.rate(points) == 300


def test_rate_ignores_a_pass_above_a_fail_in_any_order():
    points = grid_points(lambda mhz: mhz != 500)
    assert toggle.rate(points) == 450
    for seed in range(3):
        random.Random(seed).shuffle(points)
        assert toggle.rate(points) == 450
    assert toggle.rate(list(reversed(points))) == 450


def test_rate_is_zero_when_the_lowest_point_fails():
    assert toggle.rate([toggle.Point(toggle.GRID_MHZ[0], False)]) == 0


def test_rate_needs_every_point_below():
    points = [point for point in grid_points(lambda mhz: True) if point.mhz != 450]
    with pytest.raises(toggle.ToggleError, match="450 MHz"):
        toggle.rate(points)


def test_rate_at_the_top_of_the_grid():
    points = [toggle.Point(mhz, True) for mhz in toggle.GRID_MHZ]
    assert toggle.rate(points) == toggle.GRID_MHZ[-1]


def test_delays_moved_by_half_a_period_fail():
    lowest = toggle.Point(100, True, "", 0, 300, 300)
    kept = toggle.paired(toggle.Point(1000, True, "", 0, 799, 300), lowest)
    lost = toggle.paired(toggle.Point(1000, True, "", 0, 800, 300), lowest)
    assert kept.passed and not lost.passed


# shortest pulse

def train(shortest_kept):
    period = 2e-9
    points, widths, stop = toggle.pulse_train(VIN, period, RAMP, settle=2)
    times = numpy.linspace(0, stop, 40000)
    a = numpy.interp(times, *zip(*points))
    x_points = [(0, 0)]
    for index in range(0, len(points) - 1, 4):
        (rise, _), _, (fall, _), _ = points[index + 1:index + 5]
        width = fall - rise
        level = VOUT if width >= shortest_kept - 1e-15 else 0.5 * VOUT
        x_points += [(rise + 300e-12, 0), (rise + 400e-12, level), (fall + 300e-12, level),
                     (fall + 400e-12, 0)]
    x = numpy.interp(times, *zip(*x_points))
    return times, a, x, widths


def test_shortest_pulse_is_the_last_kept():
    times, a, x, widths = train(shortest_kept=0.8e-9)
    assert toggle.shortest_pulse(times, a, x, VIN, VOUT, widths) == pytest.approx(0.8e-9)
    assert widths[0] == pytest.approx(1e-9) and widths[1] == pytest.approx(0.95e-9)


def test_pulse_train_stops_at_the_ramp():
    points, widths, stop = toggle.pulse_train(VIN, 200e-12, RAMP)
    assert min(widths) >= RAMP
    assert len(widths) < toggle.PULSE_COUNT


# inputs

def test_missing_waveforms_fail(tmp_path):
    with pytest.raises(toggle.ToggleError, match="no waveforms"):
        toggle.read_waveforms(str(tmp_path / "square_100.dat"))


def test_garbled_waveforms_fail(tmp_path):
    path = tmp_path / "square_100.dat"
    path.write_text(" time v(a) v(x)\n 0 0 0\n 1e-12 0.1 nan-ish\n")
    with pytest.raises(toggle.ToggleError, match=":3: cannot read"):
        toggle.read_waveforms(str(path))
    path.write_text(" time v(a)\n 0 0\n")
    with pytest.raises(toggle.ToggleError, match="columns"):
        toggle.read_waveforms(str(path))
    path.write_text(" time v(a) v(x)\n 0 0\n")
    with pytest.raises(toggle.ToggleError, match="2 columns"):
        toggle.read_waveforms(str(path))


def test_truncated_run_fails():
    times, a, x = square(500, 12)
    keep = times < 8e-9
    with pytest.raises(toggle.ToggleError, match="rising edges"):
        judged((times[keep], a[keep], x[keep]), 500)


def test_limits_of_the_specification_lie_on_the_grid():
    toggle.check_grid(corners.SPECIFICATION)
    assert toggle.duty_limit(corners.SPECIFICATION, cell="duq_lsup_1") == 5.0
    assert toggle.duty_limit(corners.SPECIFICATION, row="lsup_1_duty") == 5.0


def test_limit_off_the_grid_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "x_fmax"\nfigure = "toggle_duq_x.fmax_mhz"\nmin = 1050\n')
    with pytest.raises(toggle.ToggleError, match="1050 MHz is not on the grid"):
        toggle.check_grid(str(path))


def test_missing_duty_row_fails(tmp_path):
    with pytest.raises(toggle.ToggleError, match="no duty row"):
        toggle.duty_limit(corners.SPECIFICATION, cell="sg13g2_buf_1")
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "d"\nfigure = "toggle_duq_x.duty_error_pct"\nmin = 1\n')
    with pytest.raises(toggle.ToggleError, match="no max"):
        toggle.duty_limit(str(path), cell="duq_x")
    with pytest.raises(toggle.ToggleError, match="no such file"):
        toggle.duty_limit(str(tmp_path / "none.toml"), cell="duq_x")


def test_unknown_cell_fails():
    with pytest.raises(library.LibraryError):
        library.kit_cell("sg13g2_buf_3")


def test_bench_without_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["python3", "-m", "duqshift.toggle", "duq_lsup_1"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_NETLIST is not set" in result.stderr


# sg13g2_buf_1 at tt against a second simulation

BUFFER = os.path.join(ROOT, "build", "extracted", "sg13g2_buf_1.spice")


def header(path, corner):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice",
                          "models")
    path.write_text(f".lib {models}/cornerMOSlv.lib mos_{corner.process}\n"
                    f".lib {models}/cornerMOShv.lib mos_{corner.process}\n"
                    f".temp {corner.temp:g}\n")
    return str(path)


def measured(tmp_path, corner, mhz, steps):
    """Delays and peaks of each cycle from ngspice's own measures at a fine step."""
    period = 1e-6 / mhz
    cycles = toggle.SETTLE_CYCLES + toggle.JUDGED_CYCLES
    lines = [f"* buf_1 at {mhz} MHz", f".include {header(tmp_path / 'h.spice', corner)}",
             f".include {BUFFER}", f"vvdd VDD 0 {corner.vdd:g}", "vvss VSS 0 0",
             f"va A 0 pulse(0 {corner.vdd:g} {period / 2:.6g} {RAMP:g} {RAMP:g} "
             f"{period / 2 - RAMP:.6g} {period:.6g})",
             f"cload X 0 {corner.params['unit_load_ff']:g}f", "xdut X A VDD VSS sg13g2_buf_1",
             ".control",
             f"tran {period / steps:.6g} {period / 2 + (cycles + 2) * period:.6g} 0 "
             f"{period / steps:.6g}"]
    half = corner.vdd / 2
    for cycle in range(toggle.SETTLE_CYCLES, cycles):
        start = period / 2 + cycle * period
        lines += [f"meas tran dr{cycle} trig v(a) val={half:g} rise={cycle + 1} "
                  f"targ v(x) val={half:g} rise={cycle + 1}",
                  f"meas tran df{cycle} trig v(a) val={half:g} fall={cycle + 1} "
                  f"targ v(x) val={half:g} fall={cycle + 1}",
                  f"meas tran top{cycle} max v(x) from={start:.6g} to={start + period:.6g}"]
    lines += ["quit", ".endc", ".end"]
    characterise.run_ngspice("\n".join(lines) + "\n", str(tmp_path), f"fine_{mhz}")
    log = (tmp_path / f"fine_{mhz}.log").read_text()
    return {name: float(value) for name, value in
            re.findall(r"^(d[rf]\d+|top\d+)\s+=\s+(\S+)", log, re.M)}


def test_buffer_rate_against_a_second_simulation(tmp_path):
    if not os.path.isfile(BUFFER):
        pytest.fail(f"{BUFFER} is missing: run make extract")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    corner = corners.corner("tt")
    cell = library.kit_cell("sg13g2_buf_1")
    bench = toggle.Bench(cell, characterise.subckt_ports(BUFFER, cell.name),
                         header(tmp_path / "header.spice", corner), BUFFER,
                         str(tmp_path / "bench"), corner.vdd, corner.vddh, RAMP, 10e-15, 5.0)
    with open(tmp_path / "grid.txt", "w") as log:
        points = toggle.scan(bench, log)
    fmax = toggle.rate(points)
    at = next(point for point in points if point.mhz == fmax)
    above = toggle.GRID_MHZ[toggle.GRID_MHZ.index(fmax) + 1]

    # ten times finer steps, judged by ngspice's measures
    kept = measured(tmp_path, corner, fmax, 10 * toggle.STEPS_PER_PERIOD)
    cycles = range(toggle.SETTLE_CYCLES, toggle.SETTLE_CYCLES + toggle.JUDGED_CYCLES)
    rise = 1e12 * numpy.mean([kept[f"dr{cycle}"] for cycle in cycles])
    fall = 1e12 * numpy.mean([kept[f"df{cycle}"] for cycle in cycles])
    assert rise == pytest.approx(at.delay_rise_ps, rel=0.02)
    assert fall == pytest.approx(at.delay_fall_ps, rel=0.02)
    assert min(kept[f"top{cycle}"] for cycle in cycles) >= 0.9 * corner.vdd
    duty = 100 * abs(fall - rise) * 1e-12 * fmax * 1e6
    assert duty == pytest.approx(at.duty_error_pct, abs=0.3)

    # the next grid point fails at the fine step too, on swing or duty
    lost = measured(tmp_path, corner, above, 10 * toggle.STEPS_PER_PERIOD)
    tops = [lost.get(f"top{cycle}", 0) for cycle in cycles]
    skews = [abs(lost[f"df{cycle}"] - lost[f"dr{cycle}"]) * above * 1e8
             for cycle in cycles if f"dr{cycle}" in lost and f"df{cycle}" in lost]
    assert min(tops) < 0.9 * corner.vdd or max(skews, default=100) > 5.0
    # sg13g2_buf_1 is about 6 GHz before extraction
    assert 3000 <= fmax <= 9000

    # the shortest pulse, alone after the same settling cycles, and one step shorter
    waves, widths = bench.run_pulses(fmax)
    shortest = toggle.shortest_pulse(*waves, bench.vin, bench.vout, widths)
    kept = single_pulse(tmp_path, corner, fmax, shortest)
    lost = single_pulse(tmp_path, corner, fmax, shortest - toggle.PULSE_STEP / (fmax * 1e6))
    assert kept["top"] >= 0.9 * corner.vdd and kept["bottom"] <= 0.1 * corner.vdd
    assert lost["top"] < 0.9 * corner.vdd or lost["bottom"] > 0.1 * corner.vdd


def single_pulse(tmp_path, corner, mhz, width):
    """Peak of X during one pulse of A and its lowest value after the peak, at a fine step."""
    period = 1e-6 / mhz
    points = ["0 0"]
    for cycle in range(toggle.SETTLE_CYCLES):
        start = period / 2 + cycle * period
        points += [f"{start:.6g} 0", f"{start + RAMP:.6g} {corner.vdd:g}",
                   f"{start + period / 2:.6g} {corner.vdd:g}",
                   f"{start + period / 2 + RAMP:.6g} 0"]
    start = period / 2 + toggle.SETTLE_CYCLES * period
    points += [f"{start:.6g} 0", f"{start + RAMP:.6g} {corner.vdd:g}",
               f"{start + width:.6g} {corner.vdd:g}", f"{start + width + RAMP:.6g} 0"]
    stop = start + width + period
    name = f"single_{width * 1e12:.0f}"
    lines = [f"* buf_1, one {width * 1e12:.1f} ps pulse",
             f".include {header(tmp_path / 'h.spice', corner)}", f".include {BUFFER}",
             f"vvdd VDD 0 {corner.vdd:g}", "vvss VSS 0 0", f"va A 0 pwl({' '.join(points)})",
             f"cload X 0 {corner.params['unit_load_ff']:g}f", "xdut X A VDD VSS sg13g2_buf_1",
             ".control", f"tran {period / 1000:.6g} {stop:.6g} 0 {period / 1000:.6g}",
             f"meas tran top max v(x) from={start:.6g} to={stop:.6g}",
             f"meas tran bottom min v(x) from={start + width + RAMP:.6g} to={stop:.6g}",
             "quit", ".endc", ".end"]
    characterise.run_ngspice("\n".join(lines) + "\n", str(tmp_path), name)
    log = (tmp_path / f"{name}.log").read_text()
    return {key: float(value) for key, value in
            re.findall(r"^(top|bottom)\s+=\s+(\S+)", log, re.M)}
