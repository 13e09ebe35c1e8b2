import statistics

import pytest

from duqshift import quad, scaled

NETLIST = """\
.subckt duq_div2q_1 CLK Q0 Q90 Q180 Q270 VDD VSS
X1 Q90 iqb_n VDD VDD sg13_lv_pmos ad=0.1425p pd=1.13u as=0.255p ps=2.18u w=0.75u l=0.13u
X10 VSS iqa_n Q0 VSS sg13_lv_nmos ad=0.1258p pd=1.42u as=70.3f ps=0.75u w=0.37u l=0.13u
X11 iqa ck VSS VSS sg13_lv_nmos ad=0.1258p pd=1.42u as=70.3f ps=0.75u w=0.5u l=0.13u
Cw7 Q0 VDD 2.2773e-16
.ends
.subckt duq_nor25_1 A B Y VDD VSS
X2 VSS B Y VSS sg13_lv_nmos ad=70.3f pd=0.75u as=0.1258p ps=1.42u w=0.37u l=0.13u
X4 Y A n1 VDD sg13_lv_pmos ad=70.3f pd=0.75u as=0.1258p ps=1.42u w=1.15u l=0.13u
.ends
.subckt duq_isolo_1 A ISO X VDD VSS
X5 X n2 VSS VSS sg13_lv_nmos ad=70.3f pd=0.75u as=0.1258p ps=1.42u w=0.37u l=0.13u
.ends
"""


def test_each_factor_widens_only_its_devices():
    text = scaled.scale(NETLIST, scaled.Variant(1.2, 2.0, 3.0))
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    # the divider's output inverters, on Q90 and Q0, but not its latch device
    assert "w=2.2500u" in lines["X1"] and "w=1.1100u" in lines["X10"]
    assert "w=0.5u" in lines["X11"]
    # the NOR's NMOS by 1.2 and PMOS by 2, drain areas as extracted
    assert "w=0.4440u" in lines["X2"] and "ad=70.3f" in lines["X2"]
    assert "w=2.3000u" in lines["X4"]
    # other cells and the wiring stay
    assert "w=0.37u" in lines["X5"]
    assert "Cw7 Q0 VDD 2.2773e-16" in text


def test_unit_factors_leave_the_netlist():
    assert scaled.scale(NETLIST, scaled.Variant()) == NETLIST


def test_a_factor_with_nothing_to_scale_fails():
    netlist = NETLIST.split(".subckt duq_nor25_1")[0]
    with pytest.raises(scaled.StudyError, match="no device that nor_nmos scales"):
        scaled.scale(netlist, scaled.Variant(nor_nmos=1.1))
    assert scaled.scale(netlist, scaled.Variant(outputs=2)).count("w=") == 3


def test_device_without_width_fails():
    netlist = NETLIST.replace("w=0.37u l=0.13u\nX11", "l=0.13u\nX11")
    with pytest.raises(scaled.StudyError, match="no width"):
        scaled.scale(netlist, scaled.Variant(outputs=2))


@pytest.mark.parametrize("text", ["1.1:1", "1.1:x:2", "1:0:1", ""])
def test_garbled_variant_fails(text):
    with pytest.raises(scaled.StudyError, match="variant"):
        scaled.Variant.parse(text)


def test_variant_label_round_trip():
    variant = scaled.Variant.parse("2.5:2:1")
    assert variant == scaled.Variant(2.5, 2.0, 1.0) and variant.label == "2.5:2:1"


def test_three_sigma_worked_by_hand():
    # mean 2, sample sigma 2 (squares 4 + 0 + 4 over 2), so -4 below and 8 above
    assert scaled.below_mean([0.0, 2.0, 4.0]) == pytest.approx(-4)
    assert scaled.above_mean([4.0, 2.0, 0.0]) == pytest.approx(8)
    values = [3.1, -0.5, 7.2, 1.4]
    assert scaled.below_mean(values) == pytest.approx(
        statistics.mean(values) - 3 * statistics.stdev(values))
    with pytest.raises(scaled.StudyError, match="1 samples"):
        scaled.below_mean([1.0])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(scaled.StudyError, match="duq_div2q_1.spice: no such file"):
        scaled.read_cells(str(tmp_path))


def test_highest_vddh_from_the_specification():
    assert scaled.high_vddh({"spec": [{"name": "chain_width_high_vddh",
                                       "at": {"vddh": [3.6]}}]}) == 3.6
    with pytest.raises(scaled.StudyError, match="no vddh"):
        scaled.high_vddh({"spec": [{"name": "chain_width_high_vddh"}]})


def phases(phase=1.0, width=1.0, gap=5.0):
    return quad.Phases([0, 90, 180, 270], [90 + phase, 90, 90, 90 - phase],
                       [25 + width, 25, 25, 25], [gap, 10, 10, 10])


def test_row_keeps_the_order_of_the_chain_runs():
    samples = [phases(gap=gap, phase=error) for gap, error in ((0.0, 1.0), (2.0, 2.0),
                                                               (4.0, 3.0), (-1.0, 2.0))]
    chains = [phases(3.2, 4.5), phases(2.6, 4.1), phases(1.0, 3.2), phases(1.0, 2.6)]
    line = scaled.row(scaled.Variant(1.1, 1, 2), phases(1.5, 1.0, 7.0), samples, chains)
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[0] == "1.1:1:2"
    assert cells[1] == "1.50 / 1.00 / 7.00"
    # gaps 0, 2, 4, -1: mean 1.25, sample sigma 2.22, one under 0
    assert cells[2] == "1.25, 2.22, -5.40, 1"
    assert cells[4] == "3.20"
    assert cells[5] == "4.50 / 4.10 / 3.20 / 2.60"


def test_header_selects_mismatch_only_with_a_seed(tmp_path):
    typical = scaled.corners.corner("tt")
    nominal = open(scaled.header(str(tmp_path / "a.spice"), typical)).read()
    sample = open(scaled.header(str(tmp_path / "b.spice"), typical, 7)).read()
    assert "mos_tt\n" in nominal and "mismatch" not in nominal and "seed" not in nominal
    assert sample.count("mos_tt_mismatch\n") == 2 and ".option seed=7\n" in sample
    assert ".include" not in sample
