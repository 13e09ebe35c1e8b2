# duq_lsup_1: 1.2 V to 3.3 V level shifter, pulsed DCVS with split output
#
# The two thin inverters stand in one column in the 1.2 V NWell at the left, one on each side
# of the VDD rail. The thick PMOS fill the VDDH island in the upper half and the thick NMOS the
# lower half, with the n1 side left of the n2 side, so that abb to M5 is the short one of the
# two pull-down drives. The cross-coupled core is in the middle: M8 and M7 over M5, the inverters
# that n1 and n2 drive with the keepers above them, then M9 and M10 over M6. Each inverter has
# its NMOS and PMOS in one column on one poly stripe. n1 and n2 each have a short Metal3 trunk
# below the VDD rail and one above the island's PMOS, joined by a Metal2 riser.

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import klayout.db as db  # noqa: E402

from duqshift import frame  # noqa: E402
from duqshift.draw import Cell, center, mid, snap  # noqa: E402
from duqshift.place import Placer, Plan, Rows, rightmost, sites, track  # noqa: E402
from duqshift.route import Router  # noqa: E402

CELL = "duq_lsup_1"

# devices as in xschem/duq_lsup_1.sch: PCell, total width, length, fingers
DEVICES = {
    "M1": ("nmos", 0.7, 0.13, 1), "M2": ("pmos", 1.1, 0.13, 1),
    "M3": ("nmos", 0.7, 0.13, 1), "M4": ("pmos", 1.1, 0.13, 1),
    "M5": ("nmosHV", 4.2, 0.6, 3), "M6": ("nmosHV", 4.2, 0.6, 3),
    "M7": ("pmosHV", 2.8, 0.5, 2), "M8": ("pmosHV", 2.1, 0.5, 1),
    "M9": ("pmosHV", 2.8, 0.5, 2), "M10": ("pmosHV", 2.1, 0.5, 1),
    "M11": ("pmosHV", 0.3, 1.0, 1), "M12": ("pmosHV", 0.3, 1.0, 1),
    "M13": ("nmosHV", 0.3, 0.6, 1), "M14": ("pmosHV", 0.5, 0.5, 1),
    "M15": ("nmosHV", 0.3, 0.6, 1), "M16": ("pmosHV", 0.5, 0.5, 1),
    "M17": ("nmosHV", 0.8, 0.6, 1), "M18": ("pmosHV", 0.5, 0.5, 1),
    "M19": ("nmosHV", 0.3, 0.6, 1), "M20": ("pmosHV", 0.5, 0.5, 1),
    "M21": ("nmosHV", 0.7, 0.6, 1), "M22": ("pmosHV", 2.0, 0.5, 1),
}

# nets of each island device's strips, left to right
STRIPS = {
    "M16": ("VDDH", "n1d"), "M15": ("VSS", "n1d"),
    "M8": ("p1", "n1"), "M7": ("VDDH", "p1", "VDDH"), "M5": ("n1", "VSS", "n1", "VSS"),
    "M14": ("VDDH", "n1i"), "M13": ("VSS", "n1i"), "M21": ("VSS", "X"),
    "M18": ("n2i", "VDDH"), "M17": ("n2i", "VSS"),
    "M12": ("VDDH", "n2"), "M11": ("n1", "VDDH"),
    "M9": ("VDDH", "p2", "VDDH"), "M10": ("n2", "p2"), "M6": ("VSS", "n2", "VSS", "n2"),
    "M20": ("n2d", "VDDH"), "M19": ("n2d", "VSS"),
    "M22": ("VDDH", "X"),
}

# placement, left to right: a column is an inverter (PMOS over NMOS on one poly stripe), and a
# lone PMOS or NMOS advances only its own row
ROWS = [("column", "M16", "M15"),
        ("pmos", "M8"), ("nmos", "M5"), ("pmos", "M7"),
        ("column", "M14", "M13"), ("column", "M18", "M17"),
        ("pmos", "M9"), ("nmos", "M6"), ("pmos", "M10"),
        ("column", "M20", "M19"), ("pmos", "M22")]

# gate contacts under the VDD rail: on the gate's middle (0), or flush with its left (-1) or
# right (1) side, away from the drain's output
PAD_EDGE = {"M16": -1, "M14": 0, "M18": 0, "M20": 1, "M22": -1, "M10": 0, "M8": 0}

