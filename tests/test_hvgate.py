import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, case
from duqshift import hvgate

# the lines that signoff reads as figures
FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")


def run(capsys, *paths):
    hvgate.main(list(paths))
    out, err = capsys.readouterr()
    return out.splitlines(), err


def checked(name):
    return hvgate.check([case(name)])["duq_lsup_1"]


def offenders(lines):
    return [line.split()[2] for line in lines]


def test_thin_gate_one_channel_from_vddh_is_found_and_one_behind_vdd_is_not(capsys):
    lines, err = run(capsys, case("hvgate_thin_gate.spice"))
    assert lines == ["duq_lsup_1 = 1", "offender duq_lsup_1 X2 sg13_lv_nmos: thin gate on n1"]
    assert "duq_lsup_1 nets at 3.3 V: n1 VDDH X" in err


def test_thin_drain_and_bulk_at_vddh_are_found():
    _, lines = checked("hvgate_thin_channel.spice")
    assert lines == ["offender duq_lsup_1 X2 sg13_lv_nmos: thin drain on n1",
                     "offender duq_lsup_1 X3 sg13_lv_pmos: thin bulk on VDDH"]


def test_thick_lengths_at_and_under_the_rating():
    # 0.60 um and 6e-07 pass for NMOS, 0.50 um for PMOS; 0.59 um, 5.9e-07 and 0.49 um fail
    nets, lines = checked("hvgate_lengths.spice")
    assert offenders(lines) == ["X1", "X3", "X6"]
    assert lines[0].endswith("X1 sg13_hv_nmos: length 0.59 um under 0.6 um on n1")
    assert lines[1].endswith("X3 sg13_hv_pmos: length 0.49 um under 0.5 um on n1")
    assert "q" not in nets


def test_chains_through_two_channels_and_resistors():
    nets, lines = checked("hvgate_chains.spice")
    assert nets == ["r1", "r2", "s1", "s2", "VDDH", "X"]
    assert offenders(lines) == ["X3", "X4", "X6"]


def test_port_at_the_vddh_level_marks_its_net():
    nets, lines = checked("hvgate_port.spice")
    assert nets == ["VDDH", "X"]
    assert lines == ["offender duq_lsup_1 X1 sg13_lv_nmos: thin gate on X"]


def test_capacitors_do_not_join():
    assert checked("hvgate_capacitors.spice") == (["VDDH", "X"], [])


def test_continuation_lines_are_read():
    _, lines = checked("hvgate_continuation.spice")
    assert lines == ["offender duq_lsup_1 X1 sg13_hv_pmos: length 0.45 um under 0.5 um on n1",
                     "offender duq_lsup_1 X2 sg13_lv_nmos: thin gate on n1"]


def test_pieces_of_vss_stop_the_search():
    # without it, n1 would reach the source of X3 through VSS__t2 and VSS__t4
    nets, lines = checked("hvgate_pieces.spice")
    assert nets == ["n1", "VDDH", "X"]
    assert offenders(lines) == ["X4"]


@pytest.mark.parametrize("reverse", [False, True])
def test_offenders_in_a_stable_order(capsys, tmp_path, reverse):
    with open(case("hvgate_two_offenders.spice")) as handle:
        text = handle.read().splitlines()
    body = text[2:-1][::-1] if reverse else text[2:-1]
    path = tmp_path / "two.spice"
    path.write_text("\n".join([*text[:2], *body, text[-1]]) + "\n")
    lines, _ = run(capsys, str(path))
    assert lines == [
        "duq_lsup_1 = 2",
        "offender duq_lsup_1 X3 sg13_hv_nmos: length 0.59 um under 0.6 um on n1",
        "offender duq_lsup_1 X25 sg13_lv_pmos: thin gate on n2i, drain on VDDH, source on X, "
        "bulk on VDDH"]
    assert [FIGURE.match(line)[1] for line in lines if FIGURE.match(line)] == ["duq_lsup_1"]


def test_kit_cell_is_skipped_with_a_note(capsys):
    lines, err = run(capsys, case("hvgate_with_kit_cell.spice"))
    assert lines == ["duq_lsup_1 = 0"]
    assert "sg13g2_buf_1 skipped" in err


@pytest.mark.parametrize("name, says", [
    ("hvgate_missing.spice", "hvgate_missing.spice: No such file"),
    ("hvgate_unknown_model.spice", "hvgate_unknown_model.spice:4: X1 is a dantenna"),
    ("hvgate_few_terminals.spice", "hvgate_few_terminals.spice:3: X0 has 3 terminals"),
    ("hvgate_bad_length.spice", "hvgate_bad_length.spice:3: X0 has no readable length"),
    ("hvgate_no_length.spice", "hvgate_no_length.spice:3: X0 has no readable length"),
    ("hvgate_no_ends.spice", "hvgate_no_ends.spice: duq_lsup_1 has no .ends"),
    ("hvgate_kit_only.spice", "hvgate_kit_only.spice: no library cell"),
])
def test_unreadable_input_fails(capsys, name, says):
    with pytest.raises(SystemExit) as raised:
        hvgate.main([case(name)])
    assert says in str(raised.value.code)
    assert capsys.readouterr().out == ""


def test_cell_twice_fails():
    with pytest.raises(SystemExit) as raised:
        hvgate.main([case("hvgate_thin_gate.spice"), case("hvgate_port.spice")])
    assert "duq_lsup_1 is defined twice" in str(raised.value.code)


def test_exit_status_of_the_command():
    command = [sys.executable, "-m", "duqshift.hvgate"]
    found = subprocess.run([*command, case("hvgate_thin_gate.spice")], cwd=ROOT,
                           capture_output=True, text=True)
    assert found.returncode == 0 and found.stdout.startswith("duq_lsup_1 = 1\n")
    broken = subprocess.run([*command, case("hvgate_unknown_model.spice")], cwd=ROOT,
                            capture_output=True, text=True)
    assert broken.returncode != 0 and broken.stdout == ""


# the planted fault lsup_1_lv_on_3v3 on a copy of the project

FAULT = "tests/faults/lsup_1_lv_on_3v3.patch"


def test_patched_copy_has_exactly_the_swapped_device(tmp_path):
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                           check=True).stdout.split()
    if FAULT not in files:
        pytest.fail(f"{FAULT} is not committed")
    copy = tmp_path / "copy"
    for name in files:
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(f"{ROOT}/{name}", target)
    with open(copy / FAULT) as patch:
        subprocess.run(["patch", "-p1", "-s"], cwd=copy, stdin=patch, check=True)
    subprocess.run(["make", "-s", "build/gds/duq_lsup_1.gds"], cwd=copy, check=True,
                   capture_output=True)
    subprocess.run(["signoff", "extract", "signoff/duqshift.toml", "duq_lsup_1"], cwd=copy,
                   check=True, capture_output=True)
    netlist = copy / "build" / "extracted" / "duq_lsup_1.spice"
    thin = [line.split() for line in netlist.read_text().splitlines()
            if " sg13_lv_pmos " in line and line.split()[1:4:2].count("X")]
    assert len(thin) == 1

    nets, lines = hvgate.check([str(netlist)])["duq_lsup_1"]
    assert offenders(lines) == [thin[0][0]]
    assert "thin gate on n2i" in lines[0]
