import pytest

from loop_bench import BenchError, bracket_root, expected_failure, kit_subckts
from waveform import MeasureError

KIT = """* kit
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
X0 a b c d sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""


def test_copies_only_missing_cells():
    text = kit_subckts(["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2"],
                       ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n", KIT)
    assert ".subckt sky130_fd_sc_hd__clkbuf_4" in text
    assert "buf_2" not in text
    assert text.rstrip().endswith(".ends")


def test_missing_kit_cell_fails():
    with pytest.raises(BenchError):
        kit_subckts(["sky130_fd_sc_hd__nokit_1"], "", KIT)


def test_root_between_neighbours_in_both_orders():
    voltages = [0.8, 0.9, 1.0]
    frequencies = [24e6, 27e6, 30e6]
    root, gain = bracket_root(voltages, frequencies, 27.12e6)
    assert root == pytest.approx(0.904, abs=1e-9)
    assert gain == pytest.approx(30e6, rel=1e-9)
    root, gain = bracket_root(list(reversed(voltages)), list(reversed(frequencies)), 27.12e6)
    assert root == pytest.approx(0.904, abs=1e-9)


def test_unreached_frequency_fails():
    with pytest.raises(MeasureError):
        bracket_root([0.8, 0.9], [20e6, 22e6], 27.12e6)


def test_sweep_root_skips_points_that_do_not_oscillate():
    from loop_bench import bracket_root_of_sweep
    root, _ = bracket_root_of_sweep([0.3, 0.8, 0.9, 1.0], [None, 24e6, 27e6, 30e6], 27.12e6)
    assert root == pytest.approx(0.904, abs=1e-9)
    with pytest.raises(MeasureError):
        bracket_root_of_sweep([0.3, 0.8], [None, 24e6], 27.12e6)


def test_reset_nodes_keep_only_logic_nodes():
    from loop_bench import ic_lines, reset_nodes
    names = ["vdd", "enable"] + [f"xdut.xcontrol.n{index}" for index in range(12)] + ["xdut.xcontrol.x1#body"]
    values = ["1.8", "0"] + [f"{index * 0.1:.2f}" for index in range(12)] + ["0.5"]
    state = reset_nodes(" ".join(names) + "\n" + " ".join(values) + "\n")
    assert len(state) == 12 and state["xdut.xcontrol.n3"] == pytest.approx(0.3)
    lines = ic_lines(state, per_line=5)
    assert len(lines) == 3 and lines[0].startswith(".ic v(xdut.xcontrol.n0)=0.0000")


def test_reset_nodes_reject_garbled_state():
    from loop_bench import reset_nodes
    with pytest.raises(MeasureError):
        reset_nodes("")
    with pytest.raises(MeasureError):
        reset_nodes("xdut.xcontrol.a xdut.xcontrol.b\n1.0\n")
    names = " ".join(f"xdut.xcontrol.n{index}" for index in range(12))
    with pytest.raises(MeasureError):
        reset_nodes(names + "\n" + " ".join(["x"] * 12) + "\n")


def test_only_named_measure_failures_are_expected():
    line = "Error: measure  tx  when(WHEN) : out of interval"
    assert expected_failure(line, ("tx", "tdecay"))
    assert not expected_failure(line, ("tdecay",))
    assert not expected_failure("Error: measure  txx  when(WHEN) : out of interval", ("tx",))
    assert not expected_failure("Error: no such vector tx", ("tx",))
