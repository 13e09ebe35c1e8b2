# duq_lsup_1: 1.2 V to 3.3 V level shifter, pulsed DCVS with split output
#
# The thin inverters sit in the 1.2 V NWell at the left. The thick NMOS fill the lower half
# and the thick PMOS the VDDH island in the upper half. Each delay inverter has its NMOS and
# PMOS in one column, so that one poly stripe and one contact serve both gates, and the weak
# keepers lie above the short inverter PMOS. Nets between columns run on Metal2 stubs and
# Metal3 trunks, and VDDH reaches the Metal4 pin through a via stack.

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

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

# nets of each device's strips, left to right, and of its gate
STRIPS = {
    "M5": ("VSS", "n1", "VSS", "n1"), "M6": ("n2", "VSS", "n2", "VSS"),
    "M9": ("p2", "VDDH", "p2"), "M10": ("p2", "n2"),
    "M8": ("n1", "p1"), "M7": ("p1", "VDDH", "p1"),
    "M11": ("n1", "VDDH"), "M12": ("n2", "VDDH"),
    "M13": ("VSS", "n1i"), "M14": ("VDDH", "n1i"),
    "M15": ("n1d", "VSS"), "M16": ("n1d", "VDDH"),
    "M17": ("n2i", "VSS"), "M18": ("n2i", "VDDH"),
    "M19": ("VSS", "n2d"), "M20": ("VDDH", "n2d"),
    "M21": ("X", "VSS"), "M22": ("X", "VDDH"),
}
GATES = {"M5": "abb", "M6": "ab", "M7": "n2", "M8": "n1d", "M9": "n1", "M10": "n2d",
         "M11": "n2", "M12": "n1", "M13": "n1", "M14": "n1", "M15": "n1i", "M16": "n1i",
         "M17": "n2", "M18": "n2", "M19": "n2i", "M20": "n2i", "M21": "n1", "M22": "n2i"}

# inverter columns (PMOS, NMOS), left to right; a keeper lies above each pair
COLUMNS = [("M18", "M17"), ("M20", "M19"), ("M22", "M21"), ("M16", "M15"), ("M14", "M13")]
ABOVE = {"M12": ("M18", "M20"), "M11": ("M16", "M14")}

# Metal3 trunk of each net, by track counted from the cell's bottom edge. n1 has one trunk
# above and one below the VDD rail, joined on the cut-off PMOS drain that RISERS names.
TRUNKS = {"ab": 3, "abb": 2, "n1": 14, "n2": 12, "p1": 11, "p2": 11,
          "n1i": 4, "n1d": 5, "n2i": 13, "n2d": 7, "X": 6, "VDDH": 10}
LOWER = {"n1": 6}
RISERS = {"n1": "M8"}

GAP = 0.30

cell = Cell(CELL, 0)
template, rules = cell.template, cell.rules
ties = template["ties"]
rail_half = template["rails"]["width"] / 2
row = template["site"]["kit_row"]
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
thin_nmos = ties["psd_half"] + rules["pSD_j"]
thin_pmos_top = ties["pmos_psd"][1] - rules["pSD_i"]
thin_pad = 0.5 * (thin_nmos + DEVICES["M1"][1] + thin_pmos_top - DEVICES["M2"][1])


def center(box):
    return 0.5 * (box.left + box.right)


def track_y(track):
    metal3 = tracks["Metal3"]
    return metal3["offset"] + track * metal3["pitch"]


def trunk_y(net):
    return track_y(TRUNKS[net])


terminals = {}


def terminal(net, x, y, via=True, grow=True):
    terminals.setdefault(net, []).append((snap(x), snap(y), via, grow))


placed = {}


def beside(first, name, y):
    """Place a device right of another, sharing its last strip where the fingers match."""
    kind, w, l, ng = DEVICES[name]
    other = DEVICES[first.name]
    if abs(w / ng - other[1] / other[3]) < 1e-6:
        return place(name, first.strips[-1].left - rules["Cnt_c"], y)
    return place(name, first.box.right + GAP, y)


