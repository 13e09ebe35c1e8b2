"""LEF abstracts of duqshift cells, written from the cell's GDS and its CDL port list."""

import argparse
import os
import re
import sys

import klayout.db as db

METALS = [("Metal1", (8, 0), (8, 2), (8, 25)),
          ("Metal2", (10, 0), (10, 2), (10, 25)),
          ("Metal3", (30, 0), (30, 2), (30, 25)),
          ("Metal4", (50, 0), (50, 2), (50, 25))]
BOUNDARY = (189, 4)
POWER = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


class LefError(Exception):
    pass


def read_ports(cdl_path, cell):
    """Port names and directions from the .PININFO line of the cell's subcircuit."""
    if not os.path.isfile(cdl_path):
        raise LefError(f"{cdl_path}: no such file")
    text = open(cdl_path).read()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n\*\.PININFO\s+([^\n]*)",
                      text, re.M | re.I)
    if not match:
        raise LefError(f"{cdl_path}: no .subckt {cell} with a .PININFO line")
    order = match.group(1).split()
    ports = {}
    for item in match.group(2).split():
        name, _, kind = item.partition(":")
        if kind not in DIRECTIONS:
            raise LefError(f"{cdl_path}: port {name} has direction '{kind}'")
        ports[name] = DIRECTIONS[kind]
    if sorted(order) != sorted(ports):
        raise LefError(f"{cdl_path}: .PININFO does not list the ports of {cell}")
    return [(name, ports[name]) for name in order]


def _number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _shapes(region, dbu):
    lines = []
    for polygon in region.merged().each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append("RECT " + " ".join(_number(v * dbu) for v in
                                             (box.left, box.bottom, box.right, box.top)) + " ;")
        else:
            points = " ".join(f"{_number(p.x * dbu)} {_number(p.y * dbu)}"
                              for p in polygon.each_point_hull())
            lines.append(f"POLYGON {points} ;")
    return lines


def abstract(gds_path, cdl_path, cell_name, site):
    if not os.path.isfile(gds_path):
        raise LefError(f"{gds_path}: no such file")
    layout = db.Layout()
    layout.read(gds_path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell {cell_name}")
    dbu = layout.dbu
    ports = read_ports(cdl_path, cell_name)

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    boundary = region(BOUNDARY).bbox()
    if boundary.empty():
        raise LefError(f"{cell_name}: no prBoundary")
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{cell_name}: prBoundary does not start at the origin")

    pins = {name: {} for name, _ in ports}
    obstructions = {}
    for metal, drawing, pin_layer, text_layer in METALS:
        pin_region = region(pin_layer)
        index = layout.find_layer(*text_layer)
        texts = []
        if index is not None:
            texts = [shape.text for shape in cell.each_shape(index) if shape.is_text()]
        claimed = db.Region()
        for text in texts:
            if text.string not in pins:
                raise LefError(f"{cell_name}: label {text.string} on {metal} is no port")
            point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
            shapes = pin_region.merged().interacting(db.Region(point))
            if shapes.is_empty():
                raise LefError(f"{cell_name}: label {text.string} on {metal} has no pin shape")
            pins[text.string].setdefault(metal, db.Region())
            pins[text.string][metal] += shapes
            claimed += shapes
        stray = pin_region - claimed
        if not stray.is_empty():
            raise LefError(f"{cell_name}: {metal} pin shape without a label")
        rest = region(drawing) - claimed
        if not rest.is_empty():
            obstructions[metal] = rest

    for name, layers in pins.items():
        if not layers:
            raise LefError(f"{cell_name}: port {name} has no pin shape")

    width = boundary.width() * dbu
    height = boundary.height() * dbu
    lines = [f"MACRO {cell_name}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {cell_name} 0 0 ;",
             f"  SIZE {_number(width)} BY {_number(height)} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {site} ;"]
    for name, direction in ports:
        lines.append(f"  PIN {name}")
        lines.append(f"    DIRECTION {direction} ;")
        use = POWER.get(name, "SIGNAL")
        lines.append(f"    USE {use} ;")
        if name in ("VDD", "VSS"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, _, _, _ in METALS:
            if metal in pins[name]:
                lines.append(f"      LAYER {metal} ;")
                lines.extend("        " + shape for shape in _shapes(pins[name][metal], dbu))
        lines.append("    END")
        lines.append(f"  END {name}")
    if obstructions:
        lines.append("  OBS")
        for metal, _, _, _ in METALS:
            if metal in obstructions:
                lines.append(f"    LAYER {metal} ;")
                lines.extend("      " + shape for shape in _shapes(obstructions[metal], dbu))
        lines.append("  END")
    lines.append(f"END {cell_name}")
    return lines


def header(generator):
    return [f"# Generated by {generator}; do not edit",
            "VERSION 5.7 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            ""]


def site_lef(template):
    site = template["site"]
    lines = header("duqshift/lef.py from template/duq_template.json")
    lines += [f"SITE {site['name']}",
              f"  CLASS {site['class']} ;",
              f"  SYMMETRY {site['symmetry']} ;",
              f"  SIZE {_number(site['width'])} BY {_number(site['height'])} ;",
              f"END {site['name']}",
              "",
              "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--site", action="store_true", help="write the site LEF")
    parser.add_argument("--template", default="template/duq_template.json")
    parser.add_argument("--gds")
    parser.add_argument("--cdl")
    parser.add_argument("--cell")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    import json
    template = json.load(open(args.template))
    try:
        if args.site:
            text = site_lef(template)
        else:
            if not (args.gds and args.cdl and args.cell):
                raise LefError("--gds, --cdl and --cell are needed")
            lines = header(f"duqshift/lef.py from the layout of {args.cell}")
            lines += abstract(args.gds, args.cdl, args.cell, template["site"]["name"])
            lines += ["", "END LIBRARY"]
            text = "\n".join(lines) + "\n"
    except LefError as error:
        sys.exit(f"lef: {error}")
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
