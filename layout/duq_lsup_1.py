# duq_lsup_1: 1.2 V to 3.3 V level shifter, pulsed DCVS with split output
#
# The two thin inverters stand in one column in the 1.2 V NWell at the left, one on each side
# of the VDD rail. The thick PMOS fill the VDDH island in the upper half and the thick NMOS the
# lower half, with the n1 side left of the n2 side, so that abb to M5 is the short one of the
# two pull-down drives. The cross-coupled core is in the middle: M8 and M7 over M5, the inverters
# that n1 and n2 drive with the keepers above them, then M9 and M10 over M6. Each inverter has
# its NMOS and PMOS in one column on one poly stripe. n1 and n2 each have a short Metal3 trunk
# below the VDD rail and one above the island's PMOS, joined by a Metal2 riser.

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import klayout.db as db  # noqa: E402

from duqshift.draw import Cell, snap  # noqa: E402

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

# nets of each thick device's strips, left to right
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

GAP = 0.21

cell = Cell(CELL, 0)
template, rules = cell.template, cell.rules
ties = template["ties"]
rail_half = template["rails"]["width"] / 2
row = template["site"]["kit_row"]
height = template["site"]["height"]
site = template["site"]["width"]
tracks = template["tracks"]
pad_half = rules["Cnt_a"] / 2 + rules["Cnt_d"]

# vertical plan
rail_low, rail_high = row - rail_half, row + rail_half
pad_row = rail_low - rules["M1_b"] - pad_half
nmos_bottom = ties["activ_half"] + rules["TGO_b"] + rules["TGO_c"] + rules["Gat_c"]
nmos_top = pad_row - pad_half - rules["Gat_b"] - rules["Gat_c"]
pmos_bottom = rail_high + rules["M1_b"]
pmos_top = 2 * row - ties["activ_half"] - rules["TGO_b"] - rules["NW_c1"]
pad_low = nmos_bottom - rules["Cnt_e"] - rules["Cnt_a"] / 2
strap = pmos_top + rules["M1_b"] + pad_half
keeper_pad = pmos_top - pad_half
top_pad = pmos_bottom + DEVICES["M9"][1] / DEVICES["M9"][3] + rules["Cnt_e"] \
    + rules["Cnt_a"] / 2
thin_nmos = ties["psd_half"] + rules["pSD_j"]
thin_pmos_top = ties["pmos_psd"][1] - rules["pSD_i"]
thin_pad = 0.5 * (thin_nmos + DEVICES["M1"][1] + thin_pmos_top - DEVICES["M2"][1])


def center(box):
    return 0.5 * (box.left + box.right)


def mid(box):
    return center(box), box.center().y


def track_y(track):
    metal3 = tracks["Metal3"]
    return metal3["offset"] + track * metal3["pitch"]


# Metal3 tracks
T = {"ab": track_y(1), "X": track_y(3), "abb": track_y(5), "low": track_y(7),
     "inner": track_y(11), "n1_up": track_y(13), "n2_up": track_y(16)}

placed = {}


def place(name, x, y, top=None):
    """Place a device with its Activ at x, bottom at y (or top at top)."""
    kind, w, l, ng = DEVICES[name]
    if top is not None:
        y = top - w / ng
    placed[name] = cell.device(name, kind, w, l, ng, x, y)
    return placed[name]


def strips_on(name, net):
    return [box for box, on in zip(placed[name].strips, STRIPS[name]) if on == net]


def strip(name, net, which=0):
    return strips_on(name, net)[which]


# thin inverters in one column: M3 and M4 (ab -> abb) below the VDD rail, M1 and M2 (A -> ab)
# mirrored above it; the A pin left of the upper gate spans two Metal2 tracks
gate_offset = rules["Cnt_c"] + rules["Cnt_a"] + rules["Cnt_f"]
x = snap(2 * tracks["Metal2"]["pitch"] + 2 * pad_half + rules["M1_b"] - gate_offset)
thin_low = place("M3", x, thin_nmos), place("M4", x, 0, top=thin_pmos_top)
thin_high = place("M1", x, 0, top=height - thin_nmos), place("M2", x, height - thin_pmos_top)
upper_pad = height - thin_pad
for n, p in (thin_low, thin_high):
    gate = n.gates[0]
    cell.rect("GatPoly", gate.left, min(n.box.top, p.box.top), gate.right,
              max(n.box.bottom, p.box.bottom))