# inverter outputs of the island's columns
OUTPUTS = {"M20": "n2d", "M18": "n2i", "M14": "n1i", "M16": "n1d"}

# Metal3 tracks
TRACKS = {"ab": 1, "X": 3, "abb": 5, "low": 7, "inner": 11, "n1_up": 13, "n2_up": 16}

cell = Cell(CELL, 0)
template, rules = cell.template, cell.rules
tracks = template["tracks"]
plan = Plan(template)
pad_half = plan.pad_half
placer = Placer(cell, DEVICES, STRIPS)
route = Router(cell, placer)
place, strip, strips_on = placer.place, placer.strip, placer.strips_on
T = {net: track(template, "Metal3", index) for net, index in TRACKS.items()}
keeper_pad = plan.pmos_top - pad_half
top_pad = plan.pmos_bottom + DEVICES["M9"][1] / DEVICES["M9"][3] + rules["Cnt_e"] \
    + rules["Cnt_a"] / 2

# thin inverters in one column: M3 and M4 (ab -> abb) below the VDD rail, M1 and M2 (A -> ab)
# mirrored above it; the A pin left of the upper gate spans two Metal2 tracks
gate_offset = rules["Cnt_c"] + rules["Cnt_a"] + rules["Cnt_f"]
x = snap(2 * tracks["Metal2"]["pitch"] + 2 * pad_half + rules["M1_b"] - gate_offset)
Rows(placer, *plan.thin_rows(x)).column("M4", "M3")
Rows(placer, *plan.thin_rows(x, upper=True)).column("M2", "M1")
thin_low, thin_high = (placer["M3"], placer["M4"]), (placer["M1"], placer["M2"])
thin_pad = plan.thin_pad(DEVICES["M1"][1], DEVICES["M2"][1])
upper_pad = plan.mirror(thin_pad)
for n, p in (thin_low, thin_high):
    route.column_gates(n, p)

# The lower inverter has its drain on the left and its gate contact on the right, under the
# upper drain, so that ab drops straight onto it.
cell.strap(thin_low[0], [1], 0.0)
cell.strap(thin_low[1], [1], plan.row)
cell.strap(thin_high[1], [0], plan.row)
cell.strap(thin_high[0], [0], plan.height)
for (n, p), side in ((thin_low, 0), (thin_high, 1)):
    route.column_strips(n, p, side)
ab_x = center(thin_high[0].strips[1])
abb_x = center(thin_low[0].strips[0])
gate = thin_low[0].gates[0]
cell.rect("GatPoly", gate.left, thin_pad - pad_half, ab_x + pad_half, thin_pad + pad_half)
cell.poly_contact(ab_x, thin_pad)
gate = thin_high[0].gates[0]
a_pad = gate.left - pad_half
cell.rect("GatPoly", a_pad - pad_half, upper_pad - pad_half, gate.right, upper_pad + pad_half)
cell.poly_contact(a_pad, upper_pad)
cell.pin("A", "Metal1", 0.2, upper_pad - pad_half, a_pad + pad_half, upper_pad + pad_half)
thin_right = max(thin_low[1].box.right, thin_high[1].box.right)
lv_well_right = thin_right + rules["NW_c"]

# island; its VDDH tie lies above the D column's short PMOS
island_left = lv_well_right + rules["NW_b1"]
island = frame.Island(cell, island_left, plan.pmos_bottom, plan.pmos_top)

# both rows, left to right
rows = Rows(placer, *plan.island_rows(island.pmos_x, lv_well_right + rules["NW_d1"]))
columns = rows.fill(ROWS)

# M21 under the A column's NMOS, on the same poly stripe, since its gate is n1 too
place("M21", placer["M13"].box.left, plan.nmos_bottom)

# keepers over the two middle columns, their VDDH strips on the VDDH straps of M7 and M9
keeper = placer.measure("M11")
keeper_bottom = keeper_pad - rules["Cnt_a"] / 2 - rules["Cnt_e"] - DEVICES["M11"][1]
place("M12", placer["M7"].strips[-1].left - rules["Cnt_c"], keeper_bottom)
place("M11", placer["M9"].strips[0].right + rules["Cnt_c"] - keeper.width(), keeper_bottom)

