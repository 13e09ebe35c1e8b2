# duq_isolo_1: isolation cell, X = A & !ISO as X = NOR(!A, ISO)
#
# Each row holds one half of the cell: an inverter on A (left) and a NOR of its output and ISO
# (right), the NOR's PMOS stacked with Ab next to VDD and ISO next to X. The upper row is the
# lower one mirrored about the VDD rail. Between the NMOS and the PMOS of a row lie two lanes:
# the low lane holds the A and ISO pins, the high lane ab (the inverter's output) and X. A, ISO
# and X join the rows on Metal2 risers, and a short Metal2 jumper takes each inverter's NMOS
# drain to ab.

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from duqshift.draw import Cell, snap  # noqa: E402
from duqshift.frame import frame  # noqa: E402

CELL = "duq_isolo_1"

# devices as in xschem/duq_isolo_1.sch, one row's half: PCell, total width, length, fingers
INVERTER_N = ("nmos", 0.37, 0.13, 1)   # M1, M7: VSS | A | ab
INVERTER_P = ("pmos", 1.12, 0.13, 1)   # M2, M8: VDD | A | ab
NOR_N = ("nmos", 0.74, 0.13, 2)        # M3 and M4, M9 and M10: VSS | ab | X | ISO | VSS
NOR_P = ("pmos", 2.24, 0.13, 2)        # M5 and M6, M11 and M12: VDD | ab | p | ISO | X

cell = Cell(CELL, 0)
template, rules = cell.template, cell.rules
ties = template["ties"]
row = template["site"]["kit_row"]
height = template["site"]["height"]
site = template["site"]["width"]
tracks = template["tracks"]
pad_half = rules["Cnt_a"] / 2 + rules["Cnt_d"]

# vertical plan of the lower row; the upper row is its mirror about the VDD rail
nmos_bottom = ties["psd_half"] + rules["pSD_j"]
nmos_top = nmos_bottom + INVERTER_N[1]
pmos_top = ties["pmos_psd"][1] - rules["pSD_i"]
pmos_bottom = pmos_top - INVERTER_P[1]
low_lane = nmos_top + rules["M1_b"] + pad_half
high_lane = pmos_bottom - rules["M1_b"] - pad_half
if high_lane - low_lane < 2 * pad_half + rules["M1_b"]:
    raise RuntimeError(f"{CELL}: the lanes between NMOS and PMOS overlap")

# horizontal plan: Activ of the inverter and of the NOR, centred in whole sites
inverter_width = cell.measure(*INVERTER_N).width()
nor_width = cell.measure(*NOR_N).width()
span = inverter_width + rules["Act_b"] + nor_width
margin = rules["Act_b"] / 2
cell.width = snap(math.ceil((span + 2 * margin) / site - 1e-6) * site)
inverter_x = snap((cell.width - span) / 2)
nor_x = inverter_x + inverter_width + rules["Act_b"]


def center(box):
    return 0.5 * (box.left + box.right)


def via1(x, y):
    cell.cut("Metal1", x, y, True, True)


def metal2(x, y1, y2):
    cell.wire("Metal2", x, y1, x, y2)


def pad(x, y):
    """Poly pad with a contact and its Metal1 pad."""
    return cell.poly_contact(x, y)