# The lower inverter has its drain on the left and its gate contact on the right, under the
# upper drain, so that ab drops straight onto it.
cell.strap(thin_low[0], [1], 0.0)
cell.strap(thin_low[1], [1], row)
cell.strap(thin_high[1], [0], row)
cell.strap(thin_high[0], [0], height)
for (n, p), side in ((thin_low, 0), (thin_high, 1)):
    cell.rect("Metal1", n.strips[side].left, min(n.box.top, p.box.top), n.strips[side].right,
              max(n.box.bottom, p.box.bottom))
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

# both rows, left to right
pmos_x, nmos_x = island_left + rules["NW_c1"], lv_well_right + rules["NW_d1"]
columns = {}
for entry in ROWS:
    if entry[0] == "column":
        pmos, nmos = entry[1:]
        x = max(pmos_x, nmos_x)
        p = place(pmos, x, pmos_bottom)
        n = place(nmos, x, 0, top=nmos_top)
        columns[pmos] = nmos
        pmos_x, nmos_x = p.box.right + GAP, n.box.right + GAP
    elif entry[0] == "pmos":
        pmos_x = place(entry[1], pmos_x, pmos_bottom).box.right + GAP
    else:
        nmos_x = place(entry[1], nmos_x, 0, top=nmos_top).box.right + GAP

# M21 under the A column's NMOS, on the same poly stripe, since its gate is n1 too
place("M21", placed["M13"].box.left, nmos_bottom)

# keepers over the two middle columns, their VDDH strips on the VDDH straps of M7 and M9
keeper = cell.measure("pmosHV", *DEVICES["M11"][1:])
keeper_bottom = keeper_pad - rules["Cnt_a"] / 2 - rules["Cnt_e"] - DEVICES["M11"][1]
place("M12", placed["M7"].strips[-1].left - rules["Cnt_c"], keeper_bottom)
place("M11", placed["M9"].strips[0].right + rules["Cnt_c"] - keeper.width(), keeper_bottom)

island = [placed[name] for name in STRIPS]
pmos_right = max(d.box.right for d in island if d.kind.startswith("pmos"))
nmos_right = max(d.box.right for d in island if d.kind.startswith("nmos"))
island_right = pmos_right + rules["NW_c1"]
width = max(island_right + template["island"]["clearance"],
            nmos_right + rules["NW_d1"] + template["nwell_lv"]["reach"])
cell.width = snap(math.ceil(width / site - 1e-6) * site)

# sources to the rails and the VDDH strap
for name in STRIPS:
    for index, net in enumerate(STRIPS[name]):
        if net == "VSS":
            cell.strap(placed[name], [index], 0.0)
        elif net == "VDDH" and name not in ("M18", "M14"):
            cell.strap(placed[name], [index], strap)

# the middle columns take VDDH from the straps of M7 and M9 through Metal1 bridges
for name, other, which in (("M14", "M7", -1), ("M18", "M9", 0)):
    ends = (strip(name, "VDDH"), strip(other, "VDDH", which))
    cell.rect("Metal1", min(box.left for box in ends), pmos_bottom,
              max(box.right for box in ends), placed[name].box.top)

# wiring helpers
wire2 = tracks["Metal2"]["width"]
least = rules["Mn_d"] / wire2 - wire2


def via1(x, y, grow=False, horizontal=False):
    cell.cut("Metal1", x, y, True, not horizontal, grow=grow)


def via2(x, y):
    cell.cut("Metal2", x, y, True, False)


def metal2(x, y1, y2, up=True):
    """A vertical Metal2 wire, lengthened at its upper (or lower) end to the least area."""
    low, high = min(y1, y2), max(y1, y2)
    if up:
        high = max(high, low + least)
    else:
        low = min(low, high - least)
    cell.wire("Metal2", x, low, x, high)


def land(x, y, track, grow=False, up=None):
    """A terminal at (x, y) taken on Metal2 to a Metal3 track.

    A stub shorter than the least area is lengthened past the track, or with up at its upper
    end.
    """
    via1(x, y, grow=grow)
    metal2(x, y, track, track > y if up is None else up)
    via2(x, track)
    return x


def trunk(track, xs):
    cell.wire("Metal3", min(xs), track, max(xs), track)


def gate_pad(name, y, x=None):
    pad = cell.gate_bar(placed[name], y, x)
    return center(pad), pad.center().y


# gates below the VDD rail: the columns, whose NMOS gates run up to the contact, and the lone
# PMOS; a contact with a Metal2 stub sits at the gate's edge away from its drain's output
pads = {}
edge = {"M20": 1, "M16": -1, "M22": -1}
for name in list(columns) + ["M22", "M10", "M8"]:
    gate = placed[name].gates[0]
    x = center(gate) + edge.get(name, 0) * (0.5 * gate.width() - pad_half)
    pads[name] = gate_pad(name, pad_row, x)
