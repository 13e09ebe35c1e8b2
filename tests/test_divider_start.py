import os

import numpy
import pytest

from conftest import ROOT
from duqshift import characterise, corners

SPECIFICATION = os.path.join(ROOT, "signoff", "duqshift.limits.toml")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "duq_div2q_1.spice")

# CLK at 2000 MHz: the outputs run at 1000 MHz
PERIOD_PS = 500
CYCLES = 12


def run_from(folder, levels):
    """Q0 of the extracted divider at tt, started from the given latch node levels."""
    corner = corners.corner("tt", SPECIFICATION)
    vdd = corner.vdd
    lines = characterise._header("duq_div2q_1 from a chosen start", corner, EXTRACTED)
    lines += [f"vvdd VDD 0 {vdd}", "vvss VSS 0 0",
              f"vclk CLK 0 pulse(0 {vdd} {PERIOD_PS / 2}p 50p 50p {PERIOD_PS / 2 - 50}p "
              f"{PERIOD_PS}p)",
              "xdut CLK Q0 Q90 Q180 Q270 VDD VSS duq_div2q_1",
              ".ic " + " ".join(f"v(xdut.{net})={level * vdd:g}" for net, level in levels.items()),
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 2p {CYCLES * PERIOD_PS}p", "wrdata q0.dat v(q0)", "quit", ".endc", ".end"]
    characterise.run_ngspice("\n".join(lines) + "\n", folder, "start")
    names, rows = characterise.read_wrdata(os.path.join(folder, "q0.dat"), ["time", "v(q0)"])
    data = numpy.array(rows)
    return data[:, 0] * 1e12, data[:, 1], vdd


def toggles(times, q0, vdd, after_ps):
    late = times > after_ps
    above = q0[late] > vdd / 2
    return int(numpy.count_nonzero(above[1:] != above[:-1]))


def test_the_divider_leaves_a_start_with_both_nodes_of_each_latch_equal(tmp_path):
    if not os.path.isfile(EXTRACTED):
        pytest.fail(f"{EXTRACTED} is missing: run make extract")
    times, q0, vdd = run_from(str(tmp_path), {"iqa": 0, "iqa_n": 0, "iqb": 1, "iqb_n": 1})
    # the last 8 CLK periods hold 4 output periods, so 8 crossings of Q0
    assert toggles(times, q0, vdd, (CYCLES - 8) * PERIOD_PS) == 8
    late = times > (CYCLES - 4) * PERIOD_PS
    assert q0[late].min() < 0.1 * vdd and q0[late].max() > 0.9 * vdd


def test_the_count_of_a_waveform_that_stops_is_short():
    times = numpy.arange(0, 6000, 10.0)
    q0 = numpy.where((times // 1000) % 2 == 0, 1.2, 0.0)
    q0[times > 3000] = 0.0
    assert toggles(times, q0, 1.2, 2000) == 1
