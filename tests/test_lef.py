import copy
import json
import re

import pytest

from conftest import case, write_gds
from duqshift import lef


@pytest.fixture
def cell():
    with open(case("lef_cell.json")) as handle:
        return json.load(handle)


def pins_of(lines):
    """Layer and rectangles of each PIN, and those of OBS, from LEF lines."""
    found, current, layer = {}, None, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            current = words[1]
        elif words[0] == "OBS":
            current = "OBS"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            found.setdefault(current, []).append((layer, tuple(float(v) for v in words[1:5])))
        elif words[0] == "END" and len(words) > 1 and words[1] == current:
            current = None
    return found


def test_each_pin_is_on_its_own_net_metal(tmp_path, cell):
    gds = write_gds(tmp_path / "c.gds", cell["layers"], cell["cells"])
    lines = lef.abstract(gds, case("lef_cell.cdl"), "duq_case", "duq_double")
    pins = pins_of(lines)
    assert pins["A"] == [("Metal1", (0.2, 1.5, 0.9, 1.8))]
    assert pins["X"] == [("Metal1", (1.0, 2.0, 1.7, 2.3))]
    assert pins["VDDH"] == [("Metal4", (0.5, 0.6, 1.18, 6.96))]
    assert sorted(pins["VSS"]) == [("Metal1", (0, -0.22, 1.92, 0.22)),
                                   ("Metal1", (0, 7.34, 1.92, 7.78))]
    assert pins["VDD"] == [("Metal1", (0, 3.56, 1.92, 4.0))]
    assert sorted(pins["OBS"]) == [("Metal1", (0.3, 3.0, 0.6, 3.3)),
                                   ("Metal2", (0.3, 2.9, 0.6, 4.5))]
    text = "\n".join(lines)
    assert "SIZE 1.92 BY 7.56 ;" in text
    assert re.search(r"PIN A\n\s+DIRECTION INPUT ;\n\s+USE SIGNAL ;", text)
    assert re.search(r"PIN X\n\s+DIRECTION OUTPUT ;", text)
    assert re.search(r"PIN VDDH\n\s+DIRECTION INOUT ;\n\s+USE POWER ;", text)
    assert re.search(r"PIN VSS\n\s+DIRECTION INOUT ;\n\s+USE GROUND ;\n\s+SHAPE ABUTMENT ;", text)


def test_swapped_labels_move_the_pins(tmp_path, cell):
    texts = cell["cells"]["duq_case"]["Metal1.text"]
    texts[0]["text"], texts[1]["text"] = "X", "A"
    gds = write_gds(tmp_path / "c.gds", cell["layers"], cell["cells"])
    pins = pins_of(lef.abstract(gds, case("lef_cell.cdl"), "duq_case", "duq_double"))
    assert pins["X"] == [("Metal1", (0.2, 1.5, 0.9, 1.8))]
    assert pins["A"] == [("Metal1", (1.0, 2.0, 1.7, 2.3))]


def test_label_without_pin_shape_fails(tmp_path, cell):
    broken = copy.deepcopy(cell)
    broken["cells"]["duq_case"]["Metal1.pin"].pop(0)
    gds = write_gds(tmp_path / "c.gds", broken["layers"], broken["cells"])
    with pytest.raises(lef.LefError, match="label A"):
        lef.abstract(gds, case("lef_cell.cdl"), "duq_case", "duq_double")


def test_pin_shape_without_label_fails(tmp_path, cell):
    broken = copy.deepcopy(cell)
    broken["cells"]["duq_case"]["Metal1.text"].pop(0)
    gds = write_gds(tmp_path / "c.gds", broken["layers"], broken["cells"])
    with pytest.raises(lef.LefError, match="without a label"):
        lef.abstract(gds, case("lef_cell.cdl"), "duq_case", "duq_double")


def test_label_of_no_port_fails(tmp_path, cell):
    broken = copy.deepcopy(cell)
    broken["cells"]["duq_case"]["Metal1.text"][0]["text"] = "B"
    gds = write_gds(tmp_path / "c.gds", broken["layers"], broken["cells"])
    with pytest.raises(lef.LefError, match="no port"):
        lef.abstract(gds, case("lef_cell.cdl"), "duq_case", "duq_double")


def test_port_without_pin_fails(tmp_path, cell):
    broken = copy.deepcopy(cell)
    del broken["cells"]["duq_case"]["Metal4.text"]
    del broken["cells"]["duq_case"]["Metal4.pin"]
    gds = write_gds(tmp_path / "c.gds", broken["layers"], broken["cells"])
    with pytest.raises(lef.LefError, match="VDDH has no pin"):
        lef.abstract(gds, case("lef_cell.cdl"), "duq_case", "duq_double")


def test_cdl_without_port_list_fails(tmp_path, cell):
    gds = write_gds(tmp_path / "c.gds", cell["layers"], cell["cells"])
    with pytest.raises(lef.LefError, match="PININFO"):
        lef.abstract(gds, case("lef_cell_no_pininfo.cdl"), "duq_case", "duq_double")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError):
        lef.abstract(str(tmp_path / "none.gds"), case("lef_cell.cdl"), "duq_case", "duq_double")
