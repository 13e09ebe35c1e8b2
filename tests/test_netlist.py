import pytest

from conftest import case
from duqshift import netlist


def test_devices_of_a_cell_with_capacitors_left_out():
    ports, devices = netlist.read_cells(case("soa_devices.spice"))["duq_case"]
    assert ports == ["A", "X", "VDD", "VDDH", "VSS"]
    assert [(device.name, device.model) for device in devices] == [
        ("X0", "sg13_lv_nmos"), ("M1", "sg13_lv_pmos"), ("X2", "sg13_hv_nmos"),
        ("X3", "sg13_hv_pmos")]
    assert devices[3].length == pytest.approx(0.5)


def test_unknown_model_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt duq_case A X\nX0 A X VSS VSS nokit_nmos w=1u l=1u\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="cell.spice:2: X0 is a nokit_nmos"):
        netlist.read_cells(str(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="none.spice"):
        netlist.read_cells(str(tmp_path / "none.spice"))
