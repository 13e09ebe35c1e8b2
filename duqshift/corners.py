"""Corners of the specification and the kit's Liberty index that belongs to each."""

import os
import re
import tomllib
from dataclasses import dataclass

from duqshift import kit

SPECIFICATION = "signoff/duqshift.limits.toml"

# process corner of the models against the name of the kit's Liberty corner
KIT_CORNERS = {"tt": "typ", "ss": "slow", "ff": "fast"}


class CornerError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict
    lib: str

    @property
    def vddh(self):
        return self.params["vddh"]

    def supply(self, name):
        if name == "VDD":
            return self.vdd
        if name == "VDDH":
            return self.vddh
        if name == "VSS":
            return 0.0
        raise CornerError(f"corner {self.name}: no supply {name}")


def read_specification(path=SPECIFICATION):
    if not os.path.isfile(path):
        raise CornerError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None


def read_corners(path=SPECIFICATION):
    data = read_specification(path)
    corners = []
    for entry in data.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp", "params", "lib")
                   if key not in entry]
        if missing:
            raise CornerError(f"{path}: a corner has no {', '.join(missing)}")
        if "vddh" not in entry["params"]:
            raise CornerError(f"{path}: corner {entry['name']} has no vddh in params")
        if len(entry["lib"]) != 1:
            raise CornerError(f"{path}: corner {entry['name']} must name one Liberty file")
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                              float(entry["temp"]), dict(entry["params"]), entry["lib"][0]))
    if not corners:
        raise CornerError(f"{path}: no corner")
    return corners


def corner(name, path=SPECIFICATION):
    for found in read_corners(path):
        if found.name == name:
            return found
    raise CornerError(f"{path}: no corner {name}")


def _volts(value):
    return f"{value:.2f}".replace(".", "p") + "V"


def _degrees(value):
    text = f"{abs(value):g}"
    return ("m" if value < 0 else "") + text + "C"


def kit_liberty(corner):
    """The kit's sg13g2_stdcell Liberty at the corner's process, VDD and temperature."""
    if corner.process not in KIT_CORNERS:
        raise CornerError(f"corner {corner.name}: the kit ships no Liberty for process "
                          f"{corner.process}")
    name = f"sg13g2_stdcell_{KIT_CORNERS[corner.process]}_{_volts(corner.vdd)}_" \
           f"{_degrees(corner.temp)}.lib"
    path = kit.stdcell_path("lib", name)
    if not os.path.isfile(path):
        raise CornerError(f"corner {corner.name}: {path}: no such file")
    return path


def read_liberty(path):
    if not os.path.isfile(path):
        raise CornerError(f"{path}: no such file")
    return read_liberty_text(open(path).read(), path)


def read_liberty_text(text, where="Liberty text"):
    from liberty.parser import parse_liberty

    try:
        return parse_liberty(text)
    except Exception as error:  # the parser raises lark's own errors
        raise CornerError(f"{where}: not a Liberty file ({str(error).splitlines()[0]})") from None


def table_rows(table, key, where):
    """The rows of numbers of a Liberty array attribute such as index_1 or values."""
    if key not in table:
        raise CornerError(f"{where}: no {key}")
    try:
        return [[float(word) for word in item.value.replace("\\", "").split(",")]
                for item in table[key]]
    except (ValueError, AttributeError, TypeError):
        raise CornerError(f"{where}: {key} is not a list of numbers") from None


def _axis(table, key, where):
    values = [value for row in table_rows(table, key, where) for value in row]
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise CornerError(f"{where}: {key} must rise from above zero")
    return values


def _number(group, key, where):
    value = group.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CornerError(f"{where}: no numeric {key}")
    return float(value)


def _split_header(path):
    """The library's text, and where its first cell group starts (None if it has none)."""
    if not os.path.isfile(path):
        raise CornerError(f"{path}: no such file")
    text = open(path).read()
    head = re.search(r"^\s*cell\s*\(", text, re.M)
    return text, head.start() if head else None


def cell_text(path, cell):
    """The library with only the one cell group left in it, which parses in milliseconds."""
    text, head = _split_header(path)
    match = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", text, re.M)
    if not match:
        raise CornerError(f"{path}: no cell {cell}")
    depth, end = 1, match.end()
    while depth and end < len(text):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        end += 1
    if depth:
        raise CornerError(f"{path}: the group of cell {cell} is not closed")
    return text[:head] + text[match.start():end] + "\n}\n"


def header_text(path):
    """The library's attributes and templates, without its cells."""
    text, head = _split_header(path)
    return (text[:head] if head is not None else text.rstrip().rstrip("}")) + "\n}\n"


def kit_index(path, reference, library=None):
    """Slews (ns) and loads (pF) of the reference cell's delay table, and its pin limits."""
    library = library or read_liberty_text(cell_text(path, reference), path)
    found = [group for group in library.get_groups("cell") if group.args == [reference]]
    if len(found) != 1:
        raise CornerError(f"{path}: no cell {reference}")
    index = {}
    for pin in found[0].get_groups("pin"):
        where = f"{path}: {reference}/{pin.args[0]}"
        if pin.get("direction") == "input":
            index["max_transition"] = _number(pin, "max_transition", where)
            continue
        for timing in pin.get_groups("timing"):
            for table in timing.get_groups("cell_rise"):
                index["slews"] = _axis(table, "index_1", f"{where} cell_rise")
                index["loads"] = _axis(table, "index_2", f"{where} cell_rise")
                index["max_capacitance"] = _number(pin, "max_capacitance", where)
    for key in ("slews", "max_transition"):
        if key not in index:
            raise CornerError(f"{path}: {reference} gives no {key.replace('_', ' ')}")
    return index


def kit_pulse_index(path, reference):
    """Clock slews (ns) of the reference flip-flop's minimum pulse width tables."""
    library = read_liberty_text(cell_text(path, reference), path)
    found = [group for group in library.get_groups("cell") if group.args == [reference]]
    if len(found) != 1:
        raise CornerError(f"{path}: no cell {reference}")
    indices = []
    for pin in found[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            if timing.get("timing_type") != "min_pulse_width":
                continue
            where = f"{path}: {reference}/{pin.args[0]} min_pulse_width"
            for key in ("rise_constraint", "fall_constraint"):
                for table in timing.get_groups(key):
                    indices.append(_axis(table, "index_1", f"{where} {key}"))
    if not indices:
        raise CornerError(f"{path}: {reference} states no minimum pulse width")
    if any(index != indices[0] for index in indices):
        raise CornerError(f"{path}: the pulse width tables of {reference} differ in their index")
    return indices[0]