# width: the island and the thick NMOS clear of a neighbour's 1.2 V NWell
devices = [placer[name] for name in STRIPS]
island.enclose(devices)
cell.width = sites(template, frame.least_width(template, island.right,
                                               rightmost(devices, "nmos")))

# sources to the rails and the VDDH strap; the middle columns take VDDH from the straps of M7
# and M9 through Metal1 bridges
route.straps({"VSS": 0.0, "VDDH": plan.strap}, skip={("M14", "VDDH"), ("M18", "VDDH")})
for name, other, which in (("M14", "M7", -1), ("M18", "M9", 0)):
    ends = (strip(name, "VDDH"), strip(other, "VDDH", which))
    cell.rect("Metal1", min(box.left for box in ends), plan.pmos_bottom,
              max(box.right for box in ends), placer[name].box.top)

# gates below the VDD rail: the columns, whose NMOS gates run up to the contact, and the lone
# PMOS, each with a Metal2 stub on its contact
pads = {}
for name, edge in PAD_EDGE.items():
    pads[name] = route.gate_pad(name, plan.pad_row, edge=edge)
for nmos in columns.values():
    for gate in placer[nmos].gates:
        cell.rect("GatPoly", gate.left, gate.top, gate.right, plan.pad_row)
gate = placer["M21"].gates[0]
cell.rect("GatPoly", gate.left, gate.top, gate.right, placer["M13"].gates[0].bottom)

# pull-down gates at the bottom
pads["M6"] = route.gate_pad("M6", plan.pad_low)
pads["M5"] = route.gate_pad("M5", plan.pad_low)

# M7's fingers are joined below the rail and contacted on the end cap next to the keeper.
# A bar across the top, or a finger drawn up to its contact, would come too close to the
# keeper's Activ.
gates = placer["M7"].gates
for gate in gates:
    cell.rect("GatPoly", gate.left, plan.pad_row - pad_half, gate.right, gate.bottom)
cell.rect("GatPoly", gates[0].left, plan.pad_row - pad_half, gates[-1].right,
          plan.pad_row + pad_half)
cell.poly_contact(center(gates[-1]), top_pad)
pads["M7"] = (center(gates[-1]), top_pad)

# M9's fingers are contacted on both end caps and joined on Metal2, which puts less on n1
# than a poly bar below the rail
xs = [center(gate) for gate in placer["M9"].gates]
for x in xs:
    cell.poly_contact(x, top_pad)
    route.via1(x, top_pad, horizontal=True)
cell.wire("Metal2", xs[0], top_pad, xs[-1], top_pad)
pads["M9"] = (xs[0], top_pad)

# The Metal2 risers of n1 and n2 climb over the VDDH strips of the A and C columns, away from
# the columns' outputs, from a Metal1 arm on the column's gate contact to the keeper's gate
# contact, which keeps M1.b from the keeper's VDDH strap.
keeper_side = rules["M1_b"] + pad_half
risers = {"n1": max(center(strip("M14", "VDDH")), strip("M12", "VDDH").right + keeper_side),
          "n2": min(center(strip("M18", "VDDH")), strip("M11", "VDDH").left - keeper_side)}
for net, column, keeper in (("n1", "M14", "M12"), ("n2", "M18", "M11")):
    x = risers[net]
    px, py = pads[column]
    cell.rect("Metal1", min(px, x) - pad_half, py - pad_half, max(px, x) + pad_half,
              py + pad_half)
    pads[keeper] = route.gate_pad(keeper, keeper_pad, x)
    route.riser(x, (py, keeper_pad), (T["low"], T[net + "_up"]))

# inverter outputs: one straight Metal2 wire from the NMOS drain to the PMOS drain, at the
# PMOS drain's x, which lies 0.1 um inside the NMOS drain where the gate lengths differ
for pmos, net in OUTPUTS.items():
    route.join_drains(strip(columns[pmos], net), strip(pmos, net))

# n1d and n2d on Metal1 from the NMOS drain up to the cut-off PMOS gate below the rail, with
# the bar M1.e clear of the VDD rail over its run
bar_top = plan.rail_low - rules["M1_e"]
for pmos, net, target in (("M16", "n1d", "M8"), ("M20", "n2d", "M10")):
    drain = strip(columns[pmos], net)
    px, py = pads[target]
    cell.rect("Metal1", drain.left, drain.top, drain.right, bar_top)
    cell.rect("Metal1", min(drain.left, px - pad_half), bar_top - 2 * pad_half,
              max(drain.right, px + pad_half), bar_top)

