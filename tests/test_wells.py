import copy
import json

import pytest

from conftest import case, write_gds
from duqshift import wells

NW_B1 = 1.80


@pytest.fixture
def pair():
    with open(case("wells_pair.json")) as handle:
        return json.load(handle)


def moved(shapes, dx):
    out = {}
    for layer, items in shapes.items():
        out[layer] = [dict(item, x=item["x"] + dx) if isinstance(item, dict)
                      else [item[0] + dx, item[1], item[2] + dx, item[3]] for item in items]
    return out


def cell_with_gap(pair, gap, swap=False, right_net=None, link_span=None):
    """Two wells gap apart; swap exchanges which net sits on the left."""
    left, right = copy.deepcopy(pair["left"]), copy.deepcopy(pair["right"])
    if swap:
        left, right = right, left
    if right_net is not None:
        right["Metal1.text"][0]["text"] = right_net
    shapes = {layer: list(items) for layer, items in left.items()}
    for layer, items in moved(right, 3 + gap).items():
        shapes.setdefault(layer, []).extend(items)
    # the PMOS drains of both wells share one wire, as the shifter's devices join its supplies
    span = link_span if link_span is not None else 3 + gap + 2.15
    shapes["Metal1"].append([2.15, 2.7, span, 2.9])
    return {"top": shapes}


def run(tmp_path, pair, cell):
    gds = write_gds(tmp_path / "wells.gds", pair["layers"], cell)
    return wells.check(gds, "top", NW_B1)


@pytest.mark.parametrize("swap", [False, True])
def test_gap_at_the_rule_passes(tmp_path, pair, swap):
    faults, closest, nets = run(tmp_path, pair, cell_with_gap(pair, 1.80, swap))
    assert faults == []
    assert closest[0] == pytest.approx(1.80)
    assert nets == ["HIGH", "LOW"]


@pytest.mark.parametrize("swap", [False, True])
def test_gap_just_under_the_rule_fails(tmp_path, pair, swap):
    # 3.0 um wells drawn 1.795 um apart: the reported gap is that hand value
    faults, closest, _ = run(tmp_path, pair, cell_with_gap(pair, 1.795, swap))
    assert len(faults) == 1
    distance, first, second = faults[0]
    assert distance == pytest.approx(1.795)
    assert {first, second} == {"HIGH", "LOW"}


def test_wells_of_one_net_are_not_judged(tmp_path, pair):
    faults, closest, nets = run(tmp_path, pair, cell_with_gap(pair, 1.0, right_net="LOW"))
    assert faults == [] and closest is None and nets == ["LOW"]


def test_unlabelled_well_is_undecided(tmp_path, pair):
    cell = cell_with_gap(pair, 1.80)
    cell["top"]["Metal1.text"] = cell["top"]["Metal1.text"][:1]
    with pytest.raises(wells.WellError, match="undecided"):
        run(tmp_path, pair, cell)


def test_cell_without_nwell_fails(tmp_path, pair):
    cell = cell_with_gap(pair, 1.80)
    del cell["top"]["NWell"]
    with pytest.raises(wells.WellError, match="no NWell"):
        run(tmp_path, pair, cell)


def test_missing_and_garbled_inputs_fail(tmp_path, pair):
    with pytest.raises(wells.WellError):
        wells.check(str(tmp_path / "none.gds"), "top", NW_B1)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(wells.WellError):
        wells.check(str(garbled), "top", NW_B1)
    gds = write_gds(tmp_path / "wells.gds", pair["layers"], cell_with_gap(pair, 1.8))
    with pytest.raises(wells.WellError, match="no cell"):
        wells.check(gds, "other", NW_B1)
