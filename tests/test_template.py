import json
import os

import pytest

from conftest import ROOT, case, write_gds
from duqshift import kit


# technology LEF

def test_tech_lef_reads_layers():
    layers = kit.read_tech_lef(case("tech_good.lef"), ["Metal1", "Metal2"])
    assert layers["Metal1"] == {"direction": "horizontal", "pitch": 0.42, "offset": 0.0,
                                "width": 0.16}
    assert layers["Metal2"]["direction"] == "vertical"
    assert layers["Metal2"]["pitch"] == 0.48


@pytest.mark.parametrize("name", ["tech_garbled_pitch.lef", "tech_no_offset.lef",
                                  "tech_bad_direction.lef", "no_such.lef"])
def test_tech_lef_fails_on_bad_input(name):
    with pytest.raises(kit.KitError):
        kit.read_tech_lef(case(name), ["Metal1", "Metal2"])


def test_tech_lef_fails_on_missing_layer():
    with pytest.raises(kit.KitError, match="Metal3"):
        kit.read_tech_lef(case("tech_good.lef"), ["Metal1", "Metal3"])


def test_tech_lef_refuses_a_cut_layer():
    with pytest.raises(kit.KitError, match="not a routing layer"):
        kit.read_tech_lef(case("tech_good.lef"), ["Via1"])


# cell LEF

def test_cell_lef_site_and_rails():
    assert kit.read_site(case("cells_good.lef"), "CoreSite") == (0.48, 3.78)
    macros = kit.read_macros(case("cells_good.lef"))
    assert set(macros) == {"cell_a", "cell_b"}
    assert kit.rail_width(macros, 3.78) == 0.44


@pytest.mark.parametrize("name", ["cells_garbled_rect.lef", "cells_no_size.lef", "no_such.lef"])
def test_cell_lef_fails_on_bad_input(name):
    with pytest.raises(kit.KitError):
        kit.read_macros(case(name))


def test_cell_lef_fails_without_site():
    with pytest.raises(kit.KitError, match="no SITE CoreSite"):
        kit.read_site(case("cells_no_site.lef"), "CoreSite")


def test_rail_widths_must_agree():
    macros = kit.read_macros(case("cells_rails_disagree.lef"))
    with pytest.raises(kit.KitError, match="disagree"):
        kit.rail_width(macros, 3.78)


# kit GDS

@pytest.mark.parametrize("order", [["cell_a", "cell_b"], ["cell_b", "cell_a"]])
def test_worst_reach_wins_in_either_order(tmp_path, nwell_case, order):
    # cell_b reaches 0.305 um past its side, just past the 0.30 of the kit's worst cell
    gds = write_gds(tmp_path / "cells.gds", nwell_case["layers"], nwell_case["cells"], order)
    envelope = kit.nwell_envelope(gds, nwell_case["widths"])
    assert envelope["reach"] == pytest.approx(0.305)
    assert envelope["reach_cells"] == ["cell_b"]
    assert envelope["bottom"] == pytest.approx(1.595)
    assert envelope["top"] == pytest.approx(4.17)


@pytest.mark.parametrize("order", [["cell_a", "cell_b"], ["cell_b", "cell_a"]])
def test_highest_edge_nplus_wins_in_either_order(tmp_path, nwell_case, order):
    gds = write_gds(tmp_path / "cells.gds", nwell_case["layers"], nwell_case["cells"], order)
    found = kit.edge_nplus_top(gds, nwell_case["widths"], 3.78, 0.55)
    assert found == {"top": pytest.approx(1.45), "cells": ["cell_b"]}


def test_gds_without_nwell_fails(tmp_path, nwell_case):
    cells = {"cell_bare": nwell_case["cells"]["cell_bare"]}
    gds = write_gds(tmp_path / "bare.gds", nwell_case["layers"], cells)
    with pytest.raises(kit.KitError, match="no NWell"):
        kit.nwell_envelope(gds, nwell_case["widths"])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.nwell_envelope(str(tmp_path / "none.gds"), {"cell_a": 1.44})


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream")
    with pytest.raises(kit.KitError):
        kit.nwell_envelope(str(garbled), {"cell_a": 1.44})


# the committed template

@pytest.fixture(scope="module")
def template():
    with open(os.path.join(ROOT, "template", "duq_template.json")) as handle:
        return json.load(handle)


def test_island_clearance_by_hand(template):
    # NW.b1 is 1.80 um of PWell between wells of different nets, and the furthest kit well
    # reaches 0.30 um past its cell's side, so the island keeps 1.80 + 0.30 = 2.10 um
    assert template["rules"]["NW_b1"] == 1.80
    assert template["nwell_lv"]["reach"] == 0.30
    assert template["island"]["clearance"] == pytest.approx(2.10)


def test_template_site_is_two_kit_rows(template):
    assert template["site"]["height"] == pytest.approx(2 * 3.78)
    assert template["site"]["width"] == 0.48
    assert [line["net"] for line in template["rails"]["lines"]] == ["VSS", "VDD", "VSS"]
