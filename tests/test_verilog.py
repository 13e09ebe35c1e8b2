import re

import pytest

from conftest import case
from duqshift import corners, verilog


def _swapped(tmp_path):
    """The case library with its two cells in the other order."""
    text = open(case("specify_two_cells.lib")).read()
    head, rest = text.split("  cell (duq_case_a)", 1)
    cell_a, cell_b = rest.split("  cell (duq_case_b)", 1)
    cell_b, tail = cell_b.rsplit("}\n", 1)
    path = tmp_path / "swapped.lib"
    path.write_text(head + "  cell (duq_case_b)" + cell_b + "  cell (duq_case_a)" + cell_a +
                    tail.rstrip() + "}\n")
    return str(path)


def _delays(text):
    return {(match.group(1), match.group(2)): (float(match.group(3)), float(match.group(4)))
            for match in re.finditer(r"\((\w+) => (\w+)\) = \(([\d.e-]+), ([\d.e-]+)\);", text)}


@pytest.mark.parametrize("order", ["as written", "swapped"])
def test_each_delay_is_the_entry_it_names(tmp_path, order):
    path = case("specify_two_cells.lib") if order == "as written" else _swapped(tmp_path)
    library = corners.read_liberty(path)
    block_a = verilog.specify_block(library, "duq_case_a", "case")
    block_b = verilog.specify_block(library, "duq_case_b", "case")
    # entry 3, 3 of each table, rise first; the arcs of duq_case_b are listed B before A
    assert _delays(block_a) == {("A", "X"): (0.133, 0.233)}
    assert _delays(block_b) == {("A", "Y"): (0.333, 0.433), ("B", "Y"): (0.533, 0.633)}
    assert "input slew 0.08 ns, load 0.008 pF" in block_b


def test_rewrite_replaces_the_generated_block():
    library = corners.read_liberty(case("specify_two_cells.lib"))
    text = verilog.rewrite(open(case("specify_model.v")).read(), library, "duq_case_b", "case")
    assert "9.9" not in text
    assert _delays(text) == {("A", "Y"): (0.333, 0.433), ("B", "Y"): (0.533, 0.633)}
    assert text.startswith("module duq_case_b") and text.rstrip().endswith("endmodule")


def test_model_without_a_generated_block_fails():
    library = corners.read_liberty(case("specify_two_cells.lib"))
    with pytest.raises(verilog.VerilogError, match="no generated specify block"):
        verilog.rewrite("module duq_case_b (input A, input B, output Y);\nendmodule\n",
                        library, "duq_case_b", "case")


def test_model_with_two_generated_blocks_fails():
    library = corners.read_liberty(case("specify_two_cells.lib"))
    text = open(case("specify_model.v")).read()
    block = text[text.index("    // specify"):text.index("endmodule")]
    with pytest.raises(verilog.VerilogError, match="two generated"):
        verilog.rewrite(text.replace(block, block + block), library, "duq_case_b", "case")


def test_missing_cell_fails():
    library = corners.read_liberty(case("specify_two_cells.lib"))
    with pytest.raises(verilog.VerilogError, match="no cell duq_case_c"):
        verilog.specify_block(library, "duq_case_c", "case")


def test_garbled_or_small_table_fails(tmp_path):
    text = open(case("specify_two_cells.lib")).read()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace("0.133,", "0.1x3,"))
    with pytest.raises(verilog.VerilogError, match="not a list of numbers"):
        verilog.specify_block(corners.read_liberty(str(garbled)), "duq_case_a", "case")
    small = tmp_path / "small.lib"
    small.write_text(text.replace('"0.130, 0.131, 0.132, 0.133, 0.134", \\\n', "", 1))
    with pytest.raises(verilog.VerilogError):
        verilog.specify_block(corners.read_liberty(str(small)), "duq_case_a", "case")
