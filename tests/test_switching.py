import math
import os
import re

import pytest

from conftest import ROOT, case
from duqshift import corners, switching

SPECIFICATION = os.path.join(ROOT, "signoff", "duqshift.limits.toml")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "duq_lsdn_1.spice")

# SG13G2 Process Specification, sections 2.4 and 2.5: targets of the thick devices' threshold
# voltages (V), subthreshold slopes (V a decade) and saturation currents (uA/um)
VTN, VTP = 0.70, 0.65
SLOPE_N, SLOPE_P = 0.084, 0.092
SATURATION_N, SATURATION_P = 560, 240


def thick_devices(path):
    """W/L of the thick NMOS and PMOS of the first stage, from the CDL."""
    found = {}
    for line in open(path):
        match = re.match(r"^M\S+ \S+ A \S+ \S+ (sg13_hv_[np]mos) w=([\d.]+)u l=([\d.]+)u", line)
        if match:
            found[match.group(1)] = float(match.group(2)) / float(match.group(3))
    return found["sg13_hv_nmos"], found["sg13_hv_pmos"]


def by_hand(vdd, ratio_n, ratio_p):
    """Both devices are below threshold where the stage switches, because VDD - |VTP| is under
    VTN, so their currents are equal where W/L times 10^(overdrive / slope) are, with the
    current at threshold in the ratio of the saturation currents."""
    weight = math.log10(ratio_p * SATURATION_P / (ratio_n * SATURATION_N))
    return ((vdd - VTP) / SLOPE_P + VTN / SLOPE_N + weight) / (1 / SLOPE_N + 1 / SLOPE_P)


def test_switching_point_of_the_shifter_down_by_hand(tmp_path):
    if not os.path.isfile(EXTRACTED):
        pytest.fail(f"{EXTRACTED} is missing: run make extract")
    corner = corners.corner("tt", SPECIFICATION)
    ratio_n, ratio_p = thick_devices(os.path.join(ROOT, "cdl", "duq_lsdn_1.cdl"))
    hand = by_hand(corner.vdd, ratio_n, ratio_p)
    swapped = by_hand(corner.vdd, ratio_p, ratio_n)
    measured = switching.switching_point("duq_lsdn_1", "tt", EXTRACTED, str(tmp_path),
                                         SPECIFICATION)
    # by_hand gives 0.673 V and the sweep 0.661 V; with N and P swapped by_hand gives 0.552 V
    assert measured == pytest.approx(hand, abs=0.04)
    assert abs(measured - swapped) > 0.1


def test_switching_point_of_a_stand_in_that_switches_at_1v65(tmp_path):
    measured = switching.switching_point("duq_lsdn_1", "tt", case("char_rc_down.spice"),
                                         str(tmp_path), SPECIFICATION)
    assert measured == pytest.approx(1.65, abs=0.005)


@pytest.mark.parametrize("outputs, expected", [([0.0, 0.2, 0.8, 1.2], 1.5),
                                               ([1.2, 0.8, 0.2, 0.0], 1.5)])
def test_crossing_either_way(outputs, expected):
    assert switching.crossing([0.0, 1.0, 2.0, 3.0], outputs, 0.5) == pytest.approx(expected)


def test_output_that_never_crosses_fails():
    with pytest.raises(switching.SwitchingError, match="never crosses"):
        switching.crossing([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], 0.6)


def test_missing_or_garbled_sweep_fails():
    with pytest.raises(switching.SwitchingError, match="no sweep"):
        switching.read_curve("Index   v-sweep   v(x)\n", "switching.log")
    with pytest.raises(switching.SwitchingError, match="cannot read"):
        switching.read_curve("0\t0.0\t1.2\n1\t0.001\tnan-ish\n", "switching.log")
