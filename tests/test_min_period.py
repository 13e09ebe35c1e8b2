import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from duqshift import corners

SPECIFICATION = os.path.join(ROOT, "signoff", "duqshift.limits.toml")
NETLIST = """module top (CLK, Q0, Q90, Q180, Q270);
  input CLK;
  output Q0, Q90, Q180, Q270;
  duq_div2q_1 u0 (.CLK(CLK), .Q0(Q0), .Q90(Q90), .Q180(Q180), .Q270(Q270));
endmodule
"""
ROW = re.compile(r"^(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+\((MET|VIOLATED)\)\s*$")


class TimerError(Exception):
    pass


def period_checks(report):
    """Pin, period, min period and slack of each row of the min period table of
    report_check_types; a report without that table, or a row that can't be read, fails."""
    lines = report.splitlines()
    heads = [k for k, line in enumerate(lines)
             if re.match(r"^Pin\s+Period\s+Period\s+Slack", line)]
    if len(heads) != 1:
        raise TimerError(f"{len(heads)} min period tables in the report, one expected")
    rows = {}
    for line in lines[heads[0] + 2:]:
        if not line.strip():
            break
        match = ROW.match(line)
        if not match:
            raise TimerError(f"cannot read the min period row '{line}'")
        pin, period, least, slack, status = match.groups()
        rows[pin] = (float(period), float(least), float(slack), status)
    if not rows:
        raise TimerError("the min period table has no row")
    return rows


def shipped(corner_name):
    corner = corners.corner(corner_name, SPECIFICATION)
    return corners.kit_liberty(corner), os.path.join(ROOT, corner.lib)


def divider_period(tmp_path, corner_name, period_ns):
    """OpenSTA's min period check on CLK of one duq_div2q_1, read with the kit's Liberty and the
    shipped one of the corner, as a block would read them."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    kit_library, our_library = shipped(corner_name)
    (tmp_path / "top.v").write_text(NETLIST)
    script = tmp_path / "period.tcl"
    script.write_text(f"read_liberty {kit_library}\nread_liberty {our_library}\n"
                      f"read_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                      f"create_clock -name clk -period {period_ns} [get_ports CLK]\n"
                      "set_input_transition 0.05 [get_ports CLK]\n"
                      "set_load 0.005 [get_ports {Q0 Q90 Q180 Q270}]\n"
                      "report_check_types -min_period -digits 4\nexit\n")
    finished = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                              capture_output=True, text=True, timeout=120)
    said = finished.stdout + finished.stderr
    assert finished.returncode == 0, said
    assert not re.search(r"(?im)^\[?error", said), said
    rows = period_checks(said)
    assert list(rows) == ["u0/CLK"], said
    return rows["u0/CLK"]


# the divider's rate against the timer

@pytest.mark.parametrize("corner_name, period_ns, status", [
    ("ss", 0.5, "VIOLATED"),      # 2000 MHz, where the extracted cell skips edges at ss
    ("tt", 0.3333, "VIOLATED"),   # 3000 MHz, above the cell's rate at tt
    ("tt", 0.5, "MET"),           # 2000 MHz, where it divides at tt
    ("ss", 0.6667, "MET"),        # 1500 MHz, where the div2q_fmax bench has it divide at ss
])
def test_timer_flags_a_clock_at_which_the_divider_fails(tmp_path, corner_name, period_ns,
                                                        status):
    _, _, _, found = divider_period(tmp_path, corner_name, period_ns)
    assert found == status


@pytest.mark.parametrize("corner_name", ["tt", "ss"])
def test_shipped_min_period_is_the_violating_bound(tmp_path, corner_name):
    _, least, _, _ = divider_period(tmp_path, corner_name, 1.0)
    assert divider_period(tmp_path, corner_name, round(least * 1.01, 4))[3] == "MET"
    assert divider_period(tmp_path, corner_name, round(least * 0.99, 4))[3] == "VIOLATED"


# reading the report

TABLE = """
                                                 Min
Pin                                   Period  Period   Slack
------------------------------------------------------------
u0/CLK                                0.5000  0.6000 -0.1000 (VIOLATED)
u1/CLK                                0.5000  0.4000  0.1000 (MET)

"""


def test_period_rows_are_read_in_both_senses():
    rows = period_checks(TABLE)
    assert rows == {"u0/CLK": (0.5, 0.6, -0.1, "VIOLATED"), "u1/CLK": (0.5, 0.4, 0.1, "MET")}


def test_report_without_a_period_table_fails():
    with pytest.raises(TimerError, match="0 min period tables"):
        period_checks("Pin: u0/CLK\nCheck: sequential_clock_pulse_width\n")


def test_garbled_period_row_fails():
    with pytest.raises(TimerError, match="cannot read"):
        period_checks(TABLE.replace("(VIOLATED)", "(VIOLATED"))


def test_empty_period_table_fails():
    with pytest.raises(TimerError, match="no row"):
        period_checks(TABLE.split("u0/CLK")[0])
