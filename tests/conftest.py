import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)


def case(name):
    return os.path.join(CASES, name)


def write_gds(path, layers, cells, order=None):
    """A GDS with one cell for each entry of cells, made in the order given."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    for name in order or list(cells):
        cell = layout.create_cell(name)
        for layer, shapes in cells[name].items():
            index = layout.layer(*layers[layer])
            for shape in shapes:
                if isinstance(shape, dict):
                    text = db.DText(shape["text"], db.DTrans(db.DVector(shape["x"], shape["y"])))
                    cell.shapes(index).insert(text)
                else:
                    cell.shapes(index).insert(db.DBox(*shape))
    layout.write(str(path))
    return str(path)


@pytest.fixture
def nwell_case():
    with open(case("nwell_cells.json")) as handle:
        return json.load(handle)
