import math
import os
import subprocess
import sys

import pytest

from conftest import ROOT, case
from duqshift import characterise, corners, library

SPECIFICATION = os.path.join(ROOT, "signoff", "duqshift.limits.toml")
RISE_OHMS = 1e3
FALL_OHMS = 2e3
RC_OWN_PF = 0.005
INPUT_PF = 0.002
LEAK_OHMS = 1e9


@pytest.fixture(scope="module")
def typical():
    return corners.corner("tt", SPECIFICATION)


@pytest.fixture(scope="module")
def rc_result(tmp_path_factory, typical):
    """The behavioural stand-in, characterised once over the kit's whole index."""
    work = tmp_path_factory.mktemp("char")
    return characterise.characterise("duq_lsup_1", "tt", case("char_rc_shifter.spice"),
                                     str(work), 2, SPECIFICATION)


def test_delay_and_slew_follow_the_rc_by_hand(rc_result):
    # X rises through half the resistance it falls through, so swapped edges show
    arc = rc_result["arcs"][0]
    for l, load in enumerate(rc_result["loads_pf"]):
        for edge, ohms in (("rise", RISE_OHMS), ("fall", FALL_OHMS)):
            tau_ns = ohms * (RC_OWN_PF + load) * 1e-3
            assert arc[f"cell_{edge}"][0][l] == pytest.approx(tau_ns * math.log(2), rel=0.05,
                                                              abs=1.5e-3)
            assert arc[f"{edge}_transition"][0][l] == pytest.approx(tau_ns * math.log(4),
                                                                    rel=0.05, abs=1.5e-3)


def test_input_capacitance_and_leakage_by_hand(rc_result, typical):
    capacitance = rc_result["capacitance_pf"]["A"]
    assert capacitance["rise"] == pytest.approx(INPUT_PF, rel=0.02)
    assert capacitance["fall"] == pytest.approx(INPUT_PF, rel=0.02)
    for state in rc_result["leakage"]:
        assert state["power_pw"]["VDDH"] == pytest.approx(typical.vddh ** 2 / LEAK_OHMS * 1e12,
                                                          rel=0.01)
        assert abs(state["power_pw"]["VDD"]) < 1.0


def test_rise_energy_takes_the_load_charge_off_the_output_supply(rc_result, typical):
    # the stand-in charges X from a behavioural source, so VDDH gives only leakage and the
    # rise energy is the load's CV2 below zero
    arc = rc_result["arcs"][0]
    for l, load in enumerate(rc_result["loads_pf"]):
        assert arc["energy_pj"]["rise"]["VDDH"][0][l] == pytest.approx(
            -load * typical.vddh ** 2, rel=0.02, abs=1e-4)
        assert arc["energy_pj"]["fall"]["VDDH"][0][l] == pytest.approx(0, abs=1e-4)


