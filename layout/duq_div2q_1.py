# duq_div2q_1: divide by two with four quadrature outputs, a ring of two differential latches
#
# Latch A fills the lower row and latch B the upper, mirrored about the VDD rail, with their
# columns at the same x. Left of them stands the clock: ck through two inverters in the lower
# row and ckb through three in the upper. A clocked inverter is one four-finger column of two
# half stacks, its output strips at both ends and clock fingers next to them. The output
# strips are joined on Metal2, so that the clock contacts can run out along the lanes on
# Metal1 to stubs beside the column. Every node has a Metal3 trunk in its own row's band, and
# the data contacts reach the other row's trunks on Metal2 stubs.

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from duqshift import frame  # noqa: E402
from duqshift.draw import Cell, center  # noqa: E402
from duqshift.place import Placer, Plan, Rows, sites, track  # noqa: E402
from duqshift.route import Router  # noqa: E402

CELL = "duq_div2q_1"

# devices as in xschem/duq_div2q_1.sch: PCell, total width, length, fingers. A clocked
# inverter's half stacks are the two fingers of one PCell, clock finger first.
DEVICES = {
    "M1": ("nmos", 0.3, 0.13, 1), "M2": ("pmos", 0.45, 0.13, 1),
    "M3": ("nmos", 0.74, 0.13, 2), "M4": ("pmos", 1.12, 0.13, 2),
    "M5": ("nmos", 0.74, 0.13, 2), "M6": ("pmos", 1.12, 0.13, 2),
    "M7": ("nmos", 0.74, 0.13, 2), "M8": ("pmos", 1.12, 0.13, 2),
    "M9": ("nmos", 0.74, 0.13, 2), "M10": ("pmos", 1.12, 0.13, 2),
}

# the latch columns of a row, left to right, mirror-symmetric about the keepers so that both
# nodes of a latch see the same wiring: output inverter, clocked inverter, keeper, keeper,
# clocked inverter, output inverter. A clocked inverter's half stacks are the two halves of
# one four-finger PCell.
LATCH = [("o1", "nmos", 1.0, 2), ("o1", "pmos", 2.0, 2),
         ("x1", "nmos", 2.0, 4), ("x1", "pmos", 4.0, 4),
         ("k1", "nmos", 0.3, 1), ("k1", "pmos", 0.45, 1),
         ("k2", "nmos", 0.3, 1), ("k2", "pmos", 0.45, 1),
         ("x2", "nmos", 2.0, 4), ("x2", "pmos", 4.0, 4),
         ("o2", "nmos", 1.0, 2), ("o2", "pmos", 2.0, 2)]

# each row's nets: clocked inverters (output, data, NMOS clock, PMOS clock), keepers and
# output inverters (input, output)
ROWS = {
    "a": dict(x1=("iqa", "iqb", "ck", "ckb"), x2=("iqa_n", "iqb_n", "ck", "ckb"),
              k1=("iqa_n", "iqa"), k2=("iqa", "iqa_n"), o1=("iqa", "Q180"), o2=("iqa_n", "Q0")),
    "b": dict(x1=("iqb", "iqa_n", "ckb", "ck"), x2=("iqb_n", "iqa", "ckb", "ck"),
              k1=("iqb_n", "iqb"), k2=("iqb", "iqb_n"), o1=("iqb", "Q270"), o2=("iqb_n", "Q90")),
}

# Metal3 track of each net in the lower band (a) and the upper band (b); a latch node has one
# trunk, in its own row's band, and each clock one in each band
TRACKS = {"ck": {"a": 2, "b": 10}, "ckb": {"a": 8, "b": 16},
          "iqa": {"a": 5, "b": 5}, "iqa_n": {"a": 6, "b": 6},
          "iqb": {"a": 13, "b": 13}, "iqb_n": {"a": 12, "b": 12}}

STRIPS = {
    "M1": ("VSS", "n0"), "M2": ("VDD", "n0"),
    "M3": ("VSS", "ck", "VSS"), "M4": ("VDD", "ck", "VDD"),
    "M5": ("VSS", "na", "VSS"), "M6": ("VDD", "na", "VDD"),
    "M7": ("VSS", "nb", "VSS"), "M8": ("VDD", "nb", "VDD"),
    "M9": ("VSS", "ckb", "VSS"), "M10": ("VDD", "ckb", "VDD"),
}
for half, nets in ROWS.items():
    for column, kind, width, fingers in LATCH:
        name = f"{column}{kind[0]}_{half}"
        DEVICES[name] = (kind, width, 0.13, fingers)
        supply = "VSS" if kind == "nmos" else "VDD"
        if column[0] == "x":
            inner = f"{column}{kind[0]}{half}"
            STRIPS[name] = (nets[column][0], inner + "l", supply, inner + "r", nets[column][0])
        elif column == "k1":
            STRIPS[name] = (supply, nets[column][1])
        elif column == "k2":
            STRIPS[name] = (nets[column][1], supply)
        else:
            STRIPS[name] = (supply, nets[column][1], supply)

