#!/usr/bin/env python3
"""Write template/duq_template.json from the kit's LEF, GDS and DRC rule values."""

import argparse
import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from duqshift import kit  # noqa: E402

KIT_SITE = "CoreSite"
SITE = "duq_double"
ROUTING = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
RULES = ["grid", "NW_a", "NW_b", "NW_b1", "NW_c", "NW_c1", "NW_d", "NW_d1", "NW_e", "NW_f",
         "NW_f1", "TGO_a", "TGO_b", "TGO_c", "TGO_d", "TGO_e", "TGO_f", "Act_a", "Act_b",
         "Gat_b", "Gat_b1", "Gat_c", "Gat_d", "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e",
         "Cnt_f", "Cnt_g1", "Cnt_g2", "pSD_b", "pSD_c", "pSD_d", "pSD_i", "pSD_j", "pSD_j1", "M1_a", "M1_b", "M1_c1", "M1_d",
         "M1_e", "V1_a", "V1_b", "V1_c", "V1_c1",
         "Mn_a", "Mn_b", "Mn_c", "Mn_d", "Vn_a", "Vn_b", "Vn_c", "Vn_c1"]

# Kit cell whose ties we copy in kind, not in shape
TIE_REFERENCE = "sg13g2_inv_1"

# VDDH pin, a Metal4 bar on one vertical track in every VDDH cell
VDDH_TRACK = 9
VDDH_WIDTH_TRACKS = 1
VDDH_INSET = 0.60
VDDH_VIAS = {"1": 2, "2": 2, "4": 3}

# Rated lengths for 3.3 V (SG13G2 Process Specification, sections 2.4 and 2.5)
RATED_LENGTH = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}


def tie_geometry(gds_path, cell_name, row_height):
    """Tap strips and contact pitch under the rails of one kit cell."""
    import klayout.db as db

    layout = kit.read_layout(gds_path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise kit.KitError(f"{gds_path}: no cell {cell_name}")
    scale = layout.dbu

    def boxes(layer):
        index = layout.find_layer(*layer)
        if index is None:
            raise kit.KitError(f"{gds_path}: no layer {layer[0]}/{layer[1]}")
        return [box.to_dtype(scale) for box in
                db.Region(cell.begin_shapes_rec(index)).merged().each().__iter__()
                for box in [box.bbox()]]

    def at_rail(shapes, y):
        found = [box for box in shapes if box.bottom < y < box.top]
        if not found:
            raise kit.KitError(f"{cell_name}: nothing at the rail y = {y}")
        return found

    activ = at_rail(boxes((1, 0)), 0.0)[0]
    psd = at_rail(boxes((14, 0)), 0.0)[0]
    contacts = sorted(box.center().x for box in boxes((6, 0)) if abs(box.center().y) < 1e-6)
    if len(contacts) < 2:
        raise kit.KitError(f"{cell_name}: fewer than two tie contacts")
    pitch = round(contacts[1] - contacts[0], 4)
    ntap = at_rail(boxes((1, 0)), row_height)[0]
    nwell = boxes((31, 0))
    pmos_psd = [box for box in boxes((14, 0)) if box.bottom > psd.top]
    if len(nwell) != 1 or len(pmos_psd) != 1:
        raise kit.KitError(f"{cell_name}: expected one NWell and one PMOS pSD")
    return {"activ_half": round(activ.height() / 2, 4),
            "psd_half": round(psd.height() / 2, 4),
            "psd_past_side": round(-psd.left, 4),
            "ntap_half": round(ntap.height() / 2, 4),
            "contact_pitch": pitch,
            "contact_first": round(contacts[0], 4),
            "nwell": [round(nwell[0].bottom, 4), round(nwell[0].top, 4)],
            "pmos_psd": [round(pmos_psd[0].bottom, 4), round(pmos_psd[0].top, 4)],
            "reference": cell_name}


def build(tech_lef, cell_lef, gds, rules_json):
    kit_width, kit_height = kit.read_site(cell_lef, KIT_SITE)
    macros = kit.read_macros(cell_lef)
    rail = kit.rail_width(macros, kit_height)
    tracks = kit.read_tech_lef(tech_lef, ROUTING)
    widths = {name: macro["size"][0] for name, macro in macros.items()
              if abs(macro["size"][1] - kit_height) < 1e-6}
    envelope = kit.nwell_envelope(gds, widths)
    rules = kit.rule_values(rules_json, RULES)
    ties = tie_geometry(gds, TIE_REFERENCE, kit_height)
    nplus = kit.edge_nplus_top(gds, widths, kit_height, rules["NW_e"] + rules["NW_d"])
    if ties["nwell"][0] < nplus["top"] + rules["NW_d"] - 1e-6:
        raise kit.KitError(f"{TIE_REFERENCE}: its NWell starts under NW.d above the N+ Activ "
                           f"of {', '.join(nplus['cells'])}")

    height = round(2 * kit_height, 4)
    lower = [envelope["bottom"], envelope["top"]]
    upper = [round(height - envelope["top"], 4), round(height - envelope["bottom"], 4)]
    clearance = round(rules["NW_b1"] + envelope["reach"], 4)

    metal4 = tracks["Metal4"]
    pin_center = round(metal4["offset"] + VDDH_TRACK * metal4["pitch"], 4)
    pin_width = round(metal4["pitch"] * VDDH_WIDTH_TRACKS + metal4["width"], 4)

    return {
        "generated": "by template/make_template.py from the kit's LEF, GDS and DRC rule values; "
                     "do not edit",
        "site": {"name": SITE, "class": "CORE", "symmetry": "X Y",
                 "width": kit_width, "height": height,
                 "kit_site": KIT_SITE, "kit_row": kit_height},
        "rails": {"width": rail,
                  "lines": [{"net": "VSS", "y": 0.0},
                            {"net": "VDD", "y": kit_height},
                            {"net": "VSS", "y": height}]},
        "tracks": tracks,
        "nwell_lv": {"bands": [lower, upper], "reach": envelope["reach"],
                     "reach_cells": envelope["reach_cells"],
                     "edge_nplus_top": nplus["top"], "edge_nplus_cells": nplus["cells"]},
        "island": {"clearance": clearance},
        "ties": ties,
        "vddh_pin": {"layer": "Metal4", "center": pin_center, "width": pin_width,
                     "inset": VDDH_INSET, "vias": VDDH_VIAS},
        "rated_length": RATED_LENGTH,
        "rules": rules,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tech-lef", default=kit.stdcell_path("lef", "sg13g2_tech.lef"))
    parser.add_argument("--cell-lef", default=kit.stdcell_path("lef", "sg13g2_stdcell.lef"))
    parser.add_argument("--gds", default=kit.stdcell_path("gds", "sg13g2_stdcell.gds"))
    parser.add_argument("--rules", default=None)
    parser.add_argument("-o", "--output", default="template/duq_template.json")
    args = parser.parse_args()
    try:
        template = build(args.tech_lef, args.cell_lef, args.gds, args.rules)
    except kit.KitError as error:
        sys.exit(f"make_template: {error}")
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        json.dump(template, handle, indent=1, sort_keys=False)
        handle.write("\n")


if __name__ == "__main__":
    main()
