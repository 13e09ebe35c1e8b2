import os
import subprocess

import numpy
import pytest

from conftest import ROOT
from duqshift import chain, corners, quad

VDDH = 3.3
# CLK at 1000 MHz, so the phases repeat every 2 ns
T = 2e-9
# slow edges, so a crossing at VDD/2 would sit 64 ps off the one at VDDH/2
EDGE = 200e-12
START = T / 4
OFFSET = 0.3 * T
PERIODS = 10
FIRST_JUDGED = quad.SETTLE_PERIODS


def wave(times, rises, falls, top=VDDH):
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, top), (fall - EDGE / 2, top),
                   (fall + EDGE / 2, 0.0)]
    points.append((times[-1] + 1e-12, 0.0))
    return numpy.interp(times, *zip(*points))


def shifted(after_ps=(0, 500, 1000, 1500), width_ps=(500, 500, 500, 500)):
    """The four shifted phases, each rising after_ps into every period and high for width_ps."""
    times = numpy.linspace(0, START + OFFSET + (PERIODS + 1) * T, 60000)
    waves = {}
    for k, name in enumerate(chain.SHIFTED):
        rises = [START + OFFSET + m * T + 1e-12 * after_ps[k] for m in range(PERIODS)]
        waves[name] = wave(times, rises, [rise + 1e-12 * width_ps[k] for rise in rises])
    return times, waves


def bench(folder="run", netlist="cells.spice", vddh=VDDH):
    return chain.Bench("h.spice", netlist, folder, 1.2, 1000, 50e-12, 10e-15,
                       driver="sg13g2_buf_2", vddh=vddh)


def measured(times, waves):
    return bench().measure(times, waves)


def limit(row, key):
    for entry in corners.read_specification(corners.SPECIFICATION)["spec"]:
        if entry["name"] == row:
            return entry[key]
    raise AssertionError(f"no row {row}")


# a hand calculation

def test_figures_at_vddh_mid_swing_worked_by_hand():
    # rises 0, 520, 1000, 1490 ps and widths 400, 420, 410, 440 ps in a 2000 ps period:
    # spacings 520, 480, 490, 510 ps = 93.6, 86.4, 88.2, 91.8 degrees, so 3.6 (x1);
    # widths 20, 21, 20.5, 22%, so 5 points (x0); gaps 120, 60, 80, 70 ps, so 60 ps (x1)
    result = measured(*shifted((0, 520, 1000, 1490), (400, 420, 410, 440)))
    assert result.position_deg == pytest.approx([0, 93.6, 180, 268.2], abs=0.01)
    assert result.spacing_deg == pytest.approx([93.6, 86.4, 88.2, 91.8], abs=0.01)
    assert result.width_pct == pytest.approx([20, 21, 20.5, 22], abs=0.01)
    assert result.gap_ps == pytest.approx([120, 60, 80, 70], abs=0.1)
    figures = dict(line.split(" = ") for line in result.figures())
    assert float(figures["phase_error_deg"]) == pytest.approx(3.6, abs=0.001)
    assert float(figures["width_error_pct"]) == pytest.approx(5, abs=0.001)
    assert float(figures["gap_min_ps"]) == pytest.approx(60, abs=0.01)
    assert float(figures["x3_width_pct"]) == pytest.approx(22, abs=0.001)
    assert len(figures) == 4 * 4 + 3


@pytest.mark.parametrize("wide, narrow", [(1, 3), (3, 1)])
def test_worst_width_in_either_order(wide, narrow):
    width = [500, 500, 500, 500]
    width[wide] = 520
    width[narrow] = 470
    result = measured(*shifted(width_ps=width))
    assert result.width_error_pct == pytest.approx(1.5, abs=0.01)
    assert result.gap_min_ps == pytest.approx(-20, abs=0.1)


# the limits of the specification

