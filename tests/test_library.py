import pytest

from duqshift import library


def _cell(function, inputs):
    pins = {name: library.Pin("input", "VDD") for name in inputs}
    pins["Y"] = library.Pin("output", "VDD", function)
    return library.Cell("duq_case", 1, ("VDD", "VSS"), pins)


def _senses(cell):
    return {arc["related"]: (arc["sense"], arc["sides"]) for arc in library.arcs(cell)}


def test_buffer_is_positive():
    assert _senses(_cell("A", ["A"])) == {"A": ("positive_unate", [{}])}


@pytest.mark.parametrize("inputs", [["A", "B"], ["B", "A"]])
def test_nor_is_negative_with_the_other_input_low(inputs):
    assert _senses(_cell("!(A|B)", inputs)) == {"A": ("negative_unate", [{"B": 0}]),
                                                "B": ("negative_unate", [{"A": 0}])}


def test_library_nor25_falls_on_either_input():
    assert _senses(library.cell("duq_nor25_1")) == {"A": ("negative_unate", [{"B": 0}]),
                                                    "B": ("negative_unate", [{"A": 0}])}


def test_isolation_and_gate_sensitises_each_input():
    senses = _senses(_cell("A&!ISO", ["A", "ISO"]))
    assert senses == {"A": ("positive_unate", [{"ISO": 0}]),
                      "ISO": ("negative_unate", [{"A": 1}])}


def test_exclusive_or_is_non_unate_in_every_side_state():
    senses = _senses(_cell("A^B", ["A", "B"]))
    assert senses["A"] == ("non_unate", [{"B": 0}, {"B": 1}])
    arc = library.arcs(_cell("A^B", ["A", "B"]))[0]
    assert arc["positive"] == [True, False]


def test_input_that_never_matters_has_no_arc():
    assert _senses(_cell("A", ["A", "B"])) == {"A": ("positive_unate", [{"B": 0}, {"B": 1}])}


@pytest.mark.parametrize("function, words", [("A &", "not a Liberty expression"),
                                             ("A + B", "cannot read"),
                                             ("A & C", "C, which is no input")])
def test_garbled_function_fails(function, words):
    with pytest.raises(library.LibraryError, match=words):
        library.arcs(_cell(function, ["A", "B"]))


def test_output_without_function_fails():
    with pytest.raises(library.LibraryError, match="no function"):
        library.arcs(_cell("", ["A"]))


def test_unknown_cell_fails():
    with pytest.raises(library.LibraryError, match="no cell duq_none"):
        library.cell("duq_none")


def test_library_cells_reference_the_kit_buffer_of_their_drive():
    assert library.cell("duq_lsup_1").reference() == "sg13g2_buf_1"
