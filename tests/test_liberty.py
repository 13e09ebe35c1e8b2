import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, case
from duqshift import corners, liberty, library

SPECIFICATION = os.path.join(ROOT, "signoff", "duqshift.limits.toml")


@pytest.fixture
def result():
    with open(case("lib_result.json")) as handle:
        return json.load(handle)


@pytest.fixture(scope="module")
def header():
    return corners.read_liberty(case("kit_header.lib"))


@pytest.fixture(scope="module")
def typical():
    return corners.corner("tt", SPECIFICATION)


def _written(result, header, typical):
    text = liberty.library_text(typical, [result], {"duq_lsup_1": 185.0688}, header)
    return text, corners.read_liberty_text(text)


def _pin(parsed, cell, name):
    found = [group for group in parsed.get_groups("cell") if group.args == [cell]][0]
    return [group for group in found.get_groups("pin") if group.args == [name]][0]


# limits

def test_limits_at_the_characterised_range_are_stated(result, header, typical):
    assert liberty.limits(result) == (0.3, 2.5)
    _, parsed = _written(result, header, typical)
    assert _pin(parsed, "duq_lsup_1", "X")["max_capacitance"] == 0.3
    assert _pin(parsed, "duq_lsup_1", "A")["max_transition"] == 2.5


@pytest.mark.parametrize("key, words", [("max_capacitance_pf", "max_capacitance"),
                                        ("max_transition_ns", "max_transition")])
def test_limit_just_past_the_characterised_range_is_refused(result, header, typical, key,
                                                           words):
    result[key] *= 1.001
    with pytest.raises(liberty.LibertyError, match=words):
        liberty.library_text(typical, [result], {"duq_lsup_1": 185.0688}, header)


# related supplies

@pytest.mark.parametrize("order", [("A", "X"), ("X", "A")])
def test_each_pin_takes_the_supply_of_its_own_level(order):
    pins = {"A": library.Pin("input", "VDD"), "X": library.Pin("output", "VDDH", "A")}
    cell = library.Cell("duq_case", 1, ("VDD", "VDDH", "VSS"),
                        {name: pins[name] for name in order}, "LH")
    assert liberty.related_supplies(cell, "A") == ("VDD", "VSS")
    assert liberty.related_supplies(cell, "X") == ("VDDH", "VSS")


def test_pin_at_a_level_the_cell_lacks_fails():
    cell = library.Cell("duq_case", 1, ("VDD", "VSS"),
                        {"A": library.Pin("input", "VDDH"), "X": library.Pin("output", "VDD", "A")})
    with pytest.raises(liberty.LibertyError, match="VDDH level"):
        liberty.related_supplies(cell, "A")


def test_input_of_a_shifter_down_names_its_own_level():
    cell = library.Cell("duq_case", 1, ("VDD", "VSS"),
                        {"A": library.Pin("input", "VDDH"), "X": library.Pin("output", "VDD", "A")},
                        "HL")
    assert liberty.related_supplies(cell, "A") == ("VDDH", "VSS")
    with pytest.raises(liberty.LibertyError, match="VDDH level"):
        liberty.related_supplies(library.Cell("duq_case", 1, ("VDD", "VSS"), {
            "A": library.Pin("input", "VDD"), "X": library.Pin("output", "VDDH", "A")}, "HL"),
            "X")


def _on_vdd(result, cell, inputs):
    """The test result moved to a cell with VDD and VSS only and the given inputs."""
    result = json.loads(json.dumps(result))
    result["cell"] = cell
    for state in result["leakage"]:
        state["power_pw"].pop("VDDH")
        state["state"] = {name: state["state"]["A"] for name in inputs}
    for arc in result["arcs"]:
        for edge in ("rise", "fall"):
            arc["energy_pj"][edge].pop("VDDH")
    result["capacitance_pf"] = {name: result["capacitance_pf"]["A"] for name in inputs}
    return result


def test_shifter_down_states_its_input_at_vddh(result, header, typical):
    moved = _on_vdd(result, "duq_lsdn_1", ["A"])
    text = liberty.library_text(typical, [moved], {"duq_lsdn_1": 20.0}, header)
    parsed = corners.read_liberty_text(text)
    cell = parsed.get_groups("cell")[0]
    assert cell["level_shifter_type"] == "HL"
    assert cell["input_voltage_range"] == [3.0, 3.6]
    assert cell["output_voltage_range"] == [1.08, 1.32]
    assert sorted(group.args[0] for group in cell.get_groups("pg_pin")) == ["VDD", "VSS"]
    assert _pin(parsed, "duq_lsdn_1", "A")["related_power_pin"] == "VDDH"
    assert _pin(parsed, "duq_lsdn_1", "X")["related_power_pin"] == "VDD"
    maps = {item[0]: item[1] for item in parsed.get_attributes("voltage_map")}
    assert maps["VDDH"] == 3.3