for pmos, nmos in columns.items():
    for gate in placed[nmos].gates:
        cell.rect("GatPoly", gate.left, gate.top, gate.right, pad_row)
gate = placed["M21"].gates[0]
cell.rect("GatPoly", gate.left, gate.top, gate.right, placed["M13"].gates[0].bottom)

# pull-down gates at the bottom
pads["M6"] = gate_pad("M6", pad_low, center(placed["M6"].gates[0]))
pads["M5"] = gate_pad("M5", pad_low, center(placed["M5"].gates[0]))

# M7's fingers are joined below the rail and contacted on the end cap next to the keeper.
# A bar across the top, or a finger drawn up to its contact, would come too close to the
# keeper's Activ.
gates = placed["M7"].gates
for gate in gates:
    cell.rect("GatPoly", gate.left, pad_row - pad_half, gate.right, gate.bottom)
cell.rect("GatPoly", gates[0].left, pad_row - pad_half, gates[-1].right, pad_row + pad_half)
cell.poly_contact(center(gates[-1]), top_pad)
pads["M7"] = (center(gates[-1]), top_pad)

# M9's fingers are contacted on both end caps and joined on Metal2, which puts less on n1
# than a poly bar below the rail
xs = [center(gate) for gate in placed["M9"].gates]
for x in xs:
    cell.poly_contact(x, top_pad)
    via1(x, top_pad, horizontal=True)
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
    pads[keeper] = gate_pad(keeper, keeper_pad, x)
    via1(x, py)
    via1(x, keeper_pad)
    cell.wire("Metal2", x, min(py, T["low"]), x, max(keeper_pad, T[net + "_up"]))
    via2(x, T["low"])
    via2(x, T[net + "_up"])

# inverter outputs: one straight Metal2 wire from the NMOS drain to the PMOS drain, at the
# PMOS drain's x, which lies 0.1 um inside the NMOS drain where the gate lengths differ
outputs = {"M20": "n2d", "M18": "n2i", "M14": "n1i", "M16": "n1d"}
for pmos, net in outputs.items():
    low, high = strip(columns[pmos], net), strip(pmos, net)
    via1(center(high), low.center().y, grow=True)
    via1(center(high), high.center().y, grow=True)
    cell.wire("Metal2", center(high), low.center().y, center(high), high.center().y)

# n1d and n2d on Metal1 from the NMOS drain up to the cut-off PMOS gate below the rail, with
# the bar M1.e clear of the VDD rail over its run
bar_top = rail_low - rules["M1_e"]
for pmos, net, target in (("M16", "n1d", "M8"), ("M20", "n2d", "M10")):
    drain = strip(columns[pmos], net)
    px, py = pads[target]
    cell.rect("Metal1", drain.left, drain.top, drain.right, bar_top)
    cell.rect("Metal1", min(drain.left, px - pad_half), bar_top - 2 * pad_half,
              max(drain.right, px + pad_half), bar_top)

# The cut-off PMOS take the via of their drain low and the stack's jumper high, clear of the
# vias of n1's upper trunk; the pull-down drains take theirs at the top of the strip.
low_via = pmos_bottom + 0.5 * DEVICES["M20"][1]
jumper = T["n1_up"] - rules["Vn_a"] - rules["Vn_c1"] - rules["Mn_b"] - rules["Vn_c"]
pull_via = rules["V1_a"] / 2 + rules["V1_c1"]

# n1 and n2 below: the riser, the pull-down drains and the cut-off PMOS drain
for net, pull, cut_off in (("n1", "M5", "M8"), ("n2", "M6", "M10")):
    xs = [risers[net]]
    xs += [land(center(box), box.top - pull_via, T["low"]) for box in strips_on(pull, net)]
    xs.append(land(center(strip(cut_off, net)), low_via, T["low"], grow=True))
    trunk(T["low"], xs)

# n1 above: M9's gate, M11's drain and the riser
trunk(T["n1_up"], [land(*pads["M9"], T["n1_up"], up=True),
                   land(*mid(strip("M11", "n1")), T["n1_up"], grow=True), risers["n1"]])

# n2 above: the riser, M12's drain and M7's gate
trunk(T["n2_up"], [risers["n2"], land(*mid(strip("M12", "n2")), T["n2_up"], grow=True),
                   land(*pads["M7"], T["n2_up"])])

