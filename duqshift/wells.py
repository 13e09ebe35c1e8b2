"""PWell width between NWell regions of different supplies (NW.b1), inside one cell.

The kit's DRC deck joins nets through transistor channels, so in a cell whose devices link
VDD and VDDH it takes both wells for one net and does not apply NW.b1 between them. Here the
source and drain of each device are cut apart at its gate, each well takes the name of the
labelled net that its ties reach, and every pair of wells on different nets must keep NW.b1.
"""

import argparse
import json
import sys

import klayout.db as db

from duqshift.kit import KitError, read_cell

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
          "Metal5": (67, 0)}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
         "Metal5": (67, 25)}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]


class WellError(Exception):
    pass


def wells(gds_path, cell_name):
    """Each merged NWell region of the cell with the name of its net."""
    try:
        layout, cell = read_cell(gds_path, cell_name)
    except KitError as error:
        raise WellError(str(error)) from None

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            index = layout.layer(layer, datatype)
        layers[name] = extractor.make_layer(index, name)
    texts = {}
    for name, (layer, datatype) in TEXTS.items():
        index = layout.find_layer(layer, datatype)
        if index is not None:
            texts[name] = extractor.make_text_layer(index, name + "_text")

    # source and drain are cut apart at the gate, unlike the kit deck's connectivity
    activ = layers["Activ"] - layers["GatPoly"]
    nplus = activ - layers["pSD"]
    pplus = activ & layers["pSD"]
    tie = nplus & layers["NWell"]
    extractor.register(nplus, "nplus")
    extractor.register(pplus, "pplus")
    extractor.register(tie, "tie")

    extractor.connect(layers["NWell"])
    extractor.connect(layers["NWell"], tie)
    for region in (tie, nplus, pplus, layers["GatPoly"]):
        extractor.connect(region)
        extractor.connect(region, layers["Cont"])
    extractor.connect(layers["Cont"], layers["Metal1"])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[upper])
    for name, text in texts.items():
        extractor.connect(layers[name], text)
    extractor.extract_netlist()

    found = []
    scale = layout.dbu
    nwell = layout.find_layer(*LAYERS["NWell"])
    for polygon in db.Region(cell.begin_shapes_rec(nwell)).merged().each():
        net = extractor.probe_net(layers["NWell"], _inside(polygon, scale))
        if net is None or not net.name:
            raise WellError(f"{cell_name}: the NWell at {polygon.bbox().to_dtype(scale)} "
                            "reaches no labelled net, so its supply is undecided")
        found.append((net.name, db.Region(polygon)))
    if not found:
        raise WellError(f"{cell_name}: no NWell")
    return found, scale


def _inside(polygon, scale):
    """A point inside the polygon, in um."""
    box = polygon.bbox()
    for i in range(1, 16):
        for j in range(1, 16):
            point = db.Point(box.left + i * box.width() // 16, box.bottom + j * box.height() // 16)
            if polygon.inside(point):
                return db.DPoint(point.x * scale, point.y * scale)
    raise WellError(f"no point found inside the NWell at {box.to_dtype(scale)}")


SEARCH_UM = 10.0


def check(gds_path, cell_name, least):
    """Pairs of wells on different nets closer than least, and the closest such pair.

    Wells of different nets farther apart than SEARCH_UM are not measured.
    """
    found, scale = wells(gds_path, cell_name)
    faults = []
    closest = None
    for i, (first_net, first) in enumerate(found):
        for second_net, second in found[i + 1:]:
            if first_net == second_net:
                continue
            pairs = first.separation_check(second, int(round(SEARCH_UM / scale)), False,
                                           db.Metrics.Euclidian)
            if pairs.is_empty():
                continue
            distance = min(pair.distance() for pair in pairs.each()) * scale
            if closest is None or distance < closest[0]:
                closest = (distance, first_net, second_net)
            if distance < least - scale / 2:
                faults.append((round(distance, 4), first_net, second_net))
    return faults, closest, sorted({net for net, _ in found})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--template", default="template/duq_template.json")
    args = parser.parse_args()
    try:
        with open(args.template) as handle:
            least = json.load(handle)["rules"]["NW_b1"]
        faults, closest, nets = check(args.gds, args.cell, least)
    except (OSError, KeyError, ValueError, WellError) as error:
        sys.exit(f"wells: {error}")
    if closest is None:
        print(f"wells: {args.cell}: no wells of different nets within {SEARCH_UM:.0f} um "
              f"({', '.join(nets)})")
        return
    distance, first, second = closest
    print(f"wells: {args.cell}: closest wells {first} and {second} at {distance:.3f} um, "
          f"NW.b1 {least:.2f} um")
    for distance, first, second in faults:
        print(f"wells: {args.cell}: NW.b1 violated between {first} and {second} "
              f"({distance:.3f} um)")
    if faults:
        sys.exit(1)


if __name__ == "__main__":
    main()