def test_isolation_cell_names_its_enable_and_data_pins(result, header, typical):
    moved = _on_vdd(result, "duq_isolo_1", ["A", "ISO"])
    moved["arcs"].append(dict(moved["arcs"][0], related="ISO", sense="negative_unate"))
    text = liberty.library_text(typical, [moved], {"duq_isolo_1": 10.0}, header)
    parsed = corners.read_liberty_text(text)
    cell = parsed.get_groups("cell")[0]
    assert cell["is_isolation_cell"] == "true" and "is_level_shifter" not in text
    assert _pin(parsed, "duq_isolo_1", "ISO")["isolation_cell_enable_pin"] == "true"
    assert _pin(parsed, "duq_isolo_1", "A")["isolation_cell_data_pin"] == "true"
    assert _pin(parsed, "duq_isolo_1", "A")["related_power_pin"] == "VDD"


def test_written_pins_name_their_own_supplies(result, header, typical):
    _, parsed = _written(result, header, typical)
    assert _pin(parsed, "duq_lsup_1", "A")["related_power_pin"] == "VDD"
    assert _pin(parsed, "duq_lsup_1", "X")["related_power_pin"] == "VDDH"
    assert _pin(parsed, "duq_lsup_1", "X")["related_ground_pin"] == "VSS"


def test_written_library_carries_supplies_area_and_shifter(result, header, typical):
    text, parsed = _written(result, header, typical)
    assert text.startswith("/* Generated by duqshift/liberty.py")
    maps = {item[0]: item[1] for item in parsed.get_attributes("voltage_map")}
    assert maps == {"VDD": 1.2, "VDDH": 3.3, "VSS": 0.0}
    cell = parsed.get_groups("cell")[0]
    assert cell["area"] == 185.0688
    assert cell["level_shifter_type"] == "LH"
    assert sorted(group.args[0] for group in cell.get_groups("pg_pin")) == ["VDD", "VDDH", "VSS"]
    # the tables keep the characterised numbers and the rise energy stays per supply
    timing = _pin(parsed, "duq_lsup_1", "X").get_groups("timing")[0]
    assert timing.get_group("cell_fall").get_array("values").tolist() == [[0.7, 2.4],
                                                                          [1.1, 2.8]]
    powers = _pin(parsed, "duq_lsup_1", "X").get_groups("internal_power")
    assert sorted(group["related_pg_pin"] for group in powers) == ["VDD", "VDDH"]


# the kit's header against our measurement

def test_header_takes_the_kit_units_and_thresholds(result, header):
    names = [attribute.name for attribute in liberty.kit_header(header, result)]
    assert names == liberty.HEADER


@pytest.mark.parametrize("change", [{"delay_share": 0.4}, {"slew_shares": [0.1, 0.9]}])
def test_tables_at_other_thresholds_than_the_kit_fail(result, header, change):
    result.update(change)
    with pytest.raises(liberty.LibertyError, match="measured at"):
        liberty.kit_header(header, result)


def test_kit_in_other_units_fails(tmp_path, result):
    text = open(case("kit_header.lib")).read().replace('"1ns"', '"1ps"')
    path = tmp_path / "kit.lib"
    path.write_text(text)
    with pytest.raises(liberty.LibertyError, match="time_unit"):
        liberty.kit_header(corners.read_liberty(str(path)), result)


# garbled and missing input

def test_results_of_another_corner_fail(result, header):
    slow = corners.corner("ss", SPECIFICATION)
    with pytest.raises(liberty.LibertyError, match="at tt given for duq_lsup_1 at ss"):
        liberty.library_text(slow, [result], {"duq_lsup_1": 1.0}, header)


def test_table_of_the_wrong_size_fails(result, header, typical):
    result["arcs"][0]["cell_rise"] = [[0.8, 2.2]]
    with pytest.raises(liberty.LibertyError, match="cell_rise"):
        liberty.library_text(typical, [result], {"duq_lsup_1": 1.0}, header)


def test_missing_capacitance_fails(result, header, typical):
    del result["capacitance_pf"]["A"]
    with pytest.raises(liberty.LibertyError, match="no input capacitance"):
        liberty.library_text(typical, [result], {"duq_lsup_1": 1.0}, header)


def test_area_comes_from_the_lef_size():
    assert liberty.lef_area(case("cells_good.lef"), "cell_a") == pytest.approx(1.44 * 3.78)
    with pytest.raises(liberty.LibertyError, match="no SIZE"):
        liberty.lef_area(case("cells_no_size.lef"), "cell_b")
    with pytest.raises(liberty.LibertyError, match="no MACRO"):
        liberty.lef_area(case("cells_good.lef"), "cell_c")


def test_command_writes_no_liberty_on_failure(tmp_path):
    broken = tmp_path / "duq_lsup_1.json"
    broken.write_text('{"cell": ')
    for results in (str(broken), str(tmp_path / "none.json")):
        command = [sys.executable, "-m", "duqshift.liberty", "tt", results,
                   "--specification", SPECIFICATION, "--into", str(tmp_path / "lib")]
        finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        assert finished.returncode != 0
        assert finished.stderr.startswith("liberty:")
        assert not (tmp_path / "lib").exists()


