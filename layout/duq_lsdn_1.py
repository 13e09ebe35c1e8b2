# duq_lsdn_1: 3.3 V to 1.2 V level shifter, thick inverter on VDD and a thin output inverter
#
# The thin output inverter stands in one column at the left, its PMOS in the lower row's NWell.
# The thick PMOS M2 is drawn as two halves of six fingers, one in each row on either side of
# the VDD rail, with their drains aligned so that one Metal2 riser a drain joins both halves.
# The thick NMOS M1 sits right of the 1.2 V NWell, NW.d1 clear of it and of a neighbour's well.

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from duqshift.draw import Cell, center, snap  # noqa: E402
from duqshift.frame import frame  # noqa: E402
from duqshift.place import Plan, track  # noqa: E402
from duqshift.route import Router  # noqa: E402

CELL = "duq_lsdn_1"

# devices as in xschem/duq_lsdn_1.sch: PCell, total width, length, fingers; M2 is drawn as
# two parallel halves
DEVICES = {
    "M1": ("nmosHV", 0.6, 0.6, 1),
    "M2a": ("pmosHV", 6.0, 0.5, 6), "M2b": ("pmosHV", 6.0, 0.5, 6),
    "M3": ("nmos", 0.9, 0.13, 1), "M4": ("pmos", 0.8, 0.13, 1),
}

cell = Cell(CELL, 0)
template, rules = cell.template, cell.rules
ties = template["ties"]
rail_half = template["rails"]["width"] / 2
row = template["site"]["kit_row"]
site = template["site"]["width"]
pad_half = rules["Cnt_a"] / 2 + rules["Cnt_d"]
well_low, well_high = ties["nwell"][0], cell.height - ties["nwell"][0]

placed = {}


def place(name, x, y):
    kind, w, l, ng = DEVICES[name]
    placed[name] = cell.device(name, kind, w, l, ng, x, y)
    return placed[name]


def track_y(index):
    return track(template, "Metal3", index)


# vertical plan
thin_nmos = ties["psd_half"] + rules["pSD_j"]
thin_pmos_top = ties["pmos_psd"][1] - rules["pSD_i"]
thick_low = well_low + rules["NW_c1"]
thick_high = row + rail_half + rules["M1_b"]
nmos_bottom = Plan(template).nmos_bottom

# thin inverter, drains (X) on the left
x = 0.30
n = place("M3", x, thin_nmos)
p = place("M4", x, thin_pmos_top - DEVICES["M4"][1])
cell.rect("GatPoly", n.gates[0].left, n.box.top, n.gates[0].right, p.box.bottom)
cell.strap(n, [1], 0.0)
cell.strap(p, [1], row)
cell.rect("Metal1", n.strips[0].left, n.box.top, n.strips[0].right, p.box.bottom)
thin_right = p.box.right

# thin gate contact right of the source strips, between the two rows
nb_y = track_y(4)
thin_pad_x = n.strips[1].right + rules["M1_b"] + pad_half
cell.rect("GatPoly", n.gates[0].left, nb_y - pad_half, thin_pad_x, nb_y + pad_half)
cell.poly_contact(thin_pad_x, nb_y)

# X pin left of the gate contact, M1.b above the NMOS source strip
x_pin_low = n.box.top + rules["M1_b"]
cell.pin("X", "Metal1", n.strips[0].left, x_pin_low,
         thin_pad_x - pad_half - rules["M1_b"], x_pin_low + 2 * pad_half)

# thick PMOS halves, ThickGateOx (drawn by the PCell 0.62 um past Activ) TGO.b clear of the
# thin devices and the gate contact
measured = cell.measure("pmosHV", DEVICES["M2a"][1], DEVICES["M2a"][2], DEVICES["M2a"][3])
tgo_margin = rules["NW_c1"]
thick_left = snap(max(thin_right, thin_pad_x + pad_half) + rules["TGO_b"] + tgo_margin)
low_bottom = row - rail_half - rules["M1_b"] - measured.height()
if low_bottom < thick_low:
    raise RuntimeError(f"{CELL}: the lower half of M2 needs NW.c1 below it")
