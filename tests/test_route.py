from types import SimpleNamespace

import klayout.db as db
import pytest

from duqshift.draw import Cell
from duqshift.route import RouteError, Router


def boxes(cell, layer):
    dbu = cell.layout.dbu
    return sorted((polygon.bbox().to_dtype(dbu) for polygon in cell.region(layer).each()),
                  key=lambda box: (box.left, box.bottom))


def router(devices=None):
    cell = Cell("wiring", 4.8)
    return cell, Router(cell, devices)


def test_least_stub_from_the_template():
    cell, route = router()
    # Mn.d 0.144 um2 on a 0.2 um wire, less the two half-width ends
    assert route.least == pytest.approx(0.144 / 0.2 - 0.2)


def test_short_stub_lengthened_to_least_area():
    cell, route = router()
    wire = route.metal2(1.0, 1.0, 1.1)
    assert wire.bottom == pytest.approx(0.9)
    assert wire.width() * wire.height() == pytest.approx(0.144)


def test_short_stub_lengthened_downwards():
    cell, route = router()
    wire = route.metal2(1.0, 1.0, 1.1, up=False)
    assert wire.top == pytest.approx(1.2)
    assert wire.width() * wire.height() == pytest.approx(0.144)


@pytest.mark.parametrize("length", [0.52, 0.6])
def test_long_stub_kept(length):
    cell, route = router()
    wire = route.metal2(1.0, 1.0, 1.0 + length)
    assert (wire.bottom, wire.top) == pytest.approx((0.9, 1.1 + length))


def test_land_puts_vias_on_terminal_and_track():
    cell, route = router()
    assert route.land(1.2, 0.7, 2.94) == 1.2
    (via1,), (via2,) = boxes(cell, "Via1"), boxes(cell, "Via2")
    assert (via1.center().x, via1.center().y) == pytest.approx((1.2, 0.7))
    assert (via2.center().x, via2.center().y) == pytest.approx((1.2, 2.94))


@pytest.mark.parametrize("xs", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0]])
def test_trunk_spans_every_landing(xs):
    cell, route = router()
    trunk = route.trunk(2.94, xs)
    assert (trunk.left, trunk.right) == pytest.approx((0.9, 3.1))


def test_riser_spans_pads_and_tracks():
    cell, route = router()
    wire = route.riser(2.0, (3.23, 6.13), (2.94, 5.46))
    assert (wire.bottom, wire.top) == pytest.approx((2.84, 6.23))
    assert len(boxes(cell, "Via1")) == 2
    assert len(boxes(cell, "Via2")) == 2


def test_jumper_joins_strip_centres():
    cell, route = router()
    wire = route.jumper((db.DBox(3.0, 4.0, 3.16, 6.0), db.DBox(1.0, 4.0, 1.16, 6.0)), 5.0)
    assert (wire.left, wire.right) == pytest.approx((0.98, 3.18))
    assert len(boxes(cell, "Via1")) == 2


@pytest.mark.parametrize("y", [5.0, 5.0025, 4.9975])
def test_jumper_encloses_its_vias_off_the_grid(y):
    # a strip's middle lies half a grid off when its width is an odd number of grid steps
    cell, route = router()
    route.jumper((db.DBox(1.0, 4.0, 1.16, 6.0), db.DBox(3.0, 4.0, 3.16, 6.0)), y)
    enclosure = round(cell.rules["Vn_c"] / cell.layout.dbu)
    vias = cell.region("Via1")
    assert vias.count() == 2
    assert (vias.sized(enclosure) - cell.region("Metal2")).is_empty()


def device(gate_length):
    gate = db.DBox(2.0, 4.2, 2.0 + gate_length, 5.0)
    return SimpleNamespace(name="M1", gates=[gate], box=db.DBox(1.5, 4.3, 3.5, 4.9))


@pytest.mark.parametrize("edge", [-1, 1])
def test_gate_pad_flush_with_a_wide_gate(edge):
    cell, route = router({"M1": device(0.5)})
    x, y = route.gate_pad("M1", 3.23, edge=edge)
    assert y == pytest.approx(3.23)
    assert x == pytest.approx(2.25 + edge * (0.25 - 0.15))


@pytest.mark.parametrize("length", [0.13, 0.29])
def test_gate_pad_refuses_an_edge_on_a_narrow_gate(length):
    cell, route = router({"M1": device(length)})
    with pytest.raises(RouteError, match="narrower"):
        route.gate_pad("M1", 3.23, edge=1)
    x, y = route.gate_pad("M1", 3.23)
    assert x == pytest.approx(2.0 + length / 2)


def test_vddh_pin_stack():
    cell, route = router()
    route.vddh_pin(6.85, 9.0)
    vias = cell.template["vddh_pin"]["vias"]["1"]
    for cut in ("Via1", "Via2", "Via3"):
        assert len(boxes(cell, cut)) == vias
    (bar,) = boxes(cell, "Metal4.pin")
    assert (bar.bottom, bar.top) == pytest.approx((0.6, 7.56 - 0.6))


def test_vddh_pin_fails_on_unknown_drive():
    cell, route = router()
    with pytest.raises(RouteError, match="drive 3"):
        route.vddh_pin(6.85, 9.0, drive=3)


@pytest.mark.parametrize("right", [3.98, 2.0])
def test_vddh_pin_fails_on_a_strap_left_of_the_bar(right):
    cell, route = router()
    with pytest.raises(RouteError, match="left of its pin bar"):
        route.vddh_pin(6.85, right)