def half(mirror):
    """One row's half; mirror puts it above the VDD rail."""
    def y(value):
        return height - value if mirror else value

    def box(x1, y1, x2, y2):
        return min(y(y1), y(y2)), max(y(y1), y(y2))

    def place(spec, x, bottom, top):
        kind, w, l, ng = spec
        return cell.device(kind, kind, w, l, ng, x, min(y(bottom), y(top)))

    inv_n = place(INVERTER_N, inverter_x, nmos_bottom, nmos_top)
    inv_p = place(INVERTER_P, inverter_x, pmos_bottom, pmos_top)
    nor_n = place(NOR_N, nor_x, nmos_bottom, nmos_top)
    nor_p = place(NOR_P, nor_x, pmos_bottom, pmos_top)

    # each gate column on one poly stripe from NMOS to PMOS
    for n, p in ((inv_n, inv_p), (nor_n, nor_p)):
        for gn, gp in zip(n.gates, p.gates):
            low, high = box(0, nmos_top, 0, pmos_bottom)
            cell.rect("GatPoly", gn.left, low, gn.right, high)

    # sources to the rails
    cell.strap(inv_n, [0], y(0.0))
    cell.strap(nor_n, [0, 2], y(0.0))
    cell.strap(inv_p, [0], row)
    cell.strap(nor_p, [0], row)

    lane_low, lane_high = y(low_lane), y(high_lane)

    # A: contact on the inverter's gate and the pin bar along the low lane
    a_gate = inv_n.gates[0]
    pad(center(a_gate), lane_low)
    ab_strip_n, ab_strip_p = inv_n.strips[1], inv_p.strips[1]
    ab_gate = nor_n.gates[0]
    iso_gate = nor_n.gates[1]
    x_strip_n, x_strip_p = nor_n.strips[1], nor_p.strips[2]

    # ISO: contact right of the NOR's ISO gate, clear of X's strip; its bar spans two tracks
    iso_x = x_strip_n.right + rules["M1_b"] + pad_half
    cell.rect("GatPoly", iso_gate.left, lane_low - pad_half, iso_x, lane_low + pad_half)
    pad(iso_x, lane_low)
    iso_left = iso_x - pad_half - tracks["Metal2"]["pitch"]
    iso_bar = (iso_left, lane_low - pad_half, iso_x + pad_half, lane_low + pad_half)
    a_bar = (center(a_gate) - pad_half, lane_low - pad_half, iso_left - rules["M1_b"],
             lane_low + pad_half)
    cell.rect("Metal1", *a_bar)
    cell.rect("Metal1", *iso_bar)

    # ab: the PMOS drain down to the high lane, along it to a contact left of the NOR's ab gate
    via_half = rules["V1_a"] / 2 + rules["V1_c"]
    ab_x = center(x_strip_n) - via_half - rules["M1_b"] - pad_half
    cell.rect("GatPoly", ab_x, lane_high - pad_half, ab_gate.right, lane_high + pad_half)
    pad(ab_x, lane_high)
    low, high = box(0, high_lane, 0, pmos_bottom)
    cell.rect("Metal1", ab_strip_p.left, low, ab_strip_p.right, high)
    cell.rect("Metal1", ab_strip_p.left, lane_high - pad_half, ab_x, lane_high + pad_half)
    # the NMOS drain joins ab on a Metal2 jumper
    jumper = center(ab_strip_n)
    # the short NMOS drains under a via run down toward the rail to the least Metal1 area
    for strip in (ab_strip_n, x_strip_n):
        low, high = box(0, template["rails"]["width"] / 2 + rules["M1_b"], 0, nmos_top)
        cell.rect("Metal1", center(strip) - via_half, low, center(strip) + via_half, high)
    via1(jumper, ab_strip_n.center().y)
    via1(jumper, lane_high)
    metal2(jumper, ab_strip_n.center().y, lane_high)

    # X: the PMOS drain down to the high lane and along it over the NMOS drain
    low, high = box(0, high_lane, 0, pmos_bottom)
    cell.rect("Metal1", x_strip_p.left, low, x_strip_p.right, high)
    x_bar = (x_strip_n.left, lane_high - pad_half, x_strip_p.right, lane_high + pad_half)
    cell.rect("Metal1", *x_bar)
    x_riser = center(x_strip_n)
    via1(x_riser, x_strip_n.center().y)
    via1(x_riser, lane_high)

    # risers: A right of the ab jumper, ISO at its contact, X on the NMOS drain
    a_riser = jumper + tracks["Metal2"]["pitch"]
    via1(a_riser, lane_low)
    via1(iso_x, lane_low)
    return {"A": (a_riser, lane_low), "ISO": (iso_x, lane_low), "X": (x_riser, lane_high),
            "X_drain": (x_riser, x_strip_n.center().y), "bars": (a_bar, iso_bar, x_bar)}


lower, upper = half(False), half(True)

# risers across the VDD rail
for net in ("A", "ISO"):
    metal2(lower[net][0], lower[net][1], upper[net][1])
metal2(lower["X"][0], lower["X_drain"][1], upper["X_drain"][1])

# pins on the lower row's bars
for net, bar in zip(("A", "ISO", "X"), lower["bars"]):
    cell.pin(net, "Metal1", *bar)

# frame: the 1.2 V NWell over the whole width and past both sides, as in the kit's cells
frame(cell)
cell.close_gaps("pSD", rules["pSD_b"])

if globals().get("report"):
    print("width", cell.width)

cell.write(globals().get("output", f"build/gds/{CELL}.gds"))
