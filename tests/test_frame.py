from types import SimpleNamespace

import klayout.db as db
import pytest

from duqshift import frame
from duqshift.draw import Cell, load_template
from duqshift.frame import FrameError

TEMPLATE = load_template()


def boxes(cell, layer, merged=False):
    region = cell.region(layer)
    if merged:
        region = region.merged()
    dbu = cell.layout.dbu
    return sorted((polygon.bbox().to_dtype(dbu) for polygon in region.each()),
                  key=lambda box: (box.bottom, box.left))


# contact rows

@pytest.mark.parametrize("right, count", [(1.28, 3), (1.279, 2)])
def test_pitch_contacts_fit_inside(right, count):
    xs = frame.pitch_contacts(0.0, right, 0.24, 0.48, 0.16)
    assert xs == pytest.approx([0.24, 0.72, 1.2][:count])


def test_pitch_contacts_skip_those_left_of_the_start():
    assert frame.pitch_contacts(0.5, 2.0, 0.24, 0.48, 0.16) == pytest.approx([0.72, 1.2, 1.68])


@pytest.mark.parametrize("width, count", [(0.3, 1), (0.779, 1), (0.78, 2)])
def test_centred_contacts(width, count):
    xs = frame.centred_contacts(1.0, 1.0 + width, 0.16, 0.07, 0.48)
    assert len(xs) == count
    assert sum(xs) / count == pytest.approx(1.0 + width / 2)


def test_centred_contacts_fail_on_narrow_activ():
    with pytest.raises(FrameError, match="holds no contact"):
        frame.centred_contacts(1.0, 1.299, 0.16, 0.07, 0.48)


@pytest.mark.parametrize("pitch", [0.0, -0.48])
def test_contacts_fail_on_bad_pitch(pitch):
    with pytest.raises(FrameError, match="pitch"):
        frame.pitch_contacts(0.0, 2.0, 0.24, pitch, 0.16)
    with pytest.raises(FrameError, match="pitch"):
        frame.centred_contacts(0.0, 2.0, 0.16, 0.07, pitch)


# width

@pytest.mark.parametrize("island, nmos, width", [(19.0, 17.0, 21.1), (17.0, 19.0, 19.92)])
def test_least_width_takes_the_greater_clearance(island, nmos, width):
    assert frame.least_width(TEMPLATE, island, nmos) == pytest.approx(width)


def test_least_width_of_either_alone():
    assert frame.least_width(TEMPLATE, island_right=19.0) == pytest.approx(21.1)
    assert frame.least_width(TEMPLATE, thick_nmos_right=19.0) == pytest.approx(19.92)
    with pytest.raises(FrameError):
        frame.least_width(TEMPLATE)


# rails, ties and wells

def test_frame_of_a_cell_without_island():
    cell = Cell("thin", 4.8)
    frame.frame(cell)
    (well,) = boxes(cell, "NWell")
    assert (well.left, well.right) == pytest.approx((-0.24, 5.04))
    assert (well.bottom, well.top) == pytest.approx((1.75, 7.56 - 1.75))
    tie = [box for box in boxes(cell, "Activ") if 1 < box.bottom < 7]
    assert len(tie) == 1
    assert (tie[0].left, tie[0].right) == pytest.approx((0.0, 4.8))
    psd = [box for box in boxes(cell, "pSD") if 1 < box.bottom < 7]
    assert [box.right for box in psd] == pytest.approx([4.87, 4.87])
    # ten contacts under each rail on the kit's pitch
    assert len(boxes(cell, "Cont")) == 30


def test_frame_with_the_well_ended_inside():
    cell = Cell("shifter", 9.6)
    frame.frame(cell, well_right=3.0, psd_right=2.5)
    (well,) = boxes(cell, "NWell")
    assert well.right == pytest.approx(3.0)
    tie = [box for box in boxes(cell, "Activ") if 1 < box.bottom < 7]
    assert tie[0].right == pytest.approx(3.0 - 0.24)
    psd = [box for box in boxes(cell, "pSD") if 1 < box.bottom < 7]
    assert [box.right for box in psd] == pytest.approx([2.5, 2.5])


def test_frame_fails_without_one_vdd_rail():
    template = load_template()
    template["rails"]["lines"][1]["net"] = "VSS"
    cell = Cell("rails", 4.8, template=template)
    with pytest.raises(FrameError, match="VDD"):
        frame.frame(cell)


def test_island_encloses_its_rightmost_pmos():
    cell = Cell("island", 9.6)
    devices = [SimpleNamespace(name="P1", kind="pmosHV", box=db.DBox(5, 4.2, 7, 6)),
               SimpleNamespace(name="P2", kind="pmosHV", box=db.DBox(6, 4.2, 8, 6)),
               SimpleNamespace(name="N1", kind="nmosHV", box=db.DBox(5, 1, 9, 2))]
    for order in (devices, devices[::-1]):
        island = frame.Island(cell, 4.0, 4.18, 6.52)
        assert island.pmos_x == pytest.approx(4.62)
        assert island.enclose(order) == pytest.approx(8.62)
    well = island.draw()
    assert (well.bottom, well.top) == pytest.approx((4.18 - 0.62, 6.52 + 0.62))


def test_island_fails_before_it_encloses():
    with pytest.raises(FrameError, match="encloses no devices"):
        frame.Island(Cell("island", 9.6), 4.0, 4.18, 6.52).draw()


def test_ntap_keeps_clear_of_psd():
    cell = Cell("tie", 9.6)
    cell.rect("pSD", 0.0, 0.0, 9.6, 5.0)
    join = db.DBox(5.0, 4.0, 5.16, 6.0)
    tie = frame.ntap(cell, db.DBox(4.0, 4.5, 6.0, 6.0), join)
    assert tie.bottom == pytest.approx(5.0 + 0.18)
    assert tie.height() == pytest.approx(0.3)
    assert len(boxes(cell, "Cont")) == 4
    (metal,) = boxes(cell, "Metal1", merged=True)
    assert metal.left <= join.left and metal.right >= join.right


def test_ntap_in_a_room_just_tall_enough():
    cell = Cell("tie", 9.6)
    cell.rect("pSD", 0.0, 0.0, 9.6, 5.0)
    tie = frame.ntap(cell, db.DBox(4.0, 4.5, 6.0, 5.48), db.DBox(5.0, 4.0, 5.16, 6.0))
    assert tie.top == pytest.approx(5.48)


@pytest.mark.parametrize("top", [5.47, 5.2])
def test_ntap_fails_without_room(top):
    cell = Cell("tie", 9.6)
    cell.rect("pSD", 0.0, 0.0, 9.6, 5.0)
    with pytest.raises(FrameError, match="no room"):
        frame.ntap(cell, db.DBox(4.0, 4.5, 6.0, top), db.DBox(5.0, 4.0, 5.16, 6.0))