# p1 and p2: a Metal2 jumper from the cut-off PMOS to the middle strip of the strong one
for name, net, other in (("M8", "p1", "M7"), ("M10", "p2", "M9")):
    ends = (strip(name, net), strip(other, net))
    for box in ends:
        via1(center(box), jumper, horizontal=True)
    cell.wire("Metal2", center(ends[0]), jumper, center(ends[1]), jumper)

# n1i from the A column to B's gate and n2i from the C column to the gates of D and M22, both
# above the rail
for pmos, targets in (("M14", ("M16",)), ("M18", ("M20", "M22"))):
    x = center(strip(pmos, outputs[pmos]))
    cell.wire("Metal2", x, pmos_bottom, x, T["inner"])
    via2(x, T["inner"])
    trunk(T["inner"], [x] + [land(*pads[name], T["inner"]) for name in targets])

# ab from the upper thin drain down over the lower gate contact to its trunk, abb from the
# lower thin drain, both to the pull-down gates
via1(ab_x, upper_pad)
via1(ab_x, thin_pad)
cell.wire("Metal2", ab_x, upper_pad, ab_x, T["ab"])
via2(ab_x, T["ab"])
trunk(T["ab"], [ab_x, land(*pads["M6"], T["ab"])])
trunk(T["abb"], [land(abb_x, thin_pad, T["abb"]), land(*pads["M5"], T["abb"])])

# X: both drains down to its trunk, and the pin on Metal1 below M22
m21_drain = strip("M21", "X")
land(*mid(m21_drain), T["X"], grow=True)
m22_drain = strip("M22", "X")
xx = center(m22_drain)
via1(*mid(m22_drain), grow=True)
cell.wire("Metal2", xx, T["X"], xx, m22_drain.center().y)
via2(xx, T["X"])
via1(xx, T["X"], horizontal=True)
trunk(T["X"], [xx, center(m21_drain)])
cell.pin("X", "Metal1", xx - pad_half, T["X"] - pad_half,
         xx + 3 * tracks["Metal2"]["pitch"], T["X"] + pad_half)

# VDDH tie above the D column's PMOS, clear of the pSD around it, under the ThickGateOx that
# its neighbours share; its Metal1 runs onto D's VDDH strap
dbu = cell.layout.dbu
psd = cell.region("pSD").merged().sized(int(round(rules["pSD_d"] / dbu)))
column = placed["M20"].box
room = db.DBox(column.left, column.top, column.right,
               min(placed["M22"].box.top, placed["M10"].box.top))
free = (db.Region(room.to_itype(dbu)) - psd).bbox().to_dtype(dbu)
tie = cell.rect("Activ", free.left, free.bottom, free.right,
                free.bottom + 2 * ties["activ_half"])
contact = rules["Cnt_a"]
pitch = ties["contact_pitch"]
count = int((tie.width() - 2 * rules["Cnt_c"] - contact) / pitch + 1e-6) + 1
first = center(tie) - 0.5 * (count - 1) * pitch
for i in range(count):
    cx = first + i * pitch
    cell.rect("Cont", cx - contact / 2, tie.center().y - contact / 2, cx + contact / 2,
              tie.center().y + contact / 2)
vddh = strip("M20", "VDDH")
cell.rect("Metal1", min(first - contact / 2 - rules["Cnt_c"], vddh.left), tie.bottom,
          max(first + (count - 1) * pitch + contact / 2 + rules["Cnt_c"], vddh.right), tie.top)

# the strap and the via stack to the pin
pin = template["vddh_pin"]
cell.rect("Metal1", pin["center"] - pin["width"] / 2, strap - pad_half,
          island_right - rules["NW_e"], strap + pad_half)
for metal in ("Metal1", "Metal2", "Metal3"):
    cell.via(metal, pin["center"], strap, count_x=pin["vias"]["1"])
cell.pin("VDDH", "Metal4", pin["center"] - pin["width"] / 2, pin["inset"],
         pin["center"] + pin["width"] / 2, cell.height - pin["inset"])

# island NWell
cell.rect("NWell", island_left, pmos_bottom - rules["NW_c1"], island_right,
          pmos_top + rules["NW_c1"])

# frame, then pSD and ThickGateOx closed where the PCells leave gaps under their rules
cell.frame(nwell_lv_right=lv_well_right, psd_right=thin_right + rules["pSD_c"])
cell.close_gaps("pSD", rules["pSD_b"])
cell.merge_thick_oxide()

if globals().get("report"):
    for name, device in sorted(placed.items(), key=lambda item: item[1].box.left):
        print(name, device.kind, device.box)
    print("width", cell.width)

cell.write(globals().get("output", f"build/gds/{CELL}.gds"))
