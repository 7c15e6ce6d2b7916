from pathlib import Path

import pytest

from verilog_to_spice import NetlistError, convert, main, read_kit_pins

CASES = Path(__file__).parent / "cases"
KIT = """
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
"""


def converted(text=None):
    return convert(text or (CASES / "tiny_netlist.v").read_text(), read_kit_pins(KIT))


def test_pins_follow_the_kit_order_and_rails():
    lines = converted().splitlines()
    assert lines[0] == ".subckt tiny VDD VSS CK PD Q QN"
    flop = next(line for line in lines if "dfrtp" in line)
    assert flop.split()[1:] == ["CK", "VDD", "n_0_", "VSS", "VSS", "VDD", "VDD", "Q", "sky130_fd_sc_hd__dfrtp_1"]
    inverter = next(line for line in lines if "clkinv" in line)
    assert inverter.split()[1:] == ["PD", "VSS", "VSS", "VDD", "VDD", "n_0_", "sky130_fd_sc_hd__clkinv_1"]


def test_assign_merges_into_the_port():
    lines = converted().splitlines()
    assert next(line for line in lines if "sky130_fd_sc_hd__inv_1" in line).split()[1] == "Q"
    assert not any("count" in line for line in lines)


def test_unknown_cell_fails():
    text = (CASES / "tiny_netlist.v").read_text().replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nokit_1")
    with pytest.raises(NetlistError):
        converted(text)


def test_garbled_netlist_fails():
    text = (CASES / "tiny_netlist.v").read_text().replace("  sky130_fd_sc_hd__inv_1 _3_ (", "  garbage here (")
    with pytest.raises(NetlistError):
        converted(text)
    with pytest.raises(NetlistError):
        converted("module a(); endmodule module b(); endmodule")


def test_open_pin_fails():
    text = (CASES / "tiny_netlist.v").read_text().replace(".A(PD),", ".A(),")
    with pytest.raises(NetlistError):
        converted(text)


def test_missing_file_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    assert main([str(tmp_path / "absent.v"), str(kit), str(tmp_path / "out.spice")]) == 1
    assert main([str(CASES / "tiny_netlist.v"), str(kit), str(tmp_path / "out.spice")]) == 0
    assert (tmp_path / "out.spice").read_text().splitlines()[1].startswith(".subckt tiny")
