"""Boundary, rails, wells and ties of duqshift cells."""

import klayout.db as db

from duqshift.place import rightmost


class FrameError(Exception):
    pass


def pitch_contacts(x1, x2, first, pitch, size):
    """Centres of the contacts on the kit's tie pitch that fit within x1 to x2."""
    if pitch <= 0:
        raise FrameError(f"contact pitch {pitch} is not positive")
    half = size / 2
    xs = []
    x = first
    while x + half <= x2 + 1e-6:
        if x - half >= x1 - 1e-6:
            xs.append(x)
        x += pitch
    return xs


def centred_contacts(left, right, size, enclosure, pitch):
    """Centres of as many contacts on pitch as fit between left and right, as a centred group."""
    if pitch <= 0:
        raise FrameError(f"contact pitch {pitch} is not positive")
    room = right - left - 2 * enclosure - size
    if room < -1e-6:
        raise FrameError(f"{right - left:.3f} um of Activ holds no contact")
    count = int(room / pitch + 1e-6) + 1
    first = 0.5 * (left + right) - 0.5 * (count - 1) * pitch
    return [first + i * pitch for i in range(count)]


def _rail(template, net):
    lines = [line for line in template["rails"]["lines"] if line["net"] == net]
    if len(lines) != 1:
        raise FrameError(f"the template has {len(lines)} {net} rails, not one")
    return lines[0]["y"]


def contacts(cell, xs, y):
    half = cell.rules["Cnt_a"] / 2
    for x in xs:
        cell.rect("Cont", x - half, y - half, x + half, y + half)


def frame(cell, well_right=None, psd_right=None):
    """Boundary, rails, the substrate ties under VSS and the VDD tie in the 1.2 V NWell.

    The 1.2 V NWell spans the cell and reaches NW.e past both sides as in the kit's cells, or
    ends at well_right. The VDD tie runs from the left edge to the right edge or to NW.e inside
    well_right, and the pSD of the thin PMOS to psd_right.
    """
    template, rules = cell.template, cell.rules
    width, height = cell.width, cell.height
    rail = template["rails"]["width"] / 2
    ties = template["ties"]

    def row_contacts(x1, x2, y):
        contacts(cell, pitch_contacts(x1, x2, ties["contact_first"], ties["contact_pitch"],
                                      rules["Cnt_a"]), y)

    # rails and substrate ties
    cell.rect("prBoundary", 0, 0, width, height)
    for line in template["rails"]["lines"]:
        y = line["y"]
        cell.rect("Metal1", 0, y - rail, width, y + rail)
        cell.rect("Metal1.pin", 0, y - rail, width, y + rail)
        cell.label(line["net"], "Metal1", width / 2, y)
        if line["net"] == "VSS":
            cell.rect("Activ", 0, y - ties["activ_half"], width, y + ties["activ_half"])
            cell.rect("pSD", -ties["psd_past_side"], y - ties["psd_half"],
                      width + ties["psd_past_side"], y + ties["psd_half"])
            row_contacts(0, width, y)

    # 1.2 V NWell and its tie
    if well_right is None:
        well_right = width + rules["NW_e"]
        end = width
        psd_end = width + ties["psd_past_side"]
    else:
        end = well_right - rules["NW_e"]
        psd_end = end
    bottom = ties["nwell"][0]
    cell.rect("NWell", -rules["NW_e"], bottom, well_right, height - bottom)
    y = _rail(template, "VDD")
    cell.rect("Activ", 0, y - ties["ntap_half"], end, y + ties["ntap_half"])
    row_contacts(0, end, y)
    low, high = ties["pmos_psd"]
    right = psd_right if psd_right is not None else psd_end
    cell.rect("pSD", -ties["psd_past_side"], low, right, high)
    cell.rect("pSD", -ties["psd_past_side"], height - high, right, height - low)


class Island:
    """The NWell of a VDDH island around the PMOS above the VDD rail.

    left is the cell's choice, at least NW.b1 from the 1.2 V NWell, and the right side follows
    the PMOS that the island holds. bottom and top bound the PMOS Activ.
    """

    def __init__(self, cell, left, bottom, top):
        self.cell = cell
        self.left = left
        self.bottom = bottom
        self.top = top
        self.right = None

    @property
    def pmos_x(self):
        """Leftmost x of a PMOS Activ."""
        return self.left + self.cell.rules["NW_c1"]

    def enclose(self, devices):
        self.right = rightmost(devices, "pmos") + self.cell.rules["NW_c1"]
        return self.right

    def draw(self):
        if self.right is None:
            raise FrameError("the island encloses no devices yet")
        enclosure = self.cell.rules["NW_c1"]
        return self.cell.rect("NWell", self.left, self.bottom - enclosure, self.right,
                              self.top + enclosure)


def least_width(template, island_right=None, thick_nmos_right=None):
    """Least cell width that keeps a VDDH island and the thick NMOS clear of a neighbour's NWell.

    A neighbour's 1.2 V NWell may reach into the cell past its side, so the island keeps the
    template's clearance from the edge and a thick NMOS NW.d1 from that reach.
    """
    edges = []
    if island_right is not None:
        edges.append(island_right + template["island"]["clearance"])
    if thick_nmos_right is not None:
        edges.append(thick_nmos_right + template["rules"]["NW_d1"]
                     + template["nwell_lv"]["reach"])
    if not edges:
        raise FrameError("no edge to keep clear")
    return max(edges)


def ntap(cell, room, join):
    """An n+ tie along the foot of room where it is clear of pSD, its Metal1 run onto join."""
    rules, ties = cell.rules, cell.template["ties"]
    dbu = cell.layout.dbu
    psd = cell.region("pSD").merged().sized(int(round(rules["pSD_d"] / dbu)))
    free = (db.Region(room.to_itype(dbu)) - psd).bbox().to_dtype(dbu)
    if free.empty() or free.height() < 2 * ties["activ_half"] - 1e-6:
        raise FrameError(f"no room for an n+ tie in {room}")
    tie = cell.rect("Activ", free.left, free.bottom, free.right,
                    free.bottom + 2 * ties["activ_half"])
    size = rules["Cnt_a"]
    xs = centred_contacts(tie.left, tie.right, size, rules["Cnt_c"], ties["contact_pitch"])
    contacts(cell, xs, tie.center().y)
    cell.rect("Metal1", min(xs[0] - size / 2 - rules["Cnt_c"], join.left), tie.bottom,
              max(xs[-1] + size / 2 + rules["Cnt_c"], join.right), tie.top)
    return tie


def close(cell):
    """Close pSD and ThickGateOx where the PCells leave gaps narrower than their rules."""
    cell.close_gaps("pSD", cell.rules["pSD_b"])
    cell.close_gaps("ThickGateOx", cell.rules["TGO_e"])
