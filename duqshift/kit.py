"""Readers for the kit's technology LEF, cell LEF, cell GDS and DRC rule values."""

import json
import os
import re


class KitError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2")


def stdcell_path(*parts):
    return os.path.join(kit_root(), "libs.ref", "sg13g2_stdcell", *parts)


def rule_values_path():
    return os.path.join(kit_root(), "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "sg13g2_tech_default.json")


def read_text(path):
    if not os.path.isfile(path):
        raise KitError(f"{path}: no such file")
    with open(path) as handle:
        return handle.read()


def _number(token, path, context):
    try:
        return float(token)
    except ValueError:
        raise KitError(f"{path}: {context}: '{token}' is not a number") from None


# technology LEF

ROUTING_KEYS = {"DIRECTION", "PITCH", "OFFSET", "WIDTH"}


def read_tech_lef(path, layers):
    """Direction, pitch, offset and width of each routing layer named."""
    text = read_text(path)
    found = {}
    for match in re.finditer(r"^LAYER\s+(\S+)\s*\n(.*?)^END\s+\1\b", text, re.M | re.S):
        name, body = match.group(1), match.group(2)
        if name not in layers:
            continue
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            raise KitError(f"{path}: layer {name} is not a routing layer")
        values = {}
        for line in body.splitlines():
            words = line.split("#")[0].replace(";", " ").split()
            if len(words) >= 2 and words[0] in ROUTING_KEYS and words[0] not in values:
                key = words[0]
                if key == "DIRECTION":
                    if words[1] not in ("HORIZONTAL", "VERTICAL"):
                        raise KitError(f"{path}: layer {name}: direction '{words[1]}'")
                    values[key] = words[1].lower()
                else:
                    values[key] = _number(words[1], path, f"layer {name} {key}")
        missing = ROUTING_KEYS - set(values)
        if missing:
            raise KitError(f"{path}: layer {name} has no {', '.join(sorted(missing))}")
        found[name] = {"direction": values["DIRECTION"], "pitch": values["PITCH"],
                       "offset": values["OFFSET"], "width": values["WIDTH"]}
    absent = [name for name in layers if name not in found]
    if absent:
        raise KitError(f"{path}: no routing layer {', '.join(absent)}")
    return found


# cell LEF

def read_site(path, site):
    text = read_text(path)
    match = re.search(rf"^SITE\s+{site}\b(.*?)^END\s+{site}\b", text, re.M | re.S)
    if not match:
        raise KitError(f"{path}: no SITE {site}")
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1))
    if not size:
        raise KitError(f"{path}: SITE {site} has no SIZE")
    return (_number(size.group(1), path, f"site {site}"),
            _number(size.group(2), path, f"site {site}"))


def read_macros(path):
    """Every MACRO with its SIZE and the rectangles of its pins."""
    text = read_text(path)
    macros = {}
    for match in re.finditer(r"^MACRO\s+(\S+)\s*\n(.*?)^END\s+\1\b", text, re.M | re.S):
        name, body = match.group(1), match.group(2)
        size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
        if not size:
            raise KitError(f"{path}: MACRO {name} has no SIZE")
        pins = {}
        for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", body, re.M | re.S):
            rects = []
            for rect in re.finditer(r"RECT\s+([^;]*);", pin.group(2)):
                values = rect.group(1).split()
                if len(values) != 4:
                    raise KitError(f"{path}: MACRO {name} PIN {pin.group(1)}: bad RECT")
                rects.append(tuple(_number(v, path, f"{name}/{pin.group(1)}") for v in values))
            pins[pin.group(1)] = rects
        macros[name] = {"size": (_number(size.group(1), path, name),
                                 _number(size.group(2), path, name)),
                        "pins": pins}
    if not macros:
        raise KitError(f"{path}: no MACRO")
    return macros


def rail_width(macros, row_height):
    """Height of the full-width supply rectangles, which must agree over every cell."""
    widths = {}
    for name, macro in macros.items():
        width, height = macro["size"]
        if abs(height - row_height) > 1e-6:
            continue
        for pin in ("VDD", "VSS"):
            for x1, y1, x2, y2 in macro["pins"].get(pin, []):
                if x1 <= 0 and x2 >= width and (y1 <= 0 <= y2 or y1 <= height <= y2):
                    widths.setdefault(round(y2 - y1, 4), []).append(name)
    if not widths:
        raise KitError("no cell has a full-width supply rail")
    if len(widths) > 1:
        raise KitError(f"rail widths disagree: {sorted(widths)}")
    return next(iter(widths))