# The cut-off PMOS take the via of their drain low and the stack's jumper high, clear of the
# vias of n1's upper trunk; the pull-down drains take theirs at the top of the strip.
low_via = plan.pmos_bottom + 0.5 * DEVICES["M20"][1]
jumper = T["n1_up"] - rules["Vn_a"] - rules["Vn_c1"] - rules["Mn_b"] - rules["Vn_c"]
pull_via = rules["V1_a"] / 2 + rules["V1_c1"]

# n1 and n2 below: the riser, the pull-down drains and the cut-off PMOS drain
for net, pull, cut_off in (("n1", "M5", "M8"), ("n2", "M6", "M10")):
    xs = [risers[net]]
    xs += [route.land(center(box), box.top - pull_via, T["low"]) for box in strips_on(pull, net)]
    xs.append(route.land(center(strip(cut_off, net)), low_via, T["low"], grow=True))
    route.trunk(T["low"], xs)

# n1 above: M9's gate, M11's drain and the riser
route.trunk(T["n1_up"], [route.land(*pads["M9"], T["n1_up"], up=True),
                         route.land(*mid(strip("M11", "n1")), T["n1_up"], grow=True),
                         risers["n1"]])

# n2 above: the riser, M12's drain and M7's gate
route.trunk(T["n2_up"], [risers["n2"],
                         route.land(*mid(strip("M12", "n2")), T["n2_up"], grow=True),
                         route.land(*pads["M7"], T["n2_up"])])

# p1 and p2: a Metal2 jumper from the cut-off PMOS to the middle strip of the strong one
for name, net, other in (("M8", "p1", "M7"), ("M10", "p2", "M9")):
    route.jumper((strip(name, net), strip(other, net)), jumper)

# n1i from the A column to B's gate and n2i from the C column to the gates of D and M22, both
# above the rail
for pmos, targets in (("M14", ("M16",)), ("M18", ("M20", "M22"))):
    x = center(strip(pmos, OUTPUTS[pmos]))
    cell.wire("Metal2", x, plan.pmos_bottom, x, T["inner"])
    route.via2(x, T["inner"])
    route.trunk(T["inner"], [x] + [route.land(*pads[name], T["inner"]) for name in targets])

# ab from the upper thin drain down over the lower gate contact to its trunk, abb from the
# lower thin drain, both to the pull-down gates
route.riser(ab_x, (upper_pad, thin_pad), (T["ab"],))
route.trunk(T["ab"], [ab_x, route.land(*pads["M6"], T["ab"])])
route.trunk(T["abb"], [route.land(abb_x, thin_pad, T["abb"]), route.land(*pads["M5"], T["abb"])])

# X: both drains down to its trunk, and the pin on Metal1 below M22
m21_drain = strip("M21", "X")
route.land(*mid(m21_drain), T["X"], grow=True)
m22_drain = strip("M22", "X")
xx = center(m22_drain)
route.via1(*mid(m22_drain), grow=True)
cell.wire("Metal2", xx, T["X"], xx, m22_drain.center().y)
route.via2(xx, T["X"])
route.via1(xx, T["X"], horizontal=True)
route.trunk(T["X"], [xx, center(m21_drain)])
cell.pin("X", "Metal1", xx - pad_half, T["X"] - pad_half,
         xx + 3 * tracks["Metal2"]["pitch"], T["X"] + pad_half)

# VDDH tie above the D column's PMOS, clear of the pSD around it, under the ThickGateOx that
# its neighbours share; its Metal1 runs onto D's VDDH strap
column = placer["M20"].box
room = db.DBox(column.left, column.top, column.right,
               min(placer["M22"].box.top, placer["M10"].box.top))
frame.ntap(cell, room, strip("M20", "VDDH"))

# the strap and the via stack to the pin
route.vddh_pin(plan.strap, island.right - rules["NW_e"], drive=1)

# wells and ties, then pSD and ThickGateOx closed where the PCells leave gaps under their rules
island.draw()
frame.frame(cell, well_right=lv_well_right, psd_right=thin_right + rules["pSD_c"])
frame.close(cell)

if globals().get("report"):
    route.report()

cell.write(globals().get("output", f"build/gds/{CELL}.gds"))