cell = Cell(CELL, 0)
template, rules = cell.template, cell.rules
plan = Plan(template)
pad_half = plan.pad_half
placer = Placer(cell, DEVICES, STRIPS)
route = Router(cell, placer)
strip = placer.strip
land = rules["V1_a"] / 2 + rules["V1_c"]
wire = template["tracks"]["Metal2"]["width"]
# least distance between the centres of two Metal2 wires
pitch2 = wire + rules["Mn_b"]
# a gate contact next to a Metal1 column keeps M1.b from it
clear = 0.5 * template["tracks"]["Metal1"]["width"] + rules["M1_b"] + pad_half

outer, inner = plan.thin_lanes(0.5, 1.0)
lanes = {"a": (outer, inner), "b": (plan.mirror(outer), plan.mirror(inner))}


def trunk_y(half, net):
    return track(template, "Metal3", TRACKS[net][half])


trunks = {}


def reach(half, net, x):
    trunks.setdefault((half, net), []).append(x)


# clock: CLK pin at the lower left, ck through M1 and M3 in the lower row, ckb through M5,
# M7 and M9 in the upper
x_inverter = 1.2
lower = Rows(placer, *plan.thin_rows(x_inverter))
upper = Rows(placer, *plan.thin_rows(0.3, True))
lower.column("M2", "M1")
lower.column("M4", "M3")
upper.column("M6", "M5")
upper.column("M8", "M7")
upper.column("M10", "M9")
for nmos, pmos in (("M1", "M2"), ("M3", "M4"), ("M5", "M6"), ("M7", "M8"), ("M9", "M10")):
    route.column_gates(placer[nmos], placer[pmos])
    route.column_strips(placer[nmos], placer[pmos], 1)

# latch columns, spaced so that the clock stubs beside a clocked inverter keep a Metal2 pitch
# from their neighbours' stubs and M1.b from their lane contacts
start = max(placer["M10"].box.right, placer["M4"].box.right) + rules["Act_b"]
gaps = {"o1": 0.48, "x1": 0.46, "k1": rules["Act_b"], "k2": 0.46, "x2": 0.48}
columns = {}
x = start
for column, kind, width, fingers in LATCH:
    if kind == "pmos":
        continue
    columns[column] = x
    x += placer.measure(f"{column}n_a").width() + gaps.get(column, 0)
for half in ("a", "b"):
    pmos_row, nmos_row = plan.thin_rows(0, half == "b")
    for column, x in columns.items():
        for kind, row in (("n", nmos_row), ("p", pmos_row)):
            placer.place(f"{column}{kind}_{half}", x, bottom=row.bottom, top=row.top)
cell.width = sites(template, max(device.box.right for device in placer.placed.values())
                   + rules["Act_b"] / 2 + 0.3)
route.rails()


def poly_join(nmos, pmos, finger):
    gate_n, gate_p = placer[nmos].gates[finger], placer[pmos].gates[finger]
    low, high = sorted((gate_n, gate_p), key=lambda box: box.center().y)
    cell.rect("GatPoly", low.left, low.top, low.right, high.bottom)


def shifted_pad(name, finger, y, x):
    """Contact on a finger at height y, carried on a poly bar to x."""
    gate = placer[name].gates[finger]
    cell.rect("GatPoly", min(gate.left, x - pad_half), y - pad_half,
              max(gate.right, x + pad_half), y + pad_half)
    if y + pad_half > gate.top:
        cell.rect("GatPoly", gate.left, gate.top, gate.right, y + pad_half)
    if y - pad_half < gate.bottom:
        cell.rect("GatPoly", gate.left, y - pad_half, gate.right, gate.bottom)
    cell.poly_contact(x, y)


def stub(half, x, y, net):
    route.land(x, y, trunk_y(half, net))
    reach(half, net, x)


