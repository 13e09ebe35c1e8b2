import copy
from types import SimpleNamespace

import klayout.db as db
import pytest

from duqshift.draw import load_template
from duqshift.place import Plan, PlanError, Row, Rows, rightmost, sites, track

TEMPLATE = load_template()


# vertical plan from the template

def test_plan_heights_by_hand():
    plan = Plan(TEMPLATE)
    # VDD rail 3.78 +- 0.22, contact pad 0.08 + 0.07
    assert plan.rail_low == pytest.approx(3.56)
    assert plan.pad_row == pytest.approx(3.56 - 0.18 - 0.15)
    # ThickGateOx at half of TGO.e (0.43) from the bottom edge, above the tie's 0.15 + 0.27
    assert plan.nmos_bottom == pytest.approx(0.43 + 0.34 + 0.18)
    assert plan.nmos_top == pytest.approx(3.23 - 0.15 - 0.18 - 0.18)
    assert plan.pad_low == pytest.approx(0.95 - 0.14 - 0.08)
    assert plan.pmos_bottom == pytest.approx(4.18)
    assert plan.pmos_top == pytest.approx(7.56 - 0.15 - 0.27 - 0.62)
    assert plan.strap == pytest.approx(6.52 + 0.18 + 0.15)
    assert plan.thin_nmos == pytest.approx(0.48)
    assert plan.thin_pmos_top == pytest.approx(3.3)


def test_plan_thin_column():
    plan = Plan(TEMPLATE)
    assert plan.thin_pad(0.7, 1.1) == pytest.approx(0.5 * (0.48 + 0.7 + 3.3 - 1.1))
    assert plan.mirror(plan.thin_nmos) == pytest.approx(7.08)
    pmos, nmos = plan.thin_rows(1.0, upper=True)
    assert (pmos.bottom, nmos.top) == (plan.mirror(3.3), plan.mirror(0.48))
    pmos, nmos = plan.thin_rows(1.0)
    assert (pmos.top, nmos.bottom) == (plan.thin_pmos_top, plan.thin_nmos)


def test_plan_thin_lanes_by_hand():
    plan = Plan(TEMPLATE)
    # M1.b 0.18 and a pad of 0.3 between 0.37 um of NMOS and 1.12 um of PMOS
    assert plan.thin_lanes(0.37, 1.12) == pytest.approx((0.48 + 0.37 + 0.33, 3.3 - 1.12 - 0.33))


@pytest.mark.parametrize("nmos, fits", [(0.56, True), (0.57, False)])
def test_plan_thin_lanes_need_a_pad_and_its_spacing(nmos, fits):
    plan = Plan(TEMPLATE)
    if fits:
        outer, inner = plan.thin_lanes(nmos, 1.12)
        assert inner - outer == pytest.approx(0.48)
    else:
        with pytest.raises(PlanError, match="two lanes"):
            plan.thin_lanes(nmos, 1.12)


def test_plan_fails_on_missing_rule():
    template = copy.deepcopy(TEMPLATE)
    del template["rules"]["M1_b"]
    with pytest.raises(PlanError, match="M1_b"):
        Plan(template)


@pytest.mark.parametrize("where, key, value", [("rules", "TGO_b", "0.27um"),
                                               ("ties", "activ_half", None),
                                               ("ties", "pmos_psd", [1.76]),
                                               ("ties", "pmos_psd", [1.76, "3.6"])])
def test_plan_fails_on_garbled_value(where, key, value):
    template = copy.deepcopy(TEMPLATE)
    template[where][key] = value
    with pytest.raises(PlanError, match=key):
        Plan(template)


# tracks and width

def test_track_positions():
    assert track(TEMPLATE, "Metal3", 7) == pytest.approx(7 * 0.42)
    assert track(TEMPLATE, "Metal2", 2) == pytest.approx(0.96)


def test_track_fails_on_missing_layer():
    with pytest.raises(PlanError, match="Metal9"):
        track(TEMPLATE, "Metal9", 1)


@pytest.mark.parametrize("edge, width", [(21.6, 21.6), (21.6 + 1e-7, 21.6), (21.601, 22.08),
                                         (0.1, 0.48)])
def test_width_rounds_up_to_sites(edge, width):
    assert sites(TEMPLATE, edge) == width


def test_rightmost_picks_greatest_in_either_order():
    first = SimpleNamespace(name="P1", kind="pmosHV", box=db.DBox(0, 0, 2, 1))
    second = SimpleNamespace(name="P2", kind="pmos", box=db.DBox(1, 0, 3, 1))
    nmos = SimpleNamespace(name="N1", kind="nmosHV", box=db.DBox(0, 0, 9, 1))
    assert rightmost([first, second, nmos], "pmos") == 3
    assert rightmost([nmos, second, first], "pmos") == 3