def test_phase_just_past_and_inside_the_limit():
    maximum = limit("chain_phase", "max")
    for error, passes in ((maximum + 0.01, False), (maximum - 0.01, True)):
        late = 1000 + 1e12 * T * error / 360
        result = measured(*shifted(after_ps=(0, 500, late, 1500), width_ps=(400,) * 4))
        assert result.phase_error_deg == pytest.approx(error, abs=0.002)
        assert (result.phase_error_deg <= maximum) == passes


def test_width_just_past_and_inside_the_limit():
    maximum = limit("chain_width", "max")
    for error, passes in ((maximum + 0.01, False), (maximum - 0.01, True)):
        width = 500 - 1e12 * T * error / 100
        result = measured(*shifted(width_ps=(500, width, 500, 500)))
        assert result.width_error_pct == pytest.approx(error, abs=0.002)
        assert (result.width_error_pct <= maximum) == passes


def test_gap_just_past_and_inside_the_limit():
    minimum = limit("chain_gap", "min")
    for gap, passes in ((minimum - 0.1, False), (minimum + 0.1, True)):
        result = measured(*shifted(width_ps=(490, 500 - gap, 490, 490)))
        assert result.gap_min_ps == pytest.approx(gap, abs=0.01)
        assert (result.gap_min_ps >= minimum) == passes


# broken waveforms

@pytest.mark.parametrize("peak, passes", [(0.899, False), (0.901, True)])
def test_swing_at_90_percent_of_vddh(peak, passes):
    times, waves = shifted()
    waves["x2"] = numpy.minimum(waves["x2"], peak * VDDH)
    if passes:
        measured(times, waves)
    else:
        with pytest.raises(quad.QuadError, match="x2 peaks at 89.9% of VDDH"):
            measured(times, waves)


def test_phase_that_stays_low_fails():
    times, waves = shifted()
    waves["x0"] = numpy.full_like(times, 0.005 * VDDH)
    with pytest.raises(quad.QuadError, match="x0 rises 0 times .* it peaks at 0.5% of VDDH"):
        measured(times, waves)


def test_phase_at_vdd_fails():
    # X that swings only to the 1.2 V rail never crosses VDDH/2
    times, waves = shifted()
    waves["x1"] = waves["x1"] * 1.2 / VDDH
    with pytest.raises(quad.QuadError, match="x1 has the edges 'none'"):
        measured(times, waves)


# the deck

def test_deck_wires_each_phase_through_isolation_into_an_up_shifter(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt duq_div2q_1 CLK Q0 Q90 Q180 Q270 VDD VSS\n.ends\n"
                       ".subckt duq_nor25_1 A B Y VDD VSS\n.ends\n"
                       ".subckt duq_isolo_1 VSS VDD X ISO A\n.ends\n"
                       ".subckt duq_lsup_1 VDDH X A VDD VSS\n.ends\n"
                       ".subckt sg13g2_buf_2 A X VDD VSS\n.ends\n")
    deck = bench(str(tmp_path), str(netlist)).deck()
    assert "vvddh VDDH 0 3.3" in deck
    assert "xclk CLKIN CLK VDD VSS sg13g2_buf_2" in deck
    assert "xnor1 Q180 Q270 PH1 VDD VSS duq_nor25_1" in deck
    assert "xiso1 VSS VDD I1 VSS PH1 duq_isolo_1" in deck
    assert "xup1 VDDH X1 I1 VDD VSS duq_lsup_1" in deck
    assert "cload1 X1 0 1e-14" in deck
    # the phases carry no load but the isolation cell
    assert "PH1 0" not in deck
    # a 5 ps step over the 2 ns phase period
    assert "tran 5e-12" in deck
    assert "wrdata chain.dat v(x0) v(x1) v(x2) v(x3) v(clk)" in deck


def test_deck_without_vddh_fails(tmp_path):
    with pytest.raises(quad.QuadError, match="needs VDDH"):
        bench(vddh=None).deck()


def test_bench_without_driver_or_environment_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run(["python3", "-m", "duqshift.chain"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "--driver" in result.stderr
    result = subprocess.run(["python3", "-m", "duqshift.chain", "--driver", "sg13g2_buf_2"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "chain: SIGNOFF_VDDH is not set" in result.stderr