def test_results_keep_the_kit_index(rc_result):
    assert rc_result["slews_ns"][0] == pytest.approx(0.0186)
    assert len(rc_result["arcs"][0]["cell_rise"]) == len(rc_result["slews_ns"])
    assert all(len(row) == len(rc_result["loads_pf"]) for row in rc_result["arcs"][0]["cell_rise"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no such file"):
        characterise.characterise("duq_lsup_1", "tt", str(tmp_path / "none.spice"),
                                  str(tmp_path), 1, SPECIFICATION)


def test_netlist_without_the_cell_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="no .subckt duq_lsup_1"):
        characterise.characterise("duq_lsup_1", "tt", case("char_no_subckt.spice"),
                                  str(tmp_path), 1, SPECIFICATION)


def _one_load(netlist, folder, typical):
    cell = library.cell("duq_lsup_1")
    arc = library.arcs(cell)[0]
    ports = characterise.subckt_ports(netlist, cell.name)
    return characterise.timing_job(cell, typical, netlist, ports, arc, {}, 0.01, [0.0186],
                                   str(folder))


def test_ngspice_error_fails(tmp_path, typical):
    with pytest.raises(characterise.CharacteriseError, match="ngspice"):
        _one_load(case("char_broken.spice"), tmp_path, typical)


def test_output_that_never_crosses_fails(tmp_path, typical):
    with pytest.raises(characterise.CharacteriseError, match="never crossed"):
        _one_load(case("char_stuck.spice"), tmp_path, typical)


GOOD_LOG = """duq-point 0
delay1 = 1.0e-10
delay2 = 1.1e-10
"""


def test_parse_output_reads_each_point():
    points = characterise.parse_output(GOOD_LOG, "case.sp")
    assert points == [{"delay1": 1.0e-10, "delay2": 1.1e-10}]


def test_measure_echoes_stay_out_of_the_point_before():
    # meas prints each result padded as the next point's run makes it, before that point's
    # marker; only print's lines belong to a point
    log = (GOOD_LOG + "end1 = 1.2e+00\n" + "end1                =  3.0e-01\n" +
           "delay1              =  2.0e-10 targ=  3.1e-10 trig=  1.1e-10\n" +
           "duq-point 1\nend1 = 3.0e-01\n")
    points = characterise.parse_output(log, "case.sp")
    assert points == [{"delay1": 1.0e-10, "delay2": 1.1e-10, "end1": 1.2}, {"end1": 0.3}]


@pytest.mark.parametrize("log", [GOOD_LOG.replace("delay2 = 1.1e-10\n", ""),
                                 GOOD_LOG.replace("1.1e-10", "nan")])
def test_a_failed_or_missing_measure_is_no_figure(log):
    points = characterise.parse_output(log, "case.sp")
    with pytest.raises(characterise.CharacteriseError, match="delay2 failed"):
        characterise._require(points[0], ["delay1", "delay2"], "case.sp", 0)


def test_garbled_value_fails():
    with pytest.raises(characterise.CharacteriseError, match="cannot read"):
        characterise.parse_output(GOOD_LOG.replace("1.1e-10", "1.1e-1x"), "case.sp")


def test_ngspice_error_line_fails():
    with pytest.raises(characterise.CharacteriseError, match="ngspice error"):
        characterise.parse_output("Error: unknown subckt: x1\n" + GOOD_LOG, "case.sp")


def test_command_writes_nothing_on_failure(tmp_path):
    output = tmp_path / "duq_lsup_1.json"
    output.write_text("{}")
    result = subprocess.run([sys.executable, "-m", "duqshift.characterise", "duq_lsup_1", "tt",
                             "--netlist", str(tmp_path / "none.spice"), "--work",
                             str(tmp_path / "runs"), "--specification", SPECIFICATION,
                             "-o", str(output)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert not output.exists()


# kit index

def test_kit_index_reads_slews_loads_and_limits():
    index = corners.kit_index(case("kit_good.lib"), "sg13g2_buf_1")
    assert index == {"slews": [0.0186, 0.0966, 0.174], "loads": [0.001, 0.0234, 0.3],
                     "max_capacitance": 0.3, "max_transition": 0.174}


@pytest.mark.parametrize("name", ["kit_garbled_index.lib", "kit_no_index.lib",
                                  "kit_unordered_index.lib", "no_such.lib",
                                  "char_rc_shifter.spice"])
def test_kit_index_fails_on_bad_input(name):
    with pytest.raises(corners.CornerError):
        corners.kit_index(case(name), "sg13g2_buf_1")


def test_kit_index_fails_on_missing_cell():
    with pytest.raises(corners.CornerError, match="no cell sg13g2_buf_4"):
        corners.kit_index(case("kit_good.lib"), "sg13g2_buf_4")


def test_kit_pulse_index_reads_the_flip_flop_clock():
    assert corners.kit_pulse_index(case("kit_pulse.lib"), "sg13g2_dfrbp_1") == [
        0.0186, 0.51636, 2.5074]


def test_kit_pulse_index_of_the_kit_flip_flop(typical):
    assert corners.kit_pulse_index(corners.kit_liberty(typical), "sg13g2_dfrbp_1") == [
        0.0186, 0.51636, 1.263, 2.5074]


@pytest.mark.parametrize("old, new, words", [
    ('index_1 ("0.0186, 0.51636, 2.5074");\n          values ("0.13',
     'index_1 ("0.0186, 1.263, 2.5074");\n          values ("0.13', "differ in their index"),
    ("0.51636, 2.5074", "0.5x636, 2.5074", "not a list of numbers"),
    ("min_pulse_width", "combinational", "states no minimum pulse width")])
def test_kit_pulse_index_fails_on_bad_input(tmp_path, old, new, words):
    path = tmp_path / "kit.lib"
    path.write_text(open(case("kit_pulse.lib")).read().replace(old, new, 1))
    with pytest.raises(corners.CornerError, match=words):
        corners.kit_pulse_index(str(path), "sg13g2_dfrbp_1")


def test_kit_liberty_follows_the_corner(typical):
    assert os.path.basename(corners.kit_liberty(typical)) == "sg13g2_stdcell_typ_1p20V_25C.lib"
    slow = corners.corner("ss", SPECIFICATION)
    assert os.path.basename(corners.kit_liberty(slow)) == "sg13g2_stdcell_slow_1p08V_125C.lib"


def test_kit_liberty_of_a_process_without_one_fails(typical):
    skewed = corners.Corner("sf", "sf", 1.08, -40, {"vddh": 3.6}, "lib/none.lib")
    with pytest.raises(corners.CornerError, match="no Liberty for process sf"):
        corners.kit_liberty(skewed)


def test_corner_needs_vddh(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
                    'params = {ramp_ps = 50}\nlib = ["lib/a.lib"]\n')
    with pytest.raises(corners.CornerError, match="no vddh"):
        corners.read_corners(str(path))
    path.write_text("[[corner]\n")
    with pytest.raises(corners.CornerError):
        corners.read_corners(str(path))



def test_inverting_arcs_take_each_edge_from_its_own_window(tmp_path, monkeypatch):
    # Y rises on a falling input, so a swapped sense would put the 2 kOhm fall into cell_rise
    nor = library.Cell("duq_case_nor", 1, ("VDD", "VSS"),
                       {"A": library.Pin("input", "VDD"), "B": library.Pin("input", "VDD"),
                        "Y": library.Pin("output", "VDD", "!(A|B)")})
    monkeypatch.setitem(library.CELLS, "duq_case_nor", nor)
    result = characterise.characterise("duq_case_nor", "tt", case("char_rc_nor.spice"),
                                       str(tmp_path), 2, SPECIFICATION)
    assert [(arc["related"], arc["sense"]) for arc in result["arcs"]] == [
        ("A", "negative_unate"), ("B", "negative_unate")]
    for arc in result["arcs"]:
        for edge, ohms in (("rise", RISE_OHMS), ("fall", FALL_OHMS)):
            tau_ns = ohms * (RC_OWN_PF + result["loads_pf"][2]) * 1e-3
            assert arc[f"cell_{edge}"][0][2] == pytest.approx(tau_ns * math.log(2), rel=0.05)
    assert result["capacitance_pf"]["B"]["rise"] == pytest.approx(INPUT_PF, rel=0.02)


def test_shifter_down_takes_its_input_from_vddh(tmp_path, typical):
    # the input charge is taken at VDDH, and the input's own leakage is the driver's, so the
    # cell's leakage is VDD's alone
    result = characterise.characterise("duq_lsdn_1", "tt", case("char_rc_down.spice"),
                                       str(tmp_path), 2, SPECIFICATION)
    assert result["capacitance_pf"]["A"]["rise"] == pytest.approx(INPUT_PF, rel=0.02)
    for state in result["leakage"]:
        assert list(state["power_pw"]) == ["VDD"]
        assert state["power_pw"]["VDD"] == pytest.approx(typical.vdd ** 2 / LEAK_OHMS * 1e12,
                                                         rel=0.01)
    arc = result["arcs"][0]
    tau_ns = RISE_OHMS * (RC_OWN_PF + result["loads_pf"][2]) * 1e-3
    assert arc["cell_rise"][0][2] == pytest.approx(tau_ns * math.log(2), rel=0.05, abs=1.5e-3)
    assert arc["energy_pj"]["rise"]["VDD"][0][2] == pytest.approx(
        -result["loads_pf"][2] * typical.vdd ** 2, rel=0.02, abs=1e-4)
