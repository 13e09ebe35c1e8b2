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


# clocked cells

def _clocked(storage, pins=None):
    found = {"CLK": library.Pin("input", "VDD")}
    found.update(pins or {"Q": library.Pin("output", "VDD", "IQ")})
    return library.Cell("duq_case", 1, ("VDD", "VSS"), found, storage=tuple(storage))


def test_divider_arcs_take_the_edge_of_each_latch():
    arcs = library.arcs(library.cell("duq_div2q_1"))
    assert [(arc["output"], arc["related"], arc["timing_type"]) for arc in arcs] == [
        ("Q0", "CLK", "rising_edge"), ("Q90", "CLK", "falling_edge"),
        ("Q180", "CLK", "rising_edge"), ("Q270", "CLK", "falling_edge")]


def test_divider_cycle_moves_each_latch_on_its_own_edge():
    windows = library.cycle(library.cell("duq_div2q_1"))
    assert [(window["edge"], window["moved"]) for window in windows] == [
        ("rise", {"Q0": "rise", "Q180": "fall"}), ("fall", {"Q90": "rise", "Q270": "fall"}),
        ("rise", {"Q0": "fall", "Q180": "rise"}), ("fall", {"Q90": "fall", "Q270": "rise"})]
    # power-up: every state at 0 with the clock low, and the cycle ends there
    start = {"CLK": 0, "IQA": 0, "IQAN": 1, "IQB": 0, "IQBN": 1, "Q0": 0, "Q90": 0, "Q180": 1,
             "Q270": 1}
    assert windows[0]["before"] == start
    assert windows[-1]["after"] == start


def test_toggle_flip_flop_moves_on_rising_edges_only():
    cell = _clocked([library.Storage("IQ", "IQN", "CLK", "!Q", ("iq", "iq_n"))])
    windows = library.cycle(cell)
    assert [(window["edge"], window["moved"]) for window in windows] == [
        ("rise", {"Q": "rise"}), ("fall", {}), ("rise", {"Q": "fall"}), ("fall", {})]


def test_counter_bit_that_rises_twice_a_cycle_fails():
    cell = _clocked([library.Storage("IQ", "IQN", "CLK", "!Q", ("iq", "iq_n")),
                     library.Storage("IR", "IRN", "CLK", "R ^ Q", ("ir", "ir_n"))],
                    {"Q": library.Pin("output", "VDD", "IQ"),
                     "R": library.Pin("output", "VDD", "IR")})
    with pytest.raises(library.LibraryError, match="Q rises in 2 clock edges"):
        library.cycle(cell)


def test_cell_that_never_comes_back_fails():
    cell = _clocked([library.Storage("IQ", "IQN", "CLK", "Q | !Q", ("iq", "iq_n"))])
    with pytest.raises(library.LibraryError, match="never comes back"):
        library.cycle(cell)


@pytest.mark.parametrize("storage, pins, words", [
    (library.Storage("IQ", "IQN", "EN", "!Q", ("iq", "iq_n")), None, "not an input"),
    (library.Storage("IQ", "IQN", "CLK & EN", "!Q", ("iq", "iq_n")), None, "not an input"),
    (library.Storage("IQ", "IQN", "CLK", "!Q", ("iq", "iq_n")),
     {"Q": library.Pin("output", "VDD", "!IQ")}, "not the state of one flip-flop")])
def test_garbled_clocked_cell_fails(storage, pins, words):
    with pytest.raises(library.LibraryError, match=words):
        library.arcs(_clocked([storage], pins))


def test_clocked_cell_with_a_data_input_fails():
    cell = _clocked([library.Storage("IQ", "IQN", "CLK", "D", ("iq", "iq_n"))],
                    {"D": library.Pin("input", "VDD"), "Q": library.Pin("output", "VDD", "IQ")})
    with pytest.raises(library.LibraryError, match="its one clock as its only input"):
        library.cycle(cell)


def test_garbled_next_state_fails():
    cell = _clocked([library.Storage("IQ", "IQN", "CLK", "Q &", ("iq", "iq_n"))])
    with pytest.raises(library.LibraryError, match="not a Liberty expression"):
        library.cycle(cell)
