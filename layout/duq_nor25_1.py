# duq_nor25_1: Y = !(A | B), one NOR in each row
#
# Both rows hold one column of a two-finger NMOS under a two-finger PMOS stack, the upper row
# mirrored about the VDD rail. The left finger of a row is B in the lower row and A in the upper,
# so A is next to VDD in the lower stack and B in the upper. The A pin lies in the lower row's
# outer lane, the B pin in its inner lane and Y in the upper row's outer lane, and the A and B
# risers end on the gate contacts in the upper row's inner lane.

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from duqshift import frame  # noqa: E402
from duqshift.draw import Cell  # noqa: E402
from duqshift.place import Placer, Plan, Rows, sites, track  # noqa: E402
from duqshift.route import Router  # noqa: E402

CELL = "duq_nor25_1"

# devices as in xschem/duq_nor25_1.sch: PCell, total width, length, fingers; each pair is one
# PCell of two fingers, named left to right
DEVICES = {
    "M2_M1": ("nmos", 0.83, 0.13, 2), "M4_M3": ("pmos", 2.3, 0.13, 2),
    "M5_M6": ("nmos", 0.83, 0.13, 2), "M8_M7": ("pmos", 2.3, 0.13, 2),
}

# nets of the strips, left to right
STRIPS = {
    "M2_M1": ("Y", "VSS", "Y"), "M4_M3": ("Y", "net1", "VDD"),
    "M5_M6": ("Y", "VSS", "Y"), "M8_M7": ("Y", "net2", "VDD"),
}

# each row's PMOS and NMOS
ROWS = {"lower": ("M4_M3", "M2_M1"), "upper": ("M8_M7", "M5_M6")}

# Metal2 tracks of the risers, Y between A and B so that each input couples to it alike, and
# the tracks that each pin spans
RISERS = {"A": 1, "Y": 2, "B": 3}
PINS = {"A": (1, 5), "B": (3, 5), "Y": (1, 5)}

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
finger_n = DEVICES["M2_M1"][1] / DEVICES["M2_M1"][3]
finger_p = DEVICES["M4_M3"][1] / DEVICES["M4_M3"][3]
outer, inner = plan.thin_lanes(finger_n, finger_p)
lanes = {"lower": (outer, inner), "upper": (plan.mirror(outer), plan.mirror(inner))}

# In the upper inner lane the A contact stands M1.b left of the B riser's via, and the left
# finger is placed with its middle on that contact's right side.
a_x = riser["B"] - land - rules["M1_b"] - pad_half
poly = placer.measure("M2_M1", "GatPoly")
first_gate = poly.left + DEVICES["M2_M1"][2] / 2 - placer.measure("M2_M1").left
nor_x = a_x + pad_half - first_gate
for half, (pmos, nmos) in ROWS.items():
    Rows(placer, *plan.thin_rows(nor_x, half == "upper")).column(pmos, nmos)
    route.column_gates(placer[nmos], placer[pmos])

# the pins reach the last track
last = track(template, "Metal2", max(last for _, last in PINS.values()))
cell.width = sites(template, last + land + rules["M1_b"] / 2)
route.rails()


def span(net, *boxes):
    """Left and right of a pin bar over its tracks and the given pads."""
    first, last = (track(template, "Metal2", index) for index in PINS[net])
    return (min([first - land] + [box[0] for box in boxes]),
            max([last + land] + [box[1] for box in boxes]))


# A: pin in the lower outer lane on its right finger, riser from its left end
y = lanes["lower"][0]
x, _ = route.finger_pad("M2_M1", 1, y)
route.pin("A", y, *span("A", (x - pad_half, x + pad_half)))

# B: pin in the lower inner lane on its left finger, riser on the pin
y = lanes["lower"][1]
x, _ = route.finger_pad("M2_M1", 0, y)
route.pin("B", y, *span("B", (x - pad_half, x + pad_half)))

# upper inner lane: A on the left finger, run on Metal1 under the Y riser to its own, and B
# on the right finger beside its riser
y = lanes["upper"][1]
route.finger_pad("M5_M6", 0, y, a_x)
cell.rect("Metal1", riser["A"] - land, y - pad_half, a_x, y + pad_half)
route.finger_pad("M5_M6", 1, y)
route.riser(riser["A"], (lanes["lower"][0], y), ())
route.riser(riser["B"], (lanes["lower"][1], y), ())

# Y: the lower NMOS drains on a Metal2 jumper, one riser over the drains of both rows, and the
# pin in the upper outer lane, which the upper NMOS drains run onto
y_pin = lanes["upper"][0]
lower_drains = placer.strips_on("M2_M1", "Y")
jumper_y = lower_drains[0].center().y
route.jumper(lower_drains, jumper_y)

# The short drains under the jumper's vias run down to M1.b above the rail, for the least
# Metal1 area.
rail_top = template["rails"]["width"] / 2
for box in lower_drains:
    x = 0.5 * (box.left + box.right)
    cell.rect("Metal1", x - land, rail_top + rules["M1_b"], x + land, box.top)
route.riser(riser["Y"], (strip("M4_M3", "Y").center().y, strip("M8_M7", "Y").center().y, y_pin),
            ())
# The riser meets the jumper on Metal2 alone, because a via of its own beside the jumper's would
# merge with it.
cell.wire("Metal2", riser["Y"], jumper_y, riser["Y"], strip("M4_M3", "Y").center().y)
cell.strap(placer["M5_M6"], [0, 2], y_pin)
route.pin("Y", y_pin, *span("Y"))

# wells and ties, then pSD closed where the PCells leave gaps
frame.frame(cell)
frame.close(cell)
route.check_pins()

if globals().get("report"):
    route.report()

cell.write(globals().get("output", f"build/gds/{CELL}.gds"))
