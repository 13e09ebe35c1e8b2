"""Liberty of one corner, written from the characterisation results with liberty-parser."""

import argparse
import json
import os
import sys

from liberty.types import Attribute, EscapedString, Group

from duqshift import corners, kit, library

# what our tables are measured in, which the kit's Liberty must state too
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pW", "voltage_unit": "1V",
         "current_unit": "1uA", "pulling_resistance_unit": "1kohm"}
HEADER = ["delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
          "pulling_resistance_unit", "time_unit", "voltage_unit",
          "input_threshold_pct_fall", "input_threshold_pct_rise",
          "output_threshold_pct_fall", "output_threshold_pct_rise",
          "slew_derate_from_library",
          "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
          "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise"]
DELAY_TEMPLATE = "duq_delay_template"
ENERGY_TEMPLATE = "duq_energy_template"
PULSE_TEMPLATE = "duq_pulse_template"


class LibertyError(Exception):
    pass


def _number(value):
    return float(f"{value:.6g}")


def _row(values):
    return EscapedString(", ".join(f"{value:.6g}" for value in values))


def _table(name, template, slews, loads, rows):
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{name}: the table is not {len(slews)} by {len(loads)}")
    return Group(name, [template], [Attribute("index_1", [_row(slews)]),
                                    Attribute("index_2", [_row(loads)]),
                                    Attribute("values", [_row(row) for row in rows])])


def _pulse_table(name, slews, values, where):
    if len(values) != len(slews):
        raise LibertyError(f"{where} {name}: {len(values)} pulse widths for {len(slews)} slews")
    return Group(name, [PULSE_TEMPLATE], [Attribute("index_1", [_row(slews)]),
                                          Attribute("values", [_row(values)])])


def pulse_slews(results):
    """The clock slews of the pulse width tables, one index for the library."""
    found = [result["pulse_slews_ns"] for result in results if "pulse_ns" in result]
    if any(slews != found[0] for slews in found):
        raise LibertyError("the cells' pulse widths were measured at different clock slews")
    return found[0] if found else None


def min_period(result, cell, clock):
    """The shortest period of continuous clocking, which OpenSTA checks on a clock pin that has
    no setup or hold check, where it drops the pulse width arcs."""
    period = result.get("period")
    if period is None or period.get("clock") != clock:
        raise LibertyError(f"{cell.name}/{clock}: no clock period was measured")
    if not period.get("min_period_ns", 0) > 0:
        raise LibertyError(f"{cell.name}/{clock}: the clock period "
                           f"{period.get('min_period_ns')} ns is not a positive time")
    return period["min_period_ns"]


def kit_header(kit_library, result):
    """The kit's units and thresholds, checked against those the tables were measured at."""
    found = {}
    for name in HEADER:
        values = kit_library.get_attributes(name)
        if len(values) != 1:
            raise LibertyError(f"the kit's Liberty has no single {name}")
        found[name] = values[0]
    for name, unit in UNITS.items():
        if str(found[name]).strip('"') != unit:
            raise LibertyError(f"the kit's {name} is {found[name]}, not {unit}")
    if [str(item) for item in found["capacitive_load_unit"]] != ["1", "pf"]:
        raise LibertyError(f"the kit's capacitive_load_unit is {found['capacitive_load_unit']}")
    delay = round(100 * result["delay_share"])
    low, high = (round(100 * share) for share in result["slew_shares"])
    expected = {"input_threshold_pct": delay, "output_threshold_pct": delay,
                "slew_lower_threshold_pct": low, "slew_upper_threshold_pct": high}
    for stem, value in expected.items():
        for edge in ("rise", "fall"):
            if found[f"{stem}_{edge}"] != value:
                raise LibertyError(f"the kit's {stem}_{edge} is {found[f'{stem}_{edge}']}, "
                                   f"but the tables were measured at {value}%")
    if found["slew_derate_from_library"] != 1:
        raise LibertyError("the kit derates its slews, ours are not derated")
    return [Attribute(name, found[name]) for name in HEADER]


def limits(result):
    """max_capacitance and max_transition that the Liberty may state: the kit buffer's own,
    refused where they lie past the characterised index."""
    capacitance = result["max_capacitance_pf"]
    transition = result["max_transition_ns"]
    if capacitance > result["loads_pf"][-1] * (1 + 1e-9):
        raise LibertyError(f"{result['cell']}: max_capacitance {capacitance:g} pF lies past the "
                           f"characterised {result['loads_pf'][-1]:g} pF")
    if transition > result["slews_ns"][-1] * (1 + 1e-9):
        raise LibertyError(f"{result['cell']}: max_transition {transition:g} ns lies past the "
                           f"characterised {result['slews_ns'][-1]:g} ns")
    return capacitance, transition


