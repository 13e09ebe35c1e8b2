"""Wiring and pins of duqshift cells: stubs, Metal3 trunks, risers, gate contacts and straps."""

import klayout.db as db

from duqshift.draw import center


class RouteError(Exception):
    pass


class Router:
    """Wires between the placed devices of a cell.

    Metal2 runs vertically and Metal3 horizontally on the template's tracks. A terminal reaches
    its Metal3 trunk through a Metal2 stub, which is lengthened to the least Metal2 area where it
    is too short.
    """

    def __init__(self, cell, placer=None):
        self.cell = cell
        self.placer = placer
        wire = cell.template["tracks"]["Metal2"]["width"]
        self.least = cell.rules["Mn_d"] / wire - wire
        # wire ends keep half of Metal2's spacing from the top and bottom edges
        self.floor = cell.rules["Mn_b"] / 2 + wire / 2
        self.ceiling = cell.template["site"]["height"] - self.floor
        self.pad_half = cell.pad_half
        self.pins = {}

    # vias and wires

    def via1(self, x, y, grow=False, horizontal=False):
        return self.cell.cut("Metal1", x, y, True, not horizontal, grow=grow)

    def via2(self, x, y):
        return self.cell.cut("Metal2", x, y, True, False)

    def metal2(self, x, y1, y2, up=True):
        """A vertical Metal2 wire, lengthened at its upper (or lower) end, or with up=None about
        its middle, to the least area.

        Its ends keep half of Metal2's spacing from the top and bottom edges, where a neighbour
        above or below may be flipped and bring its own wire to the same distance.
        """
        low, high = min(y1, y2), max(y1, y2)
        if up is None:
            if high - low < self.least:
                middle = 0.5 * (low + high)
                low, high = middle - self.least / 2, middle + self.least / 2
        elif up:
            high = max(high, low + self.least)
            if high > self.ceiling:
                high, low = self.ceiling, min(low, self.ceiling - self.least)
        else:
            low = min(low, high - self.least)
            if low < self.floor:
                low, high = self.floor, max(high, self.floor + self.least)
        if low < self.floor or high > self.ceiling:
            raise RouteError(f"Metal2 at x = {x:g} um from {low:g} to {high:g} um comes nearer "
                             f"than half its spacing to the cell's edge")
        return self.cell.wire("Metal2", x, low, x, high)

    def land(self, x, y, track, grow=False, up=None):
        """A terminal at (x, y) taken on Metal2 to a Metal3 track.

        A stub shorter than the least area is lengthened past the track, or with up at its upper
        end.
        """
        self.via1(x, y, grow=grow)
        self.metal2(x, y, track, track > y if up is None else up)
        self.via2(x, track)
        return x

    def trunk(self, track, xs):
        return self.cell.wire("Metal3", min(xs), track, max(xs), track)

    def riser(self, x, pads, tracks):
        """One Metal2 wire at x joining Metal1 at the heights pads and Metal3 at tracks."""
        for y in pads:
            self.via1(x, y)
        heights = list(pads) + list(tracks)
        wire = self.cell.wire("Metal2", x, min(heights), x, max(heights))
        for y in tracks:
            self.via2(x, y)
        return wire

    def jumper(self, boxes, y):
        """A Metal2 wire at height y across strips, with a via on each."""
        xs = [center(box) for box in boxes]
        for x in xs:
            self.via1(x, y, horizontal=True)
        return self.cell.wire("Metal2", min(xs), y, max(xs), y)

    def join_drains(self, lower, upper):
        """Metal2 from the strip lower to the strip upper above it, at upper's x."""
        x = center(upper)
        self.via1(x, lower.center().y, grow=True)
        self.via1(x, upper.center().y, grow=True)
        return self.cell.wire("Metal2", x, lower.center().y, x, upper.center().y)

    # devices

    def gate_pad(self, name, y, x=None, edge=0):
        """Poly bar and contact on the gates of a device at height y; returns the pad's centre.

        The contact stands at x if given, else on the first gate: in its middle, or with edge
        -1 or 1 flush with its left or right side.
        """
        device = self.placer[name]
        if x is None:
            gate = device.gates[0]
            if edge and gate.width() < 2 * self.pad_half:
                raise RouteError(f"{name}: a gate {gate.width():.3f} um long is narrower than its "
                                 f"contact pad, which cannot stand flush with one side")
            x = center(gate) + edge * (0.5 * gate.width() - self.pad_half)
        pad = self.cell.gate_bar(device, y, x)
        return center(pad), pad.center().y

    def finger_pad(self, name, finger, y, x=None):
        """Contact on one gate finger of a device at height y; returns the pad's centre.

        The pad stands at x if given, else on the finger's middle, and the finger is extended
        to it where it ends short of y. Unlike gate_pad, the other fingers are left alone.
        """
        gate = self.placer[name].gates[finger]
        x = center(gate) if x is None else x
        half = self.pad_half
        if abs(x - center(gate)) > half + 0.5 * gate.width():
            raise RouteError(f"{name}: a pad at x = {x:g} um misses gate {finger}")
        if y + half > gate.top:
            self.cell.rect("GatPoly", gate.left, gate.top, gate.right, y + half)
        if y - half < gate.bottom:
            self.cell.rect("GatPoly", gate.left, y - half, gate.right, gate.bottom)
        self.cell.poly_contact(x, y)
        return x, y

    def column_gates(self, nmos, pmos):
        """Poly between the facing ends of the gates of a column's NMOS and PMOS."""
        if len(nmos.gates) != len(pmos.gates):
            raise RouteError(f"{nmos.name} and {pmos.name} differ in fingers")
        for gate in nmos.gates:
            self.cell.rect("GatPoly", gate.left, min(nmos.box.top, pmos.box.top), gate.right,
                           max(nmos.box.bottom, pmos.box.bottom))

    def column_strips(self, nmos, pmos, index):
        """Metal1 between the facing ends of a column's NMOS strip index and its PMOS."""
        strip = nmos.strips[index]
        self.cell.rect("Metal1", strip.left, min(nmos.box.top, pmos.box.top), strip.right,
                       max(nmos.box.bottom, pmos.box.bottom))

    def straps(self, levels, skip=()):
        """Every strip on a net of levels run on Metal1 to that net's height.

        skip holds (device, net) pairs that are joined some other way.
        """
        for name, nets in self.placer.strips.items():
            if name not in self.placer.placed:
                raise RouteError(f"{name} has nets for its strips but is not placed")
            for index, net in enumerate(nets):
                if net in levels and (name, net) not in skip:
                    self.cell.strap(self.placer[name], [index], levels[net])

    def rails(self, nets=("VSS", "VDD")):
        """Every strip on a supply net run on Metal1 to the nearest rail of that net."""
        lines = self.cell.template["rails"]["lines"]
        for name, strips in self.placer.strips.items():
            if name not in self.placer.placed:
                raise RouteError(f"{name} has nets for its strips but is not placed")
            device = self.placer.placed[name]
            for index, net in enumerate(strips):
                if net not in nets:
                    continue
                levels = [line["y"] for line in lines if line["net"] == net]
                if not levels:
                    raise RouteError(f"the template has no {net} rail for {name}")
                middle = device.strips[index].center().y
                self.cell.strap(device, [index], min(levels, key=lambda y: abs(y - middle)))

    # pins

    def vddh_pin(self, y, right, drive=1):
        """VDDH's Metal4 pin bar, reached through a via stack from a Metal1 strap at height y
        that runs from the bar to right."""
        pin = self.cell.template["vddh_pin"]
        if str(drive) not in pin["vias"]:
            raise RouteError(f"the template gives no VDDH vias for drive {drive}")
        left = pin["center"] - pin["width"] / 2
        if right <= left:
            raise RouteError(f"the VDDH strap ends at {right:.3f} um, left of its pin bar")
        self.cell.rect("Metal1", left, y - self.pad_half, right, y + self.pad_half)
        for metal in ("Metal1", "Metal2", "Metal3"):
            self.cell.via(metal, pin["center"], y, count_x=pin["vias"][str(drive)])
        self.cell.pin("VDDH", "Metal4", left, pin["inset"], pin["center"] + pin["width"] / 2,
                      self.cell.height - pin["inset"])

    def pin(self, net, y, left, right):
        """A signal pin: a Metal1 bar as high as a contact pad at height y."""
        half = self.pad_half
        box = self.cell.rect("Metal1", left, y - half, right, y + half)
        self.cell.pin(net, "Metal1", left, y - half, right, y + half)
        self.pins[net] = box
        return box

    def free_tracks(self, box):
        """Metal2 tracks that cross box with room for a via and keep Mn.b from the cell's Metal2
        over its height."""
        rules, tracks = self.cell.rules, self.cell.template["tracks"]["Metal2"]
        land = rules["V1_a"] / 2 + rules["V1_c"]
        reach = tracks["width"] / 2 + rules["Mn_b"]
        dbu = self.cell.layout.dbu
        metal2 = self.cell.region("Metal2").merged()
        free = []
        index = 0
        while True:
            x = tracks["offset"] + index * tracks["pitch"]
            index += 1
            if x + land > box.right + 1e-6:
                return free
            if x - land < box.left - 1e-6:
                continue
            keep = db.DBox(x - reach, box.bottom - rules["Mn_b"], x + reach,
                           box.top + rules["Mn_b"])
            if metal2.overlapping(db.Region(keep.to_itype(dbu))).is_empty():
                free.append(round(x, 4))

    def check_pins(self, least=2):
        """Fail unless every signal pin has least free Metal2 tracks over it."""
        for net, box in self.pins.items():
            free = self.free_tracks(box)
            if len(free) < least:
                raise RouteError(f"pin {net} has {len(free)} free Metal2 tracks over it, "
                                 f"not {least}")

    def report(self):
        """Print the placed devices left to right, each pin's free Metal2 tracks and the width."""
        for name, device in sorted(self.placer.placed.items(), key=lambda item: item[1].box.left):
            print(f"{name:8s} {device.kind:7s} {device.box} strips "
                  f"{[round(center(box), 3) for box in device.strips]} gates "
                  f"{[round(center(box), 3) for box in device.gates]}")
        for net, box in self.pins.items():
            print(net, box, "free Metal2 tracks", self.free_tracks(box))
        print("width", self.cell.width)