def place(name, x, y, top=None):
    """Place a device with its Activ at x, bottom at y (or top at top)."""
    kind, w, l, ng = DEVICES[name]
    if top is not None:
        y = top - w / ng
    placed[name] = cell.device(name, kind, w, l, ng, x, y)
    return placed[name]


# thin inverters, A -> ab -> abb; the A pin left of the first gate spans two Metal2 tracks
stub_space = tracks["Metal2"]["width"] + rules["Mn_b"]
gate_offset = rules["Cnt_c"] + rules["Cnt_a"] + rules["Cnt_f"]
x = snap(2 * tracks["Metal2"]["pitch"] + 2 * pad_half + rules["M1_b"] - gate_offset)
thin = []
for nmos, pmos in (("M1", "M2"), ("M3", "M4")):
    n = place(nmos, x, thin_nmos)
    p = place(pmos, x, 0, top=thin_pmos_top)
    gate = n.gates[0]
    cell.rect("GatPoly", gate.left, n.box.top, gate.right, p.box.bottom)
    cell.strap(n, [0], 0.0)
    cell.strap(p, [0], row)
    cell.rect("Metal1", n.strips[1].left, n.box.top, n.strips[1].right, p.box.bottom)
    pad_x = gate.left - pad_half
    cell.rect("GatPoly", pad_x - pad_half, thin_pad - pad_half, gate.right,
              thin_pad + pad_half)
    cell.poly_contact(pad_x, thin_pad)
    thin.append((n, p, pad_x))
    x = n.box.right + rules["Act_b"]

(n1_thin, p1_thin, a_pad), (n2_thin, p2_thin, ab_pad) = thin
cell.pin("A", "Metal1", 0.2, thin_pad - pad_half, a_pad + pad_half, thin_pad + pad_half)
ab_x = center(n1_thin.strips[1])
cell.rect("Metal1", ab_x, thin_pad - pad_half, ab_pad, thin_pad + pad_half)
terminal("ab", ab_x, thin_pad, grow=False)
terminal("abb", center(n2_thin.strips[1]), thin_pad, grow=False)
lv_well_right = p2_thin.box.right + rules["NW_c"]

# island and its VDDH ties
island_left = lv_well_right + rules["NW_b1"]
tie_left = island_left + rules["NW_e"]
tie_width = 2 * ties["activ_half"]
first_pmos = tie_left + tie_width + rules["TGO_b"] + rules["NW_c1"]

# n2 side: pull-down M6 under the strong pull-up M9 and the cut-off M10
m9 = place("M9", first_pmos, pmos_bottom)
m10 = beside(m9, "M10", pmos_bottom)
place("M6", lv_well_right + rules["NW_d1"], 0, top=nmos_top)
x = max(m10.box.right, placed["M6"].box.right) + GAP

# inverter columns, NMOS and PMOS with their gates' left edges aligned
keeper_width = {}
for keeper, (left, right) in ABOVE.items():
    kind, w, l, ng = DEVICES[keeper]
    keeper_width[left] = cell.measure(kind, w, l, ng).width()
for pmos, nmos in COLUMNS:
    p = place(pmos, x, pmos_bottom)
    n = place(nmos, x, 0, top=nmos_top)
    x = max(p.box.right, n.box.right) + GAP
    if pmos in keeper_width:
        # room for the keeper above this pair, set in from the pair's left end
        pair = 2 * (p.box.width() + GAP) - GAP
        x += max(0.0, keeper_width[pmos] + stub_space + rules["Cnt_c"] - pair)

# n1 side: cut-off M8 and strong pull-up M7, and the pull-down M5 under them
m8 = place("M8", x, pmos_bottom)
m7 = beside(m8, "M7", pmos_bottom)
place("M5", x, 0, top=nmos_top)