low = place("M2a", thick_left, low_bottom)
high = place("M2b", thick_left, thick_high)
thick_right = low.box.right
well_right = thick_right + rules["NW_c1"]

# thick NMOS right of the well, NW.d1 clear of it and of a neighbour's well at the side
m1 = place("M1", snap(well_right + rules["NW_d1"]), nmos_bottom)
width = m1.box.right + rules["NW_d1"] + template["nwell_lv"]["reach"]
cell.width = snap(math.ceil(width / site - 1e-6) * site)

# sources to the rails
for device in (low, high):
    cell.strap(device, [0, 2, 4, 6], row)
cell.strap(m1, [1], 0.0)

route = Router(cell)
via1, via2 = route.via1, route.via2


def metal2(x, y1, y2):
    route.metal2(x, y1, y2, up=None)


# gate bars: below the lower half and above the upper half, M1.b clear of the strips
bar_gap = rules["M1_b"] + pad_half
gate_x = center(low.gates[-1])
cell.gate_bar(low, low.box.bottom - bar_gap, gate_x)
cell.gate_bar(high, high.box.top + bar_gap, gate_x)
cell.gate_bar(m1, m1.box.top + bar_gap, center(m1.gates[0]))

# A pin along the lower bar between the last two gates, over two Metal2 tracks
a_y = low.box.bottom - bar_gap
cell.pin("A", "Metal1", center(low.gates[-2]) - pad_half, a_y - pad_half, gate_x + pad_half,
         a_y + pad_half)

# A: a Metal2 riser between the bars, and a Metal3 jumper to M1's gate
a_track = track_y(6)
via1(gate_x, a_y)
via1(gate_x, high.box.top + bar_gap)
cell.wire("Metal2", gate_x, a_y, gate_x, high.box.top + bar_gap)
via2(gate_x, a_track)
m1_gate = (center(m1.gates[0]), m1.box.top + bar_gap)
via1(*m1_gate)
metal2(m1_gate[0], m1_gate[1], a_track)
via2(m1_gate[0], a_track)
cell.wire("Metal3", gate_x, a_track, m1_gate[0], a_track)

# nb: a Metal2 riser on each drain column of M2, a Metal3 trunk to M1's drain and the thin gate
risers = []
for index in (1, 3, 5):
    strip_low, strip_high = low.strips[index], high.strips[index]
    xr = center(strip_low)
    via1(xr, strip_low.center().y)
    via1(xr, strip_high.center().y)
    cell.wire("Metal2", xr, nb_y, xr, strip_high.center().y)
    via2(xr, nb_y)
    risers.append(xr)
m1_drain = center(m1.strips[0])
via1(m1_drain, m1.strips[0].center().y)
metal2(m1_drain, m1.strips[0].center().y, nb_y)
via2(m1_drain, nb_y)
via1(thin_pad_x, nb_y)
metal2(thin_pad_x, nb_y, nb_y)
via2(thin_pad_x, nb_y)
cell.wire("Metal3", thin_pad_x, nb_y, m1_drain, nb_y)

# frame: the VDD tie stops TGO.b short of the thick ThickGateOx, and the well runs on over M2
tgo_left = thick_left - tgo_margin
tie_end = snap(tgo_left - rules["TGO_b"])
frame(cell, well_right=tie_end + rules["NW_e"], psd_right=thin_right + rules["pSD_c"])
cell.rect("NWell", 0, well_low, well_right, well_high)
cell.close_gaps("pSD", rules["pSD_b"])

# M1's ThickGateOx is carried TGO.f into M2's, because the merge alone leaves a neck between
# them that is narrower than TGO.f
reach = rules["TGO_c"] + rules["Gat_c"]
cell.rect("ThickGateOx", well_right - rules["TGO_f"], m1.box.bottom - reach, m1.box.left,
          max(m1.box.top + reach, low.box.bottom - rules["NW_c1"] + rules["TGO_f"]))
cell.close_gaps("ThickGateOx", rules["TGO_e"])

if globals().get("report"):
    for name, device in sorted(placed.items(), key=lambda item: item[1].box.left):
        print(name, device.kind, device.box)
    print("width", cell.width)

cell.write(globals().get("output", f"build/gds/{CELL}.gds"))
