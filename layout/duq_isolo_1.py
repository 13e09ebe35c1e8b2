# duq_isolo_1: isolation cell, X = A & !ISO as X = NOR(!A, ISO)
#
# Each row holds one half of the cell: the NOR on the left, its PMOS stack with ISO next to X,
# and the inverter on A at the right. The upper row is the lower one mirrored about the VDD
# rail. Two lanes lie between the NMOS and the PMOS of a row. The inner lanes hold the gate
# contacts that the A and ISO risers land on, and the outer lanes hold the pins, A and ISO in
# the lower row and X in the upper, so that no Metal2 of the cell crosses a pin.

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from duqshift import frame  # noqa: E402
from duqshift.draw import Cell, center  # noqa: E402
from duqshift.place import Placer, Plan, Rows, sites, track  # noqa: E402
from duqshift.route import Router  # noqa: E402

CELL = "duq_isolo_1"

# devices as in xschem/duq_isolo_1.sch: PCell, total width, length, fingers; each NOR pair is
# one PCell of two fingers, named left to right
DEVICES = {
    "M1": ("nmos", 0.37, 0.13, 1), "M2": ("pmos", 1.12, 0.13, 1),
    "M4_M3": ("nmos", 0.74, 0.13, 2), "M6_M5": ("pmos", 2.24, 0.13, 2),
    "M7": ("nmos", 0.37, 0.13, 1), "M8": ("pmos", 1.12, 0.13, 1),
    "M10_M9": ("nmos", 0.74, 0.13, 2), "M12_M11": ("pmos", 2.24, 0.13, 2),
}

# nets of the strips, left to right
STRIPS = {
    "M1": ("VSS", "net1"), "M2": ("VDD", "net1"),
    "M4_M3": ("X", "VSS", "X"), "M6_M5": ("X", "net2", "VDD"),
    "M7": ("VSS", "net3"), "M8": ("VDD", "net3"),
    "M10_M9": ("X", "VSS", "X"), "M12_M11": ("X", "net4", "VDD"),
}

# each row: the NOR's PMOS and NMOS, the inverter's PMOS and NMOS, and the Metal3 track of
# the inverter's output
HALVES = {
    "lower": ("M6_M5", "M4_M3", "M2", "M1", 6),
    "upper": ("M12_M11", "M10_M9", "M8", "M7", 12),
}

# Metal2 tracks of the risers, and the tracks that each pin spans
RISERS = {"X": 1, "ISO": 2, "A": 5}
PINS = {"ISO": (2, 3), "A": (4, 5), "X": (1, 5)}

cell = Cell(CELL, 0)
template, rules = cell.template, cell.rules
plan = Plan(template)
pad_half = plan.pad_half
placer = Placer(cell, DEVICES, STRIPS)
route = Router(cell, placer)
strip = placer.strip
riser = {net: track(template, "Metal2", index) for net, index in RISERS.items()}
land = rules["V1_a"] / 2 + rules["V1_c"]

# lanes of each row, the outer one next to the NMOS
outer, inner = plan.thin_lanes(DEVICES["M1"][1], DEVICES["M2"][1])
lanes = {"lower": (outer, inner), "upper": (plan.mirror(outer), plan.mirror(inner))}

# The NOR's X strip stands on the X riser's track. The inverter's A contact is centred on the
# A riser's track, M1.b left of its output strip, which runs straight through both lanes.
strip_offset = rules["Cnt_c"] + rules["Cnt_a"] / 2
nor_x = riser["X"] - strip_offset
inverter_x = riser["A"] + pad_half + rules["M1_b"] + rules["Cnt_c"] + rules["Cnt_a"] \
    - placer.measure("M1").width()

# both rows, and the width from the inverter's Activ
for half, (nor_p, nor_n, inverter_p, inverter_n, _) in HALVES.items():
    upper = half == "upper"
    Rows(placer, *plan.thin_rows(nor_x, upper)).column(nor_p, nor_n)
    Rows(placer, *plan.thin_rows(inverter_x, upper)).column(inverter_p, inverter_n)
    route.column_gates(placer[nor_n], placer[nor_p])
    route.column_gates(placer[inverter_n], placer[inverter_p])
    route.column_strips(placer[inverter_n], placer[inverter_p], 1)
cell.width = sites(template, max(device.box.right for device in placer.placed.values())
                   + rules["Act_b"] / 2)
route.rails()

# Inner lanes: ISO and A contacts under their risers and the NOR's data gate, whose contact
# stands right of the ISO riser's via and reaches the inverter's output on Metal3.
for half, (nor_p, nor_n, inverter_p, inverter_n, ab_track) in HALVES.items():
    y, upper = lanes[half][1], half == "upper"
    route.finger_pad(nor_n, 0, y)
    route.via1(riser["ISO"], y)
    route.finger_pad(inverter_n, 0, y, riser["A"])
    ab_x = riser["ISO"] + land + rules["M1_b"] + pad_half
    route.finger_pad(nor_n, 1, y, ab_x)
    t = track(template, "Metal3", ab_track)
    drain = center(placer[inverter_p].strips[1])
    route.trunk(t, [route.land(ab_x, y, t), route.land(drain, t, t, grow=True, up=not upper)])

for net in ("ISO", "A"):
    route.riser(riser[net], (lanes["lower"][1], lanes["upper"][1]), ())


def span(net, *boxes):
    """Left and right of a pin bar over its tracks and the given pads."""
    first, last = (track(template, "Metal2", index) for index in PINS[net])
    return (min([first - land] + [box[0] for box in boxes]),
            max([last + land] + [box[1] for box in boxes]))


# A and ISO pins in the lower row's outer lane, each on its own contact
y = lanes["lower"][0]
x, _ = route.finger_pad("M4_M3", 0, y)
route.pin("ISO", y, *span("ISO", (x - pad_half, x + pad_half)))
x, _ = route.finger_pad("M1", 0, y, riser["A"])
route.pin("A", y, *span("A", (x - pad_half, x + pad_half)))

# X: the lower NMOS drains on a Metal2 jumper, one riser over the drains of both rows, and the
# pin in the upper row's outer lane, which the upper NMOS drains run onto
x_pin = lanes["upper"][0]
lower_drains = placer.strips_on("M4_M3", "X")
route.jumper(lower_drains, lower_drains[0].center().y)

# The short drains under the jumper's vias run down to M1.b above the rail, for the least
# Metal1 area.
rail_top = template["rails"]["width"] / 2
for box in lower_drains:
    cell.rect("Metal1", center(box) - land, rail_top + rules["M1_b"], center(box) + land, box.top)
route.riser(riser["X"], (lower_drains[0].center().y, strip("M6_M5", "X").center().y,
                         strip("M12_M11", "X").center().y, x_pin), ())
cell.strap(placer["M10_M9"], [0, 2], x_pin)
route.pin("X", x_pin, *span("X"))

# wells and ties, then pSD closed where the PCells leave gaps
frame.frame(cell)
frame.close(cell)
route.check_pins()

if globals().get("report"):
    route.report()

cell.write(globals().get("output", f"build/gds/{CELL}.gds"))