for half, nets in ROWS.items():
    outer_y, inner_y = lanes[half]
    upper_row = half == "b"
    for column in ("x1", "x2"):
        node, data, clock_n, clock_p = nets[column]
        nmos, pmos = f"{column}n_{half}", f"{column}p_{half}"
        n, p = placer[nmos], placer[pmos]

        # output strips at both ends joined on Metal2, landed on the output's trunk
        for index in (0, 4):
            x_out = center(n.strips[index])
            y_n, y_p = n.strips[index].center().y, p.strips[index].center().y
            route.via1(x_out, y_n, grow=True)
            route.via1(x_out, y_p, grow=True)
            cell.wire("Metal2", x_out, y_n, x_out, y_p)
            route.via2(x_out, trunk_y(half, node))
            reach(half, node, x_out)

        # the short half-stack strips widened to the least Metal1 area
        side = 0.6 * rules["M1_d"] / n.strips[1].height()
        for index in (1, 3):
            box = n.strips[index]
            cell.rect("Metal1", center(box) - side, box.bottom, center(box) + side, box.top)

        # clock contacts run out along their lanes to a stub on either side
        for finger, strip_index, way in ((0, 0, -1), (3, 4, 1)):
            x_clock = center(n.strips[strip_index]) + way * pitch2
            for device, y, net in ((nmos, outer_y, clock_n), (pmos, inner_y, clock_p)):
                gx, _ = route.finger_pad(device, finger, y)
                cell.rect("Metal1", x_clock - way * land, y - pad_half, gx, y + pad_half)
                stub(half, x_clock, y, net)

        # Data fingers joined through both lanes and to each other in the inner lane. The
        # contact stands half a Metal2 pitch to one side of the middle strip, to the other side
        # in the other row and in the mirrored column, so that the stubs of both rows pass.
        for finger in (1, 2):
            poly_join(nmos, pmos, finger)
        middle = center(n.strips[2])
        way = (-1 if column == "x1" else 1) * (-1 if upper_row else 1)
        x_data = middle + way * 0.5 * pitch2
        gates = p.gates[1], p.gates[2]
        cell.rect("GatPoly", gates[0].left, inner_y - pad_half, gates[1].right,
                  inner_y + pad_half)
        for gate in gates:
            if inner_y + pad_half > gate.top:
                cell.rect("GatPoly", gate.left, gate.top, gate.right, inner_y + pad_half)
            if inner_y - pad_half < gate.bottom:
                cell.rect("GatPoly", gate.left, inner_y - pad_half, gate.right, gate.bottom)
        cell.poly_contact(x_data, inner_y)
        stub(half, x_data, inner_y, data)

    # keepers: input contact beside the output column on the supply side, output landed in
    # the PMOS
    for column, out_index, way in (("k1", 1, -1), ("k2", 0, 1)):
        source, drain = nets[column]
        nmos, pmos = f"{column}n_{half}", f"{column}p_{half}"
        route.column_gates(placer[nmos], placer[pmos])
        route.column_strips(placer[nmos], placer[pmos], out_index)
        x_out = center(placer[nmos].strips[out_index])
        x_in = x_out + way * clear
        route.finger_pad(pmos, 0, inner_y, x_in)
        stub(half, x_in, inner_y, source)
        stub(half, x_out, placer[pmos].strips[out_index].center().y, drain)

    # output inverters: gate contact in the inner lane on the outer side, pin in the outer lane
    for column, way in (("o1", -1), ("o2", 1)):
        source, drain = nets[column]
        nmos, pmos = f"{column}n_{half}", f"{column}p_{half}"
        route.column_gates(placer[nmos], placer[pmos])
        route.column_strips(placer[nmos], placer[pmos], 1)
        x_out = center(placer[nmos].strips[1])
        x_in = x_out + way * clear
        route.gate_pad(pmos, inner_y, x_in)
        stub(half, x_in, inner_y, source)
        n = placer[nmos]
        route.pin(drain, outer_y, n.strips[0].left, n.strips[2].right)

# trunks: a latch node's one trunk takes every stub of both rows, a clock's trunk in each band
# the stubs of its own row
for net in ("iqa", "iqa_n", "iqb", "iqb_n"):
    xs = trunks.get(("a", net), []) + trunks.get(("b", net), [])
    route.trunk(trunk_y("a", net), xs)

# clock generator wiring
outer_y, inner_y = lanes["a"]
upper_outer, upper_inner = lanes["b"]

# CLK: M1's gate contact at the left of its output column, the pin along the lower outer lane,
# and a riser to M5's gate in the upper inner lane
x_m1 = center(placer["M1"].strips[1]) - clear
route.gate_pad("M2", outer_y, x_m1)
x_riser = center(placer["M5"].strips[1]) - clear
route.gate_pad("M6", upper_inner, x_riser)
route.riser(x_riser, (outer_y, upper_inner), ())
route.pin("CLK", outer_y, x_riser - pad_half, x_m1 + pad_half)

# n0, na, nb: each output column to the next gate, M1.b left of that gate's output column
for source, target, y in (("M1", "M4", outer_y), ("M5", "M8", upper_outer),
                          ("M7", "M10", upper_outer)):
    x_gate = center(placer[target].strips[1]) - clear
    route.gate_pad(target, y, x_gate)
    cell.rect("Metal1", center(placer[source].strips[1]), y - pad_half, x_gate, y + pad_half)

# ck from M3's column and ckb from M9's column, each on a riser across both bands' trunks
for net, source in (("ck", "M4"), ("ckb", "M10")):
    x = center(placer[source].strips[1])
    y = placer[source].strips[1].center().y
    route.riser(x, (y,), (trunk_y("a", net), trunk_y("b", net)))
    for half in ("a", "b"):
        route.trunk(trunk_y(half, net), trunks.get((half, net), []) + [x])

frame.frame(cell)
frame.close(cell)
route.check_pins()

if globals().get("report"):
    route.report()

cell.write(globals().get("output", f"build/gds/{CELL}.gds"))