def test_rightmost_fails_without_that_kind():
    nmos = SimpleNamespace(name="N1", kind="nmosHV", box=db.DBox(0, 0, 9, 1))
    with pytest.raises(PlanError, match="no pmos"):
        rightmost([nmos], "pmos")


# rows

class FakePlacer:
    """Devices as plain boxes: Activ 1 um wide per finger, ThickGateOx 0.3 um around it."""

    REACH = 0.3

    def __init__(self, devices):
        self.devices = devices
        self.placed = {}
        self.cell = SimpleNamespace(rules={"Act_b": 0.21, "TGO_b": 0.27})

    def kind(self, name):
        return self.devices[name][0]

    def thick(self, name):
        return self.kind(name).endswith("HV")

    def oxide_reach(self, name):
        return self.REACH

    def place(self, name, x, bottom=None, top=None):
        kind, w, l, ng = self.devices[name]
        if top is not None:
            bottom = top - w / ng
        box = db.DBox(x, bottom, x + ng, bottom + w / ng)
        oxide = box.enlarged(db.DVector(self.REACH, self.REACH)) if self.thick(name) else None
        self.placed[name] = SimpleNamespace(name=name, kind=kind, box=box, oxide=oxide,
                                            thick=self.thick(name))
        return self.placed[name]


DEVICES = {"P1": ("pmosHV", 1.0, 0.5, 1), "N1": ("nmosHV", 2.0, 0.6, 2),
           "P2": ("pmosHV", 0.5, 0.5, 1), "N2": ("nmosHV", 0.3, 0.6, 1),
           "P3": ("pmos", 1.0, 0.13, 1), "N3": ("nmos", 0.5, 0.13, 1)}


def rows(pmos_x=0.0, nmos_x=0.0):
    placer = FakePlacer(DEVICES)
    return placer, Rows(placer, Row(pmos_x, bottom=4.0), Row(nmos_x, top=3.0))


def test_rows_align_at_bottom_and_top():
    placer, both = rows()
    pmos, nmos = both.column("P1", "N1")
    assert pmos.box.bottom == 4.0
    assert nmos.box.top == pytest.approx(3.0)
    assert nmos.box.height() == pytest.approx(1.0)


@pytest.mark.parametrize("pmos_x, nmos_x", [(1.0, 2.5), (2.5, 1.0)])
def test_column_stands_at_the_further_cursor(pmos_x, nmos_x):
    placer, both = rows(pmos_x, nmos_x)
    pmos, nmos = both.column("P2", "N2")
    assert pmos.box.left == nmos.box.left == 2.5


def test_lone_device_advances_its_own_row():
    placer, both = rows()
    both.fill([("pmos", "P1"), ("pmos", "P2"), ("nmos", "N2")])
    assert placer.placed["P2"].box.left == pytest.approx(1.21)
    assert placer.placed["N2"].box.left == 0.0
    columns = both.fill([("column", "P3", "N1")])
    assert columns == {"P3": "N1"}
    assert placer.placed["N1"].box.left == placer.placed["P3"].box.left


def test_thin_after_thick_keeps_oxide_space():
    placer, both = rows()
    both.lone("pmos", "P1")
    thin = both.lone("pmos", "P3")
    # oxide ends 0.3 right of Activ at 1.0, and TGO.b beyond that
    assert thin.box.left == pytest.approx(1.0 + 0.3 + 0.27)


@pytest.mark.parametrize("cursor, left", [(1.56, 1.57), (1.58, 1.58)])
def test_thin_after_thick_cursor_against_oxide(cursor, left):
    placer = FakePlacer(DEVICES)
    pmos = Row(0.0, bottom=4.0)
    both = Rows(placer, pmos, Row(0.0, top=3.0), gap=cursor - 1.0)
    both.lone("pmos", "P1")
    assert both.lone("pmos", "P3").box.left == pytest.approx(left)


def test_thick_after_thin_keeps_oxide_space():
    placer, both = rows()
    both.lone("nmos", "N3")
    thick = both.lone("nmos", "N2")
    assert thick.box.left == pytest.approx(1.0 + 0.27 + 0.3)
    assert thick.oxide.left == pytest.approx(1.0 + 0.27)


def test_rows_refuse_wrong_entries():
    placer, both = rows()
    with pytest.raises(PlanError, match="not for the nmos row"):
        both.fill([("nmos", "P1")])
    with pytest.raises(PlanError, match="no row"):
        both.fill([("middle", "P1")])


@pytest.mark.parametrize("bottom, top", [(None, None), (1.0, 2.0)])
def test_row_takes_one_alignment(bottom, top):
    with pytest.raises(PlanError):
        Row(0.0, bottom=bottom, top=top)