def related_supplies(cell, pin):
    """The power and ground pins of a signal pin's own level. The input of a shifter down may
    name a level that the cell has no pin for; OpenSTA takes its voltage from voltage_map."""
    level = cell.pins[pin].level
    outside = cell.shifter == "HL" and cell.pins[pin].direction == "input"
    if level not in cell.supplies and not outside:
        raise LibertyError(f"{cell.name}/{pin} is at the {level} level, which the cell lacks")
    grounds = [name for name in cell.supplies if name in library.GROUNDS]
    if len(grounds) != 1:
        raise LibertyError(f"{cell.name} must have one ground")
    return level, grounds[0]


def _when(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def cell_group(cell, result, area, corner):
    if result["cell"] != cell.name or result["corner"] != corner.name:
        raise LibertyError(f"results of {result['cell']} at {result['corner']} given for "
                           f"{cell.name} at {corner.name}")
    capacitance_limit, transition_limit = limits(result)
    slews, loads = result["slews_ns"], result["loads_pf"]
    attributes = [Attribute("area", round(area, 4))]
    if cell.shifter:
        levels = [{cell.pins[name].level for name in pins}
                  for pins in (cell.inputs(), cell.outputs())]
        if any(len(level) != 1 for level in levels):
            raise LibertyError(f"{cell.name}: a shifter's inputs and outputs must each have one "
                               f"level")
        attributes += [Attribute("is_level_shifter", "true"),
                       Attribute("level_shifter_type", cell.shifter),
                       Attribute("input_voltage_range", list(library.RANGES[levels[0].pop()])),
                       Attribute("output_voltage_range", list(library.RANGES[levels[1].pop()]))]
    if cell.isolation:
        attributes.append(Attribute("is_isolation_cell", "true"))
    states = result["leakage"]
    total = sum(sum(state["power_pw"].values()) for state in states) / len(states)
    attributes.append(Attribute("cell_leakage_power", _number(total)))
    groups = []
    for supply in cell.supplies:
        kind = "primary_ground" if supply in library.GROUNDS else "primary_power"
        groups.append(Group("pg_pin", [supply], [Attribute("pg_type", kind),
                                                 Attribute("voltage_name",
                                                           EscapedString(supply))]))
    for state in states:
        for supply, power in state["power_pw"].items():
            groups.append(Group("leakage_power", [], [
                Attribute("value", _number(power)),
                Attribute("when", EscapedString(_when(state["state"]))),
                Attribute("related_pg_pin", supply)]))

    clocks = {library.clock_edge(cell, storage)[0] for storage in cell.storage}
    for name in cell.inputs():
        power, ground = related_supplies(cell, name)
        entry = result["capacitance_pf"].get(name)
        if entry is None:
            raise LibertyError(f"{cell.name}/{name}: no input capacitance was measured")
        rise, fall = entry["rise"], entry["fall"]
        pin = [Attribute("direction", "input")]
        if name in clocks:
            pin.append(Attribute("clock", "true"))
        pin += [Attribute("related_power_pin", power),
                Attribute("related_ground_pin", ground)]
        if cell.shifter:
            pin.append(Attribute("level_shifter_data_pin", "true"))
        if cell.isolation:
            enable, data = cell.isolation
            if name not in (enable, data):
                raise LibertyError(f"{cell.name}/{name} is neither the enable nor the data pin")
            role = "isolation_cell_enable_pin" if name == enable else "isolation_cell_data_pin"
            pin.append(Attribute(role, "true"))
        pin += [Attribute("max_transition", _number(transition_limit)),
                Attribute("capacitance", _number((rise + fall) / 2)),
                Attribute("rise_capacitance", _number(rise)),
                Attribute("rise_capacitance_range", [_number(v) for v in entry["rise_range"]]),
                Attribute("fall_capacitance", _number(fall)),
                Attribute("fall_capacitance_range", [_number(v) for v in entry["fall_range"]])]
        subgroups = []
        if name in clocks:
            pin.append(Attribute("min_period", _number(min_period(result, cell, name))))
            widths = result.get("pulse_ns", {}).get(name)
            if widths is None:
                raise LibertyError(f"{cell.name}/{name}: no pulse width was measured")
            subgroups.append(Group("timing", [], [
                Attribute("related_pin", EscapedString(name)),
                Attribute("timing_type", "min_pulse_width")], [
                _pulse_table(key, result["pulse_slews_ns"], widths[kind], f"{cell.name}/{name}")
                for key, kind in (("rise_constraint", "high"), ("fall_constraint", "low"))]))
        groups.append(Group("pin", [name], pin, subgroups))

    for name in cell.outputs():
        power, ground = related_supplies(cell, name)
        pin = [Attribute("direction", "output"),
               Attribute("function", EscapedString(cell.pins[name].function)),
               Attribute("related_power_pin", power),
               Attribute("related_ground_pin", ground),
               Attribute("max_capacitance", _number(capacitance_limit))]
        subgroups = []
        arcs = [arc for arc in result["arcs"] if arc["output"] == name]
        if not arcs:
            raise LibertyError(f"{cell.name}/{name}: no arc was characterised")
        for arc in arcs:
            tables = [_table(key, DELAY_TEMPLATE, slews, loads, arc[key]) for key in
                      ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
            subgroups.append(Group("timing", [], [
                Attribute("related_pin", EscapedString(arc["related"])),
                Attribute("timing_sense", arc["sense"]),
                Attribute("timing_type", arc.get("timing_type", "combinational"))], tables))
        for arc in arcs:
            for supply in arc["energy_pj"]["rise"]:
                subgroups.append(Group("internal_power", [], [
                    Attribute("related_pin", EscapedString(arc["related"])),
                    Attribute("related_pg_pin", supply)], [
                    _table(f"{edge}_power", ENERGY_TEMPLATE, slews, loads,
                           arc["energy_pj"][edge][supply]) for edge in ("rise", "fall")]))
        groups.append(Group("pin", [name], pin, subgroups))
    for storage in cell.storage:
        groups.append(Group("ff", [storage.state, storage.complement], [
            Attribute("clocked_on", EscapedString(storage.clocked_on)),
            Attribute("next_state", EscapedString(storage.next_state))]))
    return Group("cell", [cell.name], attributes, groups)


def lef_area(path, cell):
    try:
        macros = kit.read_macros(path)
    except kit.KitError as error:
        raise LibertyError(str(error)) from None
    if cell not in macros:
        raise LibertyError(f"{path}: no MACRO {cell}")
    width, height = macros[cell]["size"]
    return width * height


def library_text(corner, results, areas, kit_library):
    if not results:
        raise LibertyError("no cell to write")
    reference = results[0]
    name = os.path.splitext(os.path.basename(corner.lib))[0]
    attributes = [Attribute("comment", EscapedString(
        f"duqshift at {corner.name}: {corner.process} models, extracted netlists"))]
    attributes += kit_header(kit_library, reference)
    attributes += [Attribute("nom_process", 1),
                   Attribute("nom_temperature", _number(corner.temp)),
                   Attribute("nom_voltage", _number(corner.vdd)),
                   Attribute("default_operating_conditions", name)]
    for supply in ("VDD", "VDDH", "VSS"):
        attributes.append(Attribute("voltage_map", [supply, _number(corner.supply(supply))]))
    groups = [Group("operating_conditions", [name], [
        Attribute("process", 1), Attribute("temperature", _number(corner.temp)),
        Attribute("voltage", _number(corner.vdd))])]
    slews, loads = reference["slews_ns"], reference["loads_pf"]
    groups.append(Group("lu_table_template", [DELAY_TEMPLATE], [
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [_row(slews)]), Attribute("index_2", [_row(loads)])]))
    groups.append(Group("power_lut_template", [ENERGY_TEMPLATE], [
        Attribute("variable_1", "input_transition_time"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [_row(slews)]), Attribute("index_2", [_row(loads)])]))
    pulses = pulse_slews(results)
    if pulses:
        groups.append(Group("lu_table_template", [PULSE_TEMPLATE], [
            Attribute("variable_1", "constrained_pin_transition"),
            Attribute("index_1", [_row(pulses)])]))
    for result in results:
        cell = library.cell(result["cell"])
        groups.append(cell_group(cell, result, areas[cell.name], corner))
    text = str(Group("library", [name], attributes, groups))
    header = (f"/* Generated by duqshift/liberty.py from the characterisation of the extracted "
              f"netlists at corner {corner.name}; do not edit */\n")
    return header + text + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("results", nargs="+", help="build/char/CORNER/CELL.json")
    parser.add_argument("--lef", default="build/lef/{cell}.lef")
    parser.add_argument("--specification", default=corners.SPECIFICATION)
    parser.add_argument("--into", default="build/lib", help="folder of the written Liberty")
    args = parser.parse_args()
    output = None
    try:
        corner = corners.corner(args.corner, args.specification)
        output = os.path.join(args.into, os.path.basename(corner.lib))
        results = []
        for path in args.results:
            if not os.path.isfile(path):
                raise LibertyError(f"{path}: no such file")
            try:
                results.append(json.load(open(path)))
            except json.JSONDecodeError as error:
                raise LibertyError(f"{path}: {error}") from None
        areas = {result["cell"]: lef_area(args.lef.format(cell=result["cell"]), result["cell"])
                 for result in results}
        kit_path = corners.kit_liberty(corner)
        kit_library = corners.read_liberty_text(corners.header_text(kit_path), kit_path)
        text = library_text(corner, results, areas, kit_library)
    except (LibertyError, corners.CornerError, library.LibraryError, KeyError) as error:
        if output and os.path.exists(output):
            os.remove(output)
        sys.exit(f"liberty: {error}")
    os.makedirs(args.into, exist_ok=True)
    with open(output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
