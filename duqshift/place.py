"""Vertical plan, routing tracks and device placement of duqshift cells."""

import math
import numbers

from duqshift.draw import THICK, snap


class PlanError(Exception):
    pass


def _number(table, key, where):
    if key not in table:
        raise PlanError(f"the template has no {where}{key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise PlanError(f"the template's {where}{key} is not a number: {value!r}")
    return value


class Plan:
    """Heights of the bands of a double-height cell, from the template and the kit's rules.

    The lower kit row is upright and the upper one mirrored about the VDD rail, so a height in
    the upper row is mirror() of its twin in the lower row. Thick NMOS stand in the lower row
    with their gate contacts just under the VDD rail or at their foot, and the thick PMOS of a
    VDDH island stand above the rail with their VDDH strap over them.
    """

    def __init__(self, template):
        rules, ties = template["rules"], template["ties"]

        def rule(key):
            return _number(rules, key, "rule ")

        def tie(key):
            return _number(ties, key, "tie value ")

        self.rules = rules
        site = template["site"]
        self.height = _number(site, "height", "site ")
        self.row = row = _number(site, "kit_row", "site ")
        rail_half = _number(template["rails"], "width", "rail ") / 2
        self.pad_half = rule("Cnt_a") / 2 + rule("Cnt_d")

        # VDD rail and the gate contacts under it
        self.rail_low, self.rail_high = row - rail_half, row + rail_half
        self.pad_row = self.rail_low - rule("M1_b") - self.pad_half

        # thick NMOS in the lower row; their ThickGateOx keeps half of TGO.e from the bottom edge,
        # where a cell flipped about its middle rail may lie below with its own
        oxide_bottom = max(tie("activ_half") + rule("TGO_b"), rule("TGO_e") / 2)
        self.nmos_bottom = oxide_bottom + rule("TGO_c") + rule("Gat_c")
        self.nmos_top = self.pad_row - self.pad_half - rule("Gat_b") - rule("Gat_c")
        self.pad_low = self.nmos_bottom - rule("Cnt_e") - rule("Cnt_a") / 2

        # island PMOS above the rail
        self.pmos_bottom = self.rail_high + rule("M1_b")
        self.pmos_top = 2 * row - tie("activ_half") - rule("TGO_b") - rule("NW_c1")
        self.strap = self.pmos_top + rule("M1_b") + self.pad_half

        # thin devices where the kit draws them
        self.thin_nmos = tie("psd_half") + rule("pSD_j")
        pmos_psd = ties.get("pmos_psd")
        if not isinstance(pmos_psd, list) or len(pmos_psd) != 2 \
                or not all(isinstance(value, numbers.Real) for value in pmos_psd):
            raise PlanError(f"the template's tie value pmos_psd is not a pair of numbers: "
                            f"{pmos_psd!r}")
        self.thin_pmos_top = pmos_psd[1] - rule("pSD_i")

    def mirror(self, y):
        return self.height - y

    def thin_rows(self, x, upper=False):
        """Rows of thin PMOS and thin NMOS from x, in the lower kit row or mirrored in the upper."""
        if upper:
            return (Row(x, bottom=self.mirror(self.thin_pmos_top)),
                    Row(x, top=self.mirror(self.thin_nmos)))
        return Row(x, top=self.thin_pmos_top), Row(x, bottom=self.thin_nmos)

    def island_rows(self, pmos_x, nmos_x):
        """Rows of thick PMOS above the VDD rail and thick NMOS below it."""
        return Row(pmos_x, bottom=self.pmos_bottom), Row(nmos_x, top=self.nmos_top)

    def thin_lanes(self, nmos_width, pmos_width):
        """Heights of the two Metal1 lanes between a thin column's NMOS and PMOS in the lower row.

        The outer lane lies M1.b above the NMOS and the inner one M1.b below the PMOS, each as
        high as a contact pad.
        """
        rules = self.rules
        outer = self.thin_nmos + nmos_width + rules["M1_b"] + self.pad_half
        inner = self.thin_pmos_top - pmos_width - rules["M1_b"] - self.pad_half
        if inner - outer < 2 * self.pad_half + rules["M1_b"] - 1e-6:
            raise PlanError(f"no room for two lanes between {nmos_width} um of NMOS and "
                            f"{pmos_width} um of PMOS")
        return snap(outer), snap(inner)

    def thin_pad(self, nmos_width, pmos_width):
        """Gate contact height midway between a thin column's NMOS and PMOS in the lower row."""
        return 0.5 * (self.thin_nmos + nmos_width + self.thin_pmos_top - pmos_width)


def track(template, layer, index):
    """Centre line of a routing track of the template."""
    tracks = template["tracks"]
    if layer not in tracks:
        raise PlanError(f"the template has no tracks on {layer}")
    return tracks[layer]["offset"] + index * tracks[layer]["pitch"]


def sites(template, edge):
    """Cell width: edge rounded up to whole sites."""
    site = template["site"]["width"]
    return snap(math.ceil(edge / site - 1e-6) * site)


def rightmost(devices, kind):
    """Right edge of the rightmost Activ among devices whose kind starts with kind."""
    edges = [device.box.right for device in devices if device.kind.startswith(kind)]
    if not edges:
        raise PlanError(f"no {kind} among {', '.join(device.name for device in devices)}")
    return max(edges)


class Placer:
    """The devices of a cell by name: the table they are drawn from and where they stand.

    devices gives each name its PCell, total width, length and fingers, and strips gives the
    nets of a device's source and drain strips from left to right.
    """

    def __init__(self, cell, devices, strips=None):
        self.cell = cell
        self.devices = devices
        self.strips = strips or {}
        self.placed = {}

    def __getitem__(self, name):
        return self.placed[name]

    def kind(self, name):
        return self.devices[name][0]

    def thick(self, name):
        return self.kind(name) in THICK

    def place(self, name, x, bottom=None, top=None):
        """Place a device with its Activ's left at x and its bottom (or top) at the height."""
        kind, w, l, ng = self.devices[name]
        if top is not None:
            bottom = top - w / ng
        if bottom is None:
            raise PlanError(f"{name}: neither bottom nor top given")
        self.placed[name] = self.cell.device(name, kind, w, l, ng, x, bottom)
        return self.placed[name]

    def measure(self, name, layer="Activ"):
        """Box of one layer of a device at the origin, without placing it."""
        kind, w, l, ng = self.devices[name]
        return self.cell.measure(kind, w, l, ng, layer)

    def oxide_reach(self, name):
        """How far a thick device's ThickGateOx reaches left of its Activ."""
        return self.measure(name).left - self.measure(name, "ThickGateOx").left

    def strips_on(self, name, net):
        if name not in self.strips:
            raise PlanError(f"{name} has no nets for its strips")
        nets = self.strips[name]
        if len(nets) != len(self.placed[name].strips):
            raise PlanError(f"{name} has {len(self.placed[name].strips)} strips and "
                            f"{len(nets)} nets for them")
        return [box for box, on in zip(self.placed[name].strips, nets) if on == net]

    def strip(self, name, net, which=0):
        boxes = self.strips_on(name, net)
        if not boxes:
            raise PlanError(f"{name} has no strip on {net}")
        return boxes[which]


class Row:
    """Devices side by side, each with its Activ's bottom (or top) on one line."""

    def __init__(self, x, bottom=None, top=None):
        if (bottom is None) == (top is None):
            raise PlanError("a row is aligned either at its bottom or at its top")
        self.x = x
        self.bottom = bottom
        self.top = top
        self.devices = []


class Rows:
    """A PMOS row and an NMOS row filled from left to right.

    A column stands its PMOS and NMOS at one x, so that an inverter's gates share one poly
    stripe, and a lone device advances only its own row. Neighbours in a row keep gap (Act.b
    unless given) between their Activ, and a thin device and a thick one keep oxide_space
    (TGO.b unless given) between the thin Activ and the thick device's ThickGateOx.
    """

    def __init__(self, placer, pmos, nmos, gap=None, oxide_space=None):
        self.placer = placer
        self.rows = {"pmos": pmos, "nmos": nmos}
        rules = placer.cell.rules
        self.gap = rules["Act_b"] if gap is None else gap
        self.oxide_space = rules["TGO_b"] if oxide_space is None else oxide_space
        self.columns = {}

    def start(self, row, name):
        """Leftmost x of the Activ of name in row."""
        x = row.x
        thick = self.placer.thick(name)
        for device in row.devices:
            if device.thick and not thick:
                x = max(x, device.oxide.right + self.oxide_space)
            elif thick and not device.thick:
                x = max(x, device.box.right + self.oxide_space + self.placer.oxide_reach(name))
        return x

    def put(self, row, name, x):
        device = self.placer.place(name, x, bottom=row.bottom, top=row.top)
        row.devices.append(device)
        row.x = device.box.right + self.gap
        return device

    def column(self, pmos, nmos):
        x = max(self.start(self.rows["pmos"], pmos), self.start(self.rows["nmos"], nmos))
        self.columns[pmos] = nmos
        return self.put(self.rows["pmos"], pmos, x), self.put(self.rows["nmos"], nmos, x)

    def lone(self, side, name):
        if side not in self.rows:
            raise PlanError(f"{name}: no row {side!r}")
        if not self.placer.kind(name).startswith(side):
            raise PlanError(f"{name} is a {self.placer.kind(name)}, not for the {side} row")
        row = self.rows[side]
        return self.put(row, name, self.start(row, name))

    def fill(self, order):
        """Place ("column", pmos, nmos) and ("pmos" or "nmos", name) entries in order."""
        for entry in order:
            if entry[0] == "column":
                self.column(*entry[1:])
            else:
                self.lone(*entry)
        return self.columns