# clocked cells

@pytest.fixture
def clocked():
    with open(case("lib_clocked_result.json")) as handle:
        return json.load(handle)


def _clocked_text(clocked, header, typical, others=()):
    areas = {"duq_div2q_1": 58.0608, "duq_lsup_1": 185.0688}
    return liberty.library_text(typical, [*others, clocked], areas, header)


def test_divider_is_two_flip_flops_on_opposite_edges(clocked, header, typical):
    parsed = corners.read_liberty_text(_clocked_text(clocked, header, typical))
    cell = parsed.get_groups("cell")[0]
    flops = {tuple(group.args): (group["clocked_on"], group["next_state"])
             for group in cell.get_groups("ff")}
    assert flops == {("IQA", "IQAN"): ("CLK", "!Q90"), ("IQB", "IQBN"): ("!CLK", "Q0")}
    assert _pin(parsed, "duq_div2q_1", "CLK")["clock"] == "true"
    for name, function, kind in (("Q0", "IQA", "rising_edge"), ("Q90", "IQB", "falling_edge"),
                                 ("Q180", "IQAN", "rising_edge"),
                                 ("Q270", "IQBN", "falling_edge")):
        pin = _pin(parsed, "duq_div2q_1", name)
        assert pin["function"] == function
        (timing,) = pin.get_groups("timing")
        assert (timing["timing_type"], timing["timing_sense"]) == (kind, "non_unate")
    whens = [group["when"] for group in cell.get_groups("leakage_power")]
    assert whens[0] == "CLK&Q0&!Q90&!Q180&Q270"


def test_clock_states_its_shortest_pulses(clocked, header, typical):
    text = _clocked_text(clocked, header, typical)
    parsed = corners.read_liberty_text(text)
    (template,) = [group for group in parsed.get_groups("lu_table_template")
                   if group.args == [liberty.PULSE_TEMPLATE]]
    assert template["variable_1"] == "constrained_pin_transition"
    (timing,) = _pin(parsed, "duq_div2q_1", "CLK").get_groups("timing")
    assert timing["timing_type"] == "min_pulse_width"
    for key, kind in (("rise_constraint", "high"), ("fall_constraint", "low")):
        table = timing.get_group(key)
        assert table.args == [liberty.PULSE_TEMPLATE]
        assert table.get_array("index_1").tolist() == [[0.0186, 2.5074]]
        assert table.get_array("values").tolist() == [clocked["pulse_ns"]["CLK"][kind]]


def test_clock_states_its_min_period(clocked, header, typical):
    parsed = corners.read_liberty_text(_clocked_text(clocked, header, typical))
    assert _pin(parsed, "duq_div2q_1", "CLK")["min_period"] == 0.357143


@pytest.mark.parametrize("change, words", [
    (lambda period: period.clear(), "no clock period was measured"),
    (lambda period: period.update(clock="D"), "no clock period was measured"),
    (lambda period: period.update(min_period_ns=0), "0 ns is not a positive time"),
    (lambda period: period.pop("min_period_ns"), "None ns is not a positive time")])
def test_clock_without_a_period_fails(clocked, header, typical, change, words):
    change(clocked["period"])
    with pytest.raises(liberty.LibertyError, match=words):
        _clocked_text(clocked, header, typical)


def test_opensta_reads_the_clocked_library_without_a_warning(tmp_path, clocked, result, header,
                                                             typical):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    path = tmp_path / "clocked.lib"
    path.write_text(_clocked_text(clocked, header, typical, [result]))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"CELLS [llength [get_lib_cells */*]]\"\n"
                      "exit\n")
    finished = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True,
                              text=True)
    said = finished.stdout + finished.stderr
    assert finished.returncode == 0, said
    assert "CELLS 2" in said
    assert not re.search(r"(?im)^\[?(warning|error)", said), said


def test_library_of_plain_cells_has_no_pulse_template(result, header, typical):
    text, _ = _written(result, header, typical)
    assert liberty.PULSE_TEMPLATE not in text and "ff (" not in text and "clock :" not in text


def test_clock_without_pulse_widths_fails(clocked, header, typical):
    del clocked["pulse_ns"]
    with pytest.raises(liberty.LibertyError, match="CLK: no pulse width was measured"):
        _clocked_text(clocked, header, typical)


def test_pulse_table_of_the_wrong_size_fails(clocked, header, typical):
    clocked["pulse_ns"]["CLK"]["low"] = [0.12]
    with pytest.raises(liberty.LibertyError, match="1 pulse widths for 2 slews"):
        _clocked_text(clocked, header, typical)


def test_pulses_at_other_clock_slews_fail(clocked, header, typical):
    other = json.loads(json.dumps(clocked))
    other["pulse_slews_ns"] = [0.0186, 1.263]
    with pytest.raises(liberty.LibertyError, match="different clock slews"):
        liberty.pulse_slews([clocked, other])