# keepers above the short inverter PMOS, clear of the Metal2 that climbs past them
keeper_pads = {}
for keeper, (left, right) in ABOVE.items():
    kind, w, l, ng = DEVICES[keeper]
    bottom = keeper_pad - rules["Cnt_a"] / 2 - rules["Cnt_e"] - w
    # the keeper's drain stub keeps clear of the drain stub of the PMOS below its left end
    keeper_x = placed[left].box.left + stub_space
    rising = [center(strip) for name in (left, right)
              for strip, net in zip(placed[name].strips, STRIPS[name])
              if net in TRUNKS and net != "VDDH" and trunk_y(net) > row]
    device = place(keeper, snap(keeper_x), bottom)
    gate = device.gates[0]
    options = [gate.left + pad_half + i * 0.005
               for i in range(int((gate.width() - 2 * pad_half) / 0.005) + 1)]
    busy = rising + [center(strip) for strip in device.strips]
    keeper_pads[keeper] = max(options, key=lambda px: min(abs(px - b) for b in busy))

pmos_right = max(d.box.right for d in placed.values() if d.kind == "pmosHV")
nmos_right = max(d.box.right for d in placed.values() if d.kind == "nmosHV")
island_right = pmos_right + rules["NW_c1"]
width = max(island_right + template["island"]["clearance"],
            nmos_right + rules["NW_d1"] + template["nwell_lv"]["reach"])
cell.width = snap(math.ceil(width / site - 1e-6) * site)

# sources to the rails and the VDDH strap, drains to their nets
columns = {pmos: nmos for pmos, nmos in COLUMNS}
under_keeper = {name for pair in ABOVE.values() for name in pair}
for name, device in placed.items():
    if name not in STRIPS:
        continue
    for index, net in enumerate(STRIPS[name]):
        strip = device.strips[index]
        if net == "VSS":
            cell.strap(device, [index], 0.0)
        elif net == "VDDH" and name in under_keeper:
            # under a keeper, VDDH comes from a Metal3 trunk below it
            terminal(net, center(strip), strip.center().y)
        elif net == "VDDH":
            cell.strap(device, [index], strap)
        elif name in columns.values():
            continue
        elif name in columns:
            # inverter output: one Metal2 jog from the NMOS drain to the PMOS drain
            nmos = columns[name]
            low = placed[nmos].strips[STRIPS[nmos].index(net)]
            cell.cut("Metal1", center(low), low.center().y, grow=True)
            cell.cut("Metal1", center(strip), strip.center().y, grow=True)
            half = tracks["Metal2"]["width"] / 2
            cell.rect("Metal2", min(center(low), center(strip)) - half, low.center().y,
                      max(center(low), center(strip)) + half, strip.center().y)
            end = strip if trunk_y(net) > row else low
            terminal(net, center(end), end.center().y, via=False)
        else:
            terminal(net, center(strip), strip.center().y)

# gates: lone NMOS at the bottom, columns and PMOS in the pad row, keepers above
inverters = {p: n for p, n in columns.items() if GATES[p] == GATES[n]}
for name, device in placed.items():
    if name not in GATES or name in inverters.values():
        continue
    if name in ABOVE:
        pad = cell.gate_bar(device, keeper_pad, keeper_pads[name])
    elif device.kind == "nmosHV":
        pad = cell.gate_bar(device, pad_low)
    else:
        pad = cell.gate_bar(device, pad_row, center(device.gates[0]))
        if name in inverters:
            for gate in placed[inverters[name]].gates:
                cell.rect("GatPoly", gate.left, gate.top, gate.right, pad_row)
    terminal(GATES[name], center(pad), pad.center().y, grow=False)

# VDDH tie at the island's left end, the strap and the via stack to the pin
contact = rules["Cnt_a"]
tie_x = tie_left + 0.5 * tie_width
terminal("VDDH", tie_x, pmos_bottom + pad_half, grow=False)
cell.rect("Activ", tie_left, pmos_bottom, tie_left + tie_width, pmos_top)
y = pmos_bottom + rules["Cnt_c"]
while y + contact <= pmos_top - rules["Cnt_c"] + 1e-6:
    cell.rect("Cont", tie_x - contact / 2, y, tie_x + contact / 2, y + contact)
    y += contact + rules["Cnt_b"]
