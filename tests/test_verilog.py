import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, case
from duqshift import corners, library, verilog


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


# clocked cells

def _edges(text):
    return {(match.group(1), match.group(2), match.group(3), match.group(4)):
            (float(match.group(5)), float(match.group(6))) for match in re.finditer(
                r"\((posedge|negedge) (\w+) => \((\w+) : (.+?)\)\) = \(([\d.e-]+), "
                r"([\d.e-]+)\);", text)}


def test_edge_arcs_name_their_edge_and_data():
    library = corners.read_liberty(case("specify_clocked.lib"))
    block = verilog.specify_block(library, "duq_case_ring", "case")
    # The pulse width group carries no path. Q shows IQ and takes its next state R; R shows the
    # complement of IR, whose next state is !Q, so R takes Q.
    assert _edges(block) == {("posedge", "CLK", "Q", "R"): (0.133, 0.233),
                             ("negedge", "CLK", "R", "Q"): (0.333, 0.433)}
    assert "0.05" not in block


@pytest.mark.parametrize("old, new, output, data", [
    ('function : "IQ";', 'function : "IQN";', "Q", "!R"),
    ('next_state : "!Q";', 'next_state : "Q | R";', "R", "!(Q | R)")])
def test_an_output_that_shows_the_complement_takes_the_inverted_next_state(tmp_path, old, new,
                                                                           output, data):
    path = tmp_path / "complement.lib"
    path.write_text(open(case("specify_clocked.lib")).read().replace(old, new))
    block = verilog.specify_block(corners.read_liberty(str(path)), "duq_case_ring", "case")
    assert {(edge[2], edge[3]) for edge in _edges(block)} >= {(output, data)}


@pytest.mark.parametrize("old, new, words", [
    ('next_state : "!Q";', "", "has no next_state"),
    ('next_state : "!Q";', "next_state : \"Q'\";", "cannot write next_state"),
    ("ff (IQ, IQN)", "ff (IP, IPN)", "no single ff holds IQ"),
    ("timing_type : falling_edge;", "timing_type : setup_rising;", "timing_type setup_rising")])
def test_clocked_arc_that_cannot_be_written_fails(tmp_path, old, new, words):
    path = tmp_path / "garbled.lib"
    path.write_text(open(case("specify_clocked.lib")).read().replace(old, new))
    with pytest.raises(verilog.VerilogError, match=words):
        verilog.specify_block(corners.read_liberty(str(path)), "duq_case_ring", "case")


def test_divider_model_follows_the_liberty_cycle(tmp_path):
    # the model powers up at 0 and takes each edge as the flip-flops of library.py do
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    cell = library.cell("duq_div2q_1")
    windows = library.cycle(cell)
    bench = tmp_path / "bench.v"
    bench.write_text(
        "`timescale 1ns/1ps\nmodule bench;\n    reg CLK = 1'b0;\n    wire Q0, Q90, Q180, Q270;\n"
        "    duq_div2q_1 dut (.CLK(CLK), .Q0(Q0), .Q90(Q90), .Q180(Q180), .Q270(Q270));\n"
        "    initial begin\n        #5 $display(\"LEVELS %b%b%b%b\", Q0, Q90, Q180, Q270);\n"
        f"        repeat ({2 * len(windows)}) begin\n            #5 CLK = ~CLK;\n"
        "            #5 $display(\"LEVELS %b%b%b%b\", Q0, Q90, Q180, Q270);\n        end\n"
        "        $finish;\n    end\nendmodule\n")
    model = os.path.join(ROOT, "verilog", "duq_div2q_1.v")
    for words in (["-o", "bench.vvp", model, str(bench)],
                  ["-DUSE_POWER_PINS", "-o", "powered.vvp", model]):
        compiled = subprocess.run(["iverilog", "-g2012", *words], cwd=tmp_path,
                                  capture_output=True, text=True)
        assert compiled.returncode == 0, compiled.stderr
        assert "warning" not in compiled.stderr.lower(), compiled.stderr
    ran = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    rows = re.findall(r"^LEVELS ([01xz]{4})$", ran.stdout, re.M)
    names = ["Q0", "Q90", "Q180", "Q270"]
    levels = [windows[0]["before"]] + [window["after"] for window in windows] * 2
    assert rows == ["".join(str(state[name]) for name in names) for state in levels]
