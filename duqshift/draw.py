"""Drawing primitives for duqshift cells: kit layers, PCells, wires, vias and pins.

Layout scripts run inside `klayout -zz -r`, where the SG13_dev PCell library is loaded.
"""

import json
import os

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "prBoundary": (189, 4),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
THICK = ("nmosHV", "pmosHV")
VIAS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def load_template(path=None):
    with open(path or os.path.join(ROOT, "template", "duq_template.json")) as handle:
        return json.load(handle)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def center(box):
    return 0.5 * (box.left + box.right)


def mid(box):
    return center(box), box.center().y


class Device:
    """A placed PCell: its source/drain strips and gate stripes in cell coordinates.

    oxide is the bounding box of its own ThickGateOx, None for a thin device.
    """

    def __init__(self, name, kind, box, strips, gates, thick, oxide=None):
        self.name = name
        self.kind = kind
        self.box = box
        self.strips = strips
        self.gates = gates
        self.thick = thick
        self.oxide = oxide

    @property
    def active(self):
        return self.box


class Cell:
    def __init__(self, name, width, template=None):
        self.template = template or load_template()
        self.rules = self.template["rules"]
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.width = snap(width)
        self.height = self.template["site"]["height"]
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.devices = []

    @property
    def library(self):
        # looked up on first use, so that wiring can be drawn and tested without the kit
        library = db.Library.library_by_name("SG13_dev")
        if library is None:
            raise RuntimeError("the SG13_dev PCell library is not loaded (run under klayout "
                               "with KLAYOUT_PATH set to the kit's klayout folder)")
        return library

    @property
    def pad_half(self):
        """Half the side of a contact's Metal1 or poly pad."""
        return self.rules["Cnt_a"] / 2 + self.rules["Cnt_d"]

    # shapes

    def rect(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layers[layer]).insert(box)
        return box

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layers[layer]))

    # PCells

    def pcell(self, name, params, x, y, mirror_x=False):
        declaration = self.library.layout().pcell_declaration(name)
        if declaration is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        variant = self.layout.add_pcell_variant(self.library, declaration.id(), params)
        transform = db.DCplxTrans(1.0, 180.0 if mirror_x else 0.0, mirror_x, x, y)
        if mirror_x:
            transform = db.DCplxTrans(1.0, 0.0, True, x, y)
        self.top.insert(db.DCellInstArray(variant, transform))
        return self.layout.cell(variant), transform

    def measure(self, kind, w, l, ng, layer="Activ"):
        """Box of one layer of a MOS PCell variant at the origin, without placing it."""
        declaration = self.library.layout().pcell_declaration(kind)
        variant = self.layout.add_pcell_variant(self.library, declaration.id(),
                                                {"w": f"{w}u", "l": f"{l}u", "ng": ng})
        shapes = db.Region(self.layout.cell(variant).begin_shapes_rec(self.layers[layer]))
        if shapes.is_empty():
            raise RuntimeError(f"{kind} draws no {layer}")
        return shapes.bbox().to_dtype(self.layout.dbu)

    def device(self, name, kind, w, l, ng, x, y):
        """Place a MOS PCell with its active lower left corner at (x, y), gates vertical."""
        cell, transform = self.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
        metal = db.Region(cell.begin_shapes_rec(self.layers["Metal1"])).merged()
        strips = sorted((polygon.bbox().to_dtype(self.layout.dbu).transformed(transform)
                         for polygon in metal.each()), key=lambda box: box.left)
        poly = db.Region(cell.begin_shapes_rec(self.layers["GatPoly"])).merged()
        gates = sorted((polygon.bbox().to_dtype(self.layout.dbu).transformed(transform)
                        for polygon in poly.each()), key=lambda box: box.left)
        activ = db.Region(cell.begin_shapes_rec(self.layers["Activ"])).bbox()
        box = activ.to_dtype(self.layout.dbu).transformed(transform)
        if len(strips) != ng + 1 or len(gates) != ng:
            raise RuntimeError(f"{name}: {kind} drew {len(strips)} strips and {len(gates)} gates")
        thick = kind in THICK
        oxide = None
        if thick:
            region = db.Region(cell.begin_shapes_rec(self.layers["ThickGateOx"]))
            if region.is_empty():
                raise RuntimeError(f"{name}: {kind} drew no ThickGateOx")
            oxide = region.bbox().to_dtype(self.layout.dbu).transformed(transform)
        device = Device(name, kind, box, strips, gates, thick, oxide)
        self.devices.append(device)
        return device

    # wires and vias. A shape drawn about a point snaps the point first: rect snaps each edge on
    # its own, so a point half a grid off would round a via's edges and its wire's differently.

    def cut(self, lower, x, y, lower_vertical=True, upper_vertical=True, grow=False):
        """One via cut at (x, y), each pad long along the direction of its own wire."""
        x, y = snap(x), snap(y)
        cut = VIAS[lower]
        upper = METALS[METALS.index(lower) + 1]
        size = self.rules["V1_a"] if cut == "Via1" else self.rules["Vn_a"]
        half = size / 2
        self.rect(cut, x - half, y - half, x + half, y + half)
        pads = []
        for metal, vertical in ((lower, lower_vertical), (upper, upper_vertical)):
            if metal == "Metal1":
                side, end = self.rules["V1_c"], self.rules["V1_c1"]
            else:
                side, end = self.rules["Vn_c"], self.rules["Vn_c1"]
            dx, dy = (half + side, half + end) if vertical else (half + end, half + side)
            area = self.rules["M1_d"] if metal == "Metal1" else self.rules["Mn_d"]
            if grow and metal == "Metal1" and 4 * dx * dy < area:
                # a lone strip pad is grown along its length to the least area
                if vertical:
                    dy = area / (4 * dx)
                else:
                    dx = area / (4 * dy)
            pads.append(self.rect(metal, x - dx, y - dy, x + dx, y + dy))
        return pads

    def via(self, lower, x, y, count_x=1, count_y=1):
        """An array of via cuts centred at (x, y), with pads that meet the area rules."""
        x, y = snap(x), snap(y)
        upper = METALS[METALS.index(lower) + 1]
        cut = VIAS[lower]
        size = self.rules["V1_a"] if cut == "Via1" else self.rules["Vn_a"]
        space = self.rules["V1_b"] if cut == "Via1" else self.rules["Vn_b"]
        pitch = size + space
        span_x = size + (count_x - 1) * pitch
        span_y = size + (count_y - 1) * pitch
        x0, y0 = x - span_x / 2, y - span_y / 2
        for i in range(count_x):
            for j in range(count_y):
                cx, cy = x0 + i * pitch, y0 + j * pitch
                self.rect(cut, cx, cy, cx + size, cy + size)
        end = self.rules["V1_c1"] if cut == "Via1" else self.rules["Vn_c1"]
        boxes = []
        for metal in (lower, upper):
            area = self.rules["M1_d"] if metal == "Metal1" else self.rules["Mn_d"]
            half_x = (span_x + 2 * end) / 2
            half_y = max((span_y + 2 * end) / 2, area / (4 * half_x))
            boxes.append(self.rect(metal, x - half_x, y - half_y, x + half_x, y + half_y))
        return boxes

    def wire(self, layer, x1, y1, x2, y2, width=None):
        """A straight wire of the layer's routing width between two points on one axis."""
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        width = width or self.template["tracks"][layer]["width"]
        half = width / 2
        if abs(x1 - x2) < 1e-9:
            return self.rect(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
        if abs(y1 - y2) < 1e-9:
            return self.rect(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        raise ValueError("a wire must be horizontal or vertical")

    def poly_contact(self, x, y):
        """Poly pad with one contact and a Metal1 pad, centred at (x, y)."""
        x, y = snap(x), snap(y)
        half = self.rules["Cnt_a"] / 2
        pad = half + self.rules["Cnt_d"]
        self.rect("GatPoly", x - pad, y - pad, x + pad, y + pad)
        self.rect("Cont", x - half, y - half, x + half, y + half)
        return self.rect("Metal1", x - pad, y - pad, x + pad, y + pad)

    def gate_bar(self, device, y, contact_x=None):
        """Join a device's gate fingers with poly at height y and contact them there.

        The fingers are extended from their end on that side to the bar.
        """
        half = self.pad_half
        y = snap(y)
        above = y > device.box.center().y
        for gate in device.gates:
            if above:
                self.rect("GatPoly", gate.left, gate.top, gate.right, y + half)
            else:
                self.rect("GatPoly", gate.left, y - half, gate.right, gate.bottom)
        left, right = device.gates[0].left, device.gates[-1].right
        self.rect("GatPoly", left, y - half, right, y + half)
        if contact_x is None:
            contact_x = (device.gates[0].left + device.gates[0].right) / 2
        return self.poly_contact(contact_x, y)

    def strap(self, device, indices, y):
        """Extend the given source/drain strips to height y with Metal1."""
        for index in indices:
            strip = device.strips[index]
            self.rect("Metal1", strip.left, min(strip.bottom, y), strip.right, max(strip.top, y))

    def label(self, net, layer, x, y):
        text = db.DText(net, db.DTrans(db.DVector(snap(x), snap(y))))
        self.top.shapes(self.layers[f"{layer}.text"]).insert(text)

    def pin(self, net, layer, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        self.rect(f"{layer}.pin", x1, y1, x2, y2)
        self.label(net, layer, (x1 + x2) / 2, (y1 + y2) / 2)

    def close_gaps(self, layer, space):
        """Fill the gaps and notches narrower than space between shapes of one layer."""
        grow = int(round(space / 2 / self.layout.dbu))
        region = db.Region(self.top.begin_shapes_rec(self.layers[layer])).merged()
        closed = region.sized(grow).sized(-grow)
        self.top.shapes(self.layers[layer]).insert(closed - region)

    def write(self, path):
        # The PCells mark their terminals on pin purposes; only our own ports may be pins.
        for cell in self.layout.each_cell():
            if cell.cell_index() == self.top.cell_index():
                continue
            for index in self.layout.layer_indexes():
                if self.layout.get_info(index).datatype in (2, 25):
                    cell.shapes(index).clear()
        self.top.flatten(-1, True)
        self.layout.cleanup()
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(path, options)