def test_straps_fail_on_an_unplaced_device():
    cell = Cell("wiring", 4.8)
    placer = SimpleNamespace(strips={"M1": ("VSS", "X")}, placed={})
    with pytest.raises(RouteError, match="M1"):
        Router(cell, placer).straps({"VSS": 0.0})


def test_metal2_keeps_half_its_spacing_from_the_bottom_and_top_edges():
    cell, route = router()
    height = cell.template["site"]["height"]
    # Mn.b 0.21 um, so a wire end stays 0.105 um from each edge
    low = route.metal2(1.0, 0.3, 0.4, up=False)
    assert low.bottom == pytest.approx(0.105)
    assert low.width() * low.height() == pytest.approx(0.144)
    high = route.metal2(2.0, height - 0.4, height - 0.3)
    assert high.top == pytest.approx(height - 0.105)


def test_metal2_past_the_edge_fails():
    cell, route = router()
    with pytest.raises(RouteError, match="nearer than half its spacing"):
        route.metal2(1.0, 0.1, 0.5)


def fingers():
    gates = [db.DBox(1.0, 0.48, 1.13, 0.85), db.DBox(1.51, 0.48, 1.64, 0.85)]
    return SimpleNamespace(name="M4_M3", gates=gates, box=db.DBox(0.8, 0.48, 1.8, 0.85))


def test_finger_pad_leaves_the_other_finger_alone():
    cell, route = router({"M4_M3": fingers()})
    x, y = route.finger_pad("M4_M3", 1, 1.18)
    assert (x, y) == pytest.approx((1.575, 1.18))
    poly = boxes(cell, "GatPoly")
    assert all(box.left >= 1.425 - 1e-9 for box in poly)
    # the finger runs up from its end to the pad's top
    assert any(box.bottom == pytest.approx(0.85) and box.top == pytest.approx(1.33)
               for box in poly)


@pytest.mark.parametrize("x", [1.13 + 0.15 + 0.01, 1.0 - 0.15 - 0.01])
def test_finger_pad_must_touch_its_gate(x):
    cell, route = router({"M4_M3": fingers()})
    with pytest.raises(RouteError, match="misses gate 0"):
        route.finger_pad("M4_M3", 0, 1.18, x)


def strip_device(name, y):
    strips = [db.DBox(1.0, y, 1.16, y + 0.37), db.DBox(1.51, y, 1.67, y + 0.37)]
    return SimpleNamespace(name=name, strips=strips)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_rails_take_each_strip_to_the_nearest_rail(order):
    cell = Cell("wiring", 4.8)
    devices = {"low": strip_device("low", 0.48), "high": strip_device("high", 6.71)}
    placer = SimpleNamespace(strips={name: ("VSS", "X") for name in order},
                             placed={name: devices[name] for name in order})
    Router(cell, placer).rails()
    metal = boxes(cell, "Metal1")
    assert [box.bottom for box in metal] == pytest.approx([0.0, 6.71])
    assert [box.top for box in metal] == pytest.approx([0.85, 7.56])


def test_rails_fail_on_a_net_without_a_rail():
    cell = Cell("wiring", 4.8)
    placer = SimpleNamespace(strips={"M1": ("VDDH", "X")}, placed={"M1": strip_device("M1", 0.48)})
    with pytest.raises(RouteError, match="no VDDH rail"):
        Router(cell, placer).rails(nets=("VDDH",))


def test_pin_bar_is_a_pad_high_and_labelled():
    cell, route = router()
    box = route.pin("A", 1.18, 0.375, 1.065)
    assert (box.bottom, box.top) == pytest.approx((1.03, 1.33))
    assert boxes(cell, "Metal1.pin") == [box]
    assert route.free_tracks(box) == [0.48, 0.96]


@pytest.mark.parametrize("left, right, crossed", [(0.375, 1.065, [0.48, 0.96]),
                                                  (0.38, 1.065, [0.96]),
                                                  (0.375, 1.06, [0.48])])
def test_free_tracks_need_room_for_a_via(left, right, crossed):
    cell, route = router()
    assert route.free_tracks(route.pin("A", 1.18, left, right)) == crossed


# a riser 0.21 um (Mn.b) clear of the track's wire leaves it free, 0.205 um does not
@pytest.mark.parametrize("gap, free", [(0.21, [0.48, 0.96]), (0.205, [0.48])])
def test_free_tracks_keep_metal2_spacing(gap, free):
    cell, route = router()
    box = route.pin("A", 1.18, 0.375, 1.065)
    x = 0.96 + 0.1 + gap + 0.1
    cell.wire("Metal2", x, 0.5, x, 3.0)
    assert route.free_tracks(box) == free


@pytest.mark.parametrize("bottom, free", [(1.33 + 0.21 + 0.1, [0.48, 0.96]),
                                          (1.33 + 0.205 + 0.1, [0.48])])
def test_free_tracks_only_over_the_pin(bottom, free):
    cell, route = router()
    box = route.pin("A", 1.18, 0.375, 1.065)
    cell.wire("Metal2", 0.96, bottom, 0.96, 3.0)
    assert route.free_tracks(box) == free


def test_check_pins_fails_on_one_free_track():
    cell, route = router()
    route.pin("ISO", 1.18, 0.375, 1.065)
    route.check_pins()
    route.pin("A", 1.18, 1.335, 1.6)
    with pytest.raises(RouteError, match="pin A has 1 free"):
        route.check_pins()


def test_short_stub_lengthened_about_its_middle():
    cell, route = router()
    wire = route.metal2(1.0, 1.0, 1.0, up=None)
    assert (wire.bottom + wire.top) / 2 == pytest.approx(1.0)
    assert wire.width() * wire.height() == pytest.approx(0.144)
