# ============================================================================
# test_logic.py  reading the logic testbench and writing its boundary
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import boundary  # noqa: E402
import logic  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
RUN = (CASES / "logic_run.txt").read_text()

KIT = {"sky130_fd_sc_hd__mux2_1": ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"]}
PROJECT = {"core": ["VDD", "VSS", "IN", "OUT"]}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_reads_figures():
    assert logic.read_figures(RUN) == {"cases": 128, "failures": 7, "reset_unknown_outputs": 3}


def test_missing_figure_fails():
    with pytest.raises(logic.LogicError, match="no figure for reset_unknown_outputs"):
        logic.read_figures(RUN.replace("logic: reset_unknown_outputs = 3\n", ""))


def test_garbled_figure_fails():
    with pytest.raises(logic.LogicError, match="unread line"):
        logic.read_figures(RUN.replace("failures = 7", "failures = 7x"))


def test_negative_figure_fails():
    with pytest.raises(logic.LogicError, match="unread line"):
        logic.read_figures(RUN.replace("cases = 128", "cases = -128"))


def test_run_without_end_fails():
    with pytest.raises(logic.LogicError, match="did not reach its end"):
        logic.read_figures(RUN.replace("logic: end\n", ""))


def test_empty_output_fails():
    with pytest.raises(logic.LogicError, match="did not reach its end"):
        logic.read_figures("")


def test_figure_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="cases printed twice"):
        logic.read_figures(RUN.replace("logic: cases = 128\n", "logic: cases = 128\nlogic: cases = 100\n"))


def test_output_after_end_fails():
    with pytest.raises(logic.LogicError, match="after the end"):
        logic.read_figures(RUN + "logic: failures = 0\n")


def test_failures_counted_but_not_listed_fails():
    unlisted = "\n".join(line for line in RUN.splitlines() if not line.startswith("logic: fail "))
    with pytest.raises(logic.LogicError, match="7 failures counted and 0 listed"):
        logic.read_figures(unlisted)


def test_unknown_outputs_listed_but_not_counted_fails():
    with pytest.raises(logic.LogicError, match="0 unknown outputs counted and 1 listed"):
        logic.read_figures(RUN.replace("reset_unknown_outputs = 3", "reset_unknown_outputs = 0"))


def test_simulator_error_fails():
    with pytest.raises(logic.LogicError, match="vvp"):
        logic.read_figures("ERROR: trim_bench.sv:12: $readmem: file not found\n" + RUN)


def test_widened_sensitivity_is_harmless():
    logic.check_compile("trim_ctrl.sv:67: sorry: constant selects in always_* processes are not fully "
                        "supported (the process will be sensitive to all bits in 'comparison[3:0]').\n")


def test_other_sorry_fails():
    with pytest.raises(logic.LogicError, match="sorry"):
        logic.check_compile("trim_bench.sv:40: sorry: covergroup declarations are not supported.\n")


def test_compile_error_fails():
    with pytest.raises(logic.LogicError, match="error"):
        logic.check_compile("trim_bench.sv:12: error: Unable to bind wire/reg/memory `dut.ens9'\n")


# ----------------------------------------------------------------------------
# Boundary netlist
# ----------------------------------------------------------------------------

BOUNDARY = (CASES / "boundary.spice").read_text()


def netlist(folder, old=None, new=None):
    spice = folder / "boundary.spice"
    spice.write_text(BOUNDARY if old is None else BOUNDARY.replace(old, new))
    return boundary.boundary(spice, "edge", KIT, PROJECT, ROOT / "rtl")


def test_kit_cell_pins_in_spice_order(tmp_path):
    assert ("  sky130_fd_sc_hd__mux2_1 xmux (.A0(A), .A1(B), .S(sel), .VGND(VSS), .VNB(VSS), "
            ".VPB(VDD), .VPWR(VDD), .X(y_int));") in netlist(tmp_path)


def test_project_cell_by_port_name(tmp_path):
    assert "  core xcore (.VDD(VDD), .VSS(VSS), .IN(y_int), .OUT(Y));" in netlist(tmp_path)


def test_bridges_become_wires(tmp_path):
    text = netlist(tmp_path)
    assert "  assign clk_l = CLK;" in text and "  assign Q = q_l;" in text


def test_cosim_bits_most_significant_first(tmp_path):
    text = netlist(tmp_path)
    assert ".pins_in({clk_l, a_l, y_int, A})" in text
    assert "trim_cosim alogic" in text and ", o21, q_l})" in text


def test_nets_keep_one_spelling(tmp_path):
    text = netlist(tmp_path, "xcore  VDD VSS y_int Y", "xcore  VDD VSS Y_INT Y")
    assert "Y_INT" not in text and "wire y_int;" in text


def test_unknown_kit_cell_fails(tmp_path):
    with pytest.raises(boundary.BoundaryError, match="no cell sky130_fd_sc_hd__nocell_1"):
        netlist(tmp_path, "sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__nocell_1")


def test_wrong_node_count_fails(tmp_path):
    with pytest.raises(boundary.BoundaryError, match="3 nodes on core"):
        netlist(tmp_path, "xcore  VDD VSS y_int Y", "xcore  VDD VSS y_int")


def test_cosim_width_fails(tmp_path):
    with pytest.raises(boundary.BoundaryError, match="22 nodes on pins_out"):
        netlist(tmp_path, " o21 q_l]", " q_l]")


def test_missing_subckt_fails():
    with pytest.raises(boundary.BoundaryError, match="no subckt"):
        boundary.boundary(CASES / "boundary.spice", "nosuch", KIT, PROJECT, ROOT / "rtl")


def test_reads_latch_symbol_pins():
    assert boundary.symbol_ports(ROOT / "cells/latch.sym") == ["VDD", "VSS", "INP", "INN", "CLK", "RST", "Q"]