# cell GDS

def read_layout(gds_path):
    """A GDS read into a fresh layout, or KitError where it is missing or unreadable."""
    import klayout.db as db

    if not os.path.isfile(gds_path):
        raise KitError(f"{gds_path}: no such file")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise KitError(f"{gds_path}: {error}") from None
    return layout


def read_cell(gds_path, cell_name):
    """The layout of a GDS and its cell of that name, or KitError."""
    layout = read_layout(gds_path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise KitError(f"{gds_path}: no cell {cell_name}")
    return layout, cell


def nwell_envelope(gds_path, widths, nwell=(31, 0)):
    """Lowest and highest NWell edge over every cell, and its furthest reach past a side edge.

    widths maps each cell to its width from the LEF; cells missing from it are ignored.
    """
    import klayout.db as db

    layout = read_layout(gds_path)
    layer = layout.find_layer(*nwell)
    if layer is None:
        raise KitError(f"{gds_path}: no NWell layer {nwell[0]}/{nwell[1]}")
    bottom = top = None
    reach = None
    reach_cells = []
    scale = layout.dbu
    for cell in layout.each_cell():
        if cell.name not in widths:
            continue
        region = db.Region(cell.begin_shapes_rec(layer))
        if region.is_empty():
            continue
        box = region.bbox()
        left, right = box.left * scale, box.right * scale
        low, high = box.bottom * scale, box.top * scale
        bottom = low if bottom is None else min(bottom, low)
        top = high if top is None else max(top, high)
        past = round(max(-left, right - widths[cell.name]), 4)
        if reach is None or past > reach:
            reach, reach_cells = past, [cell.name]
        elif past == reach:
            reach_cells.append(cell.name)
    if reach is None:
        raise KitError(f"{gds_path}: no cell of the LEF has NWell")
    return {"bottom": round(bottom, 4), "top": round(top, 4),
            "reach": reach, "reach_cells": sorted(reach_cells)}


def edge_nplus_top(gds_path, widths, row_height, margin,
                   activ=(1, 0), psd=(14, 0), nwell=(31, 0)):
    """Highest N+ Activ outside NWell within margin of a side edge, in the lower half row.

    Our own 1.2 V NWell reaches past our edge like the kit's, so it must start NW.d above this.
    """
    import klayout.db as db

    layout = read_layout(gds_path)
    indexes = [layout.find_layer(*layer) for layer in (activ, psd, nwell)]
    if None in indexes:
        raise KitError(f"{gds_path}: no Activ, pSD or NWell layer")
    scale = layout.dbu
    reach = int(round(margin / scale))
    middle = row_height / 2
    top = None
    cells = []
    for cell in layout.each_cell():
        if cell.name not in widths:
            continue
        regions = [db.Region(cell.begin_shapes_rec(index)) for index in indexes]
        nplus = (regions[0] - regions[1]) - regions[2]
        width = int(round(widths[cell.name] / scale))
        sides = db.Region(db.Box(-reach, 1, reach, 10 ** 9)) + \
            db.Region(db.Box(width - reach, 1, width + reach, 10 ** 9))
        found = [polygon.bbox().top * scale for polygon in (nplus & sides).each()]
        found = [value for value in found if value < middle]
        if not found:
            continue
        value = round(max(found), 4)
        if top is None or value > top:
            top, cells = value, [cell.name]
        elif value == top:
            cells.append(cell.name)
    if top is None:
        raise KitError(f"{gds_path}: no N+ Activ near a side edge")
    return {"top": top, "cells": sorted(cells)}


def rule_values(path=None, names=()):
    path = path or rule_values_path()
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise KitError(f"{path}: {error}") from None
    rules = data.get("drc_rules", data)
    missing = [name for name in names if name not in rules]
    if missing:
        raise KitError(f"{path}: no rule {', '.join(missing)}")
    return {name: float(rules[name]) for name in names}