cell.rect("Metal1", tie_left + rules["Cnt_c"], pmos_bottom,
          tie_left + tie_width - rules["Cnt_c"], strap)
pin = template["vddh_pin"]
stack_left = pin["center"] - pin["width"] / 2
cell.rect("Metal1", min(stack_left, tie_left), strap - pad_half, island_right - rules["NW_e"],
          strap + pad_half)
for lower in ("Metal1", "Metal2", "Metal3"):
    cell.via(lower, pin["center"], strap, count_x=pin["vias"]["1"])
cell.pin("VDDH", "Metal4", pin["center"] - pin["width"] / 2, pin["inset"],
         pin["center"] + pin["width"] / 2, cell.height - pin["inset"])

# island NWell
cell.rect("NWell", island_left, pmos_bottom - rules["NW_c1"], island_right,
          pmos_top + rules["NW_c1"])

# nets on Metal2 stubs and Metal3 trunks
least = rules["Mn_d"] / tracks["Metal2"]["width"] - tracks["Metal2"]["width"]
landed = {}


def stub(net, px, py, y):
    """Metal2 from a terminal to a trunk, lengthened past the trunk to the least area.

    Two stubs of one net that meet the trunk closer than a via pitch share one via.
    """
    if abs(py - y) >= least:
        end = y
    elif y >= py:
        end = y + least - abs(py - y)
    else:
        end = y - least + abs(py - y)
    cell.wire("Metal2", px, py, px, end)
    near = [x for x in landed.get((net, y), []) if abs(x - px) < stub_space]
    if near:
        cell.wire("Metal2", near[0], y, px, y)
        return
    landed.setdefault((net, y), []).append(px)
    cell.cut("Metal2", px, y, True, False)


riser_x = {net: center(placed[device].strips[STRIPS[device].index(net)])
           for net, device in RISERS.items()}
for net, points in terminals.items():
    if len(points) < 2:
        continue
    groups = {TRUNKS[net]: []}
    if net in LOWER:
        groups[LOWER[net]] = []
    for px, py, via, grow in points:
        if via:
            cell.cut("Metal1", px, py, grow=grow)
        track = TRUNKS[net]
        if net in LOWER and py < row and abs(px - riser_x[net]) > 1e-6:
            track = LOWER[net]
        groups[track].append(px)
        stub(net, px, py, track_y(track))
        if net in LOWER and abs(px - riser_x[net]) < 1e-6:
            groups[LOWER[net]].append(px)
            stub(net, px, py, track_y(LOWER[net]))
    for track, xs in groups.items():
        cell.wire("Metal3", min(xs), track_y(track), max(xs), track_y(track))

# X pin on Metal1 under the output NMOS, left of its source strip
out, source = placed["M21"].strips[0], placed["M21"].strips[1]
left = placed["M19"].strips[1].right + rules["M1_b"]
pin_top = out.bottom - rules["M1_b"]
cell.rect("Metal1", out.left, pin_top - pad_half, out.right, out.bottom)
cell.pin("X", "Metal1", left, pin_top - 2 * pad_half, source.left - rules["M1_b"], pin_top)

# frame, then pSD and ThickGateOx closed where the PCells leave gaps under their rules
cell.frame(nwell_lv_right=lv_well_right, psd_right=p2_thin.box.right + rules["pSD_c"])
cell.close_gaps("pSD", rules["pSD_b"])
cell.merge_thick_oxide()

if globals().get("report"):
    for name, device in sorted(placed.items(), key=lambda item: item[1].box.left):
        print(name, device.kind, device.box)
    print("width", cell.width)

cell.write(globals().get("output", f"build/gds/{CELL}.gds"))
if globals().get("report"):
    for net, points in sorted(terminals.items()):
        print(net, trunk_y(net) if net in TRUNKS else None, [(p[0], p[1]) for p in points])
