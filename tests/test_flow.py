# ============================================================================
# test_flow.py  known answers for the flow bench's report reading
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

# The flow folder at the root would shadow benches/flow.py, so it is loaded by path.
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SLOW = (CASES / "flow_timing_slow.rpt").read_text()
ROUTE_97 = (CASES / "route_drc_97.rpt").read_text()
ROUTE_97_LOG = (CASES / "route_log_97.txt").read_text()


def report(setup, hold, corner="slow", liberty="sky130_fd_sc_hd__ss_100C_1v60.lib"):
    """A report in the form of flow/timing.tcl with the given path slacks."""
    def paths(slacks):
        return [f"   {value:.4f}   slack ({'VIOLATED' if value < 0 else 'MET'})" for value in slacks]
    lines = [f"corner {corner}", f"liberty {liberty}", "parasitics 6_final.spef",
             "==== setup", *paths(setup), "==== hold", *paths(hold), "==== electrical", "==== worst",
             f"worst slack max {min(setup):.4f}", f"worst slack min {min(hold):.4f}"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Timing reports
# ----------------------------------------------------------------------------

def test_known_slow_report():
    setup, hold = bench.worst_slacks(SLOW, "slow")
    assert setup == pytest.approx(24995.0352, abs=1e-4)
    assert hold == pytest.approx(0.8549, abs=1e-4)


def test_negative_slacks():
    # The routed block at the fast corner against a 3 ns clock, with decision
    # allowed to change 3 ns before the edge: both checks fail.
    setup, hold = bench.worst_slacks((CASES / "flow_timing_fast_violated.rpt").read_text(), "fast")
    assert setup == pytest.approx(-48.0254, abs=1e-4)
    assert hold == pytest.approx(-2.9296, abs=1e-4)


@pytest.mark.parametrize("order", [[0.5, -0.2], [-0.2, 0.5]])
def test_worst_path_in_either_order(order):
    setup, hold = bench.worst_slacks(report(order, [value + 1 for value in order]), "slow")
    assert setup == pytest.approx(-0.2)
    assert hold == pytest.approx(0.8)


def test_other_corner_fails():
    with pytest.raises(bench.FlowError, match="corner slow, not fast"):
        bench.worst_slacks(SLOW, "fast")


def test_fast_report_of_slow_liberty_fails():
    with pytest.raises(bench.FlowError, match="fast corner timed with"):
        bench.worst_slacks(report([1.0], [1.0], corner="fast"), "fast")


def test_missing_section_fails():
    text = SLOW.replace("==== hold\n", "")
    with pytest.raises(bench.FlowError, match="no hold section"):
        bench.worst_slacks(text, "slow")


def test_garbled_slack_fails():
    text = SLOW.replace("0.8549   slack (MET)", "0.85.49   slack (MET)")
    with pytest.raises(bench.FlowError, match="unread slack line"):
        bench.worst_slacks(text, "slow")


def test_slack_against_its_verdict_fails():
    text = SLOW.replace("0.8549   slack (MET)", "-0.8549   slack (MET)")
    with pytest.raises(bench.FlowError, match="marked MET"):
        bench.worst_slacks(text, "slow")


def test_no_paths_fails():
    text = report([1.0], [1.0]).replace("   1.0000   slack (MET)\n==== electrical", "No paths found.\n==== electrical")
    with pytest.raises(bench.FlowError, match="hold: no timed path"):
        bench.worst_slacks(text, "slow")


def test_worst_line_against_paths_fails():
    text = SLOW.replace("worst slack min 0.8549", "worst slack min 0.4274")
    with pytest.raises(bench.FlowError, match="worst hold slack 0.4274 but worst path 0.8549"):
        bench.worst_slacks(text, "slow")


def test_truncated_report_fails():
    text = SLOW[:SLOW.index("==== worst")]
    with pytest.raises(bench.FlowError, match="no worst section"):
        bench.worst_slacks(text, "slow")


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

def test_known_route_report():
    assert bench.route_violations(ROUTE_97, ROUTE_97_LOG) == 97


def test_clean_route():
    assert bench.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_route_count_against_log_fails():
    with pytest.raises(bench.FlowError, match="lists 97 violations, the route log 174"):
        bench.route_violations(ROUTE_97, ROUTE_97_LOG.split("[INFO DRT-0199]   Number of violations = 97.")[0])


def test_route_log_without_count_fails():
    with pytest.raises(bench.FlowError, match="no violation count"):
        bench.route_violations("", "[INFO DRT-0180] Post processing.\n")


def test_garbled_route_report_fails():
    text = ROUTE_97.replace("\tbbox = (32.2700, 20.1600)", "\tbox (32.2700, 20.1600)", 1)
    with pytest.raises(bench.FlowError, match="unread line"):
        bench.route_violations(text, ROUTE_97_LOG)


# ----------------------------------------------------------------------------
# Folders and size
# ----------------------------------------------------------------------------

def test_missing_reports_fail(tmp_path):
    with pytest.raises(bench.FlowError, match="no such file"):
        bench.figures(tmp_path)


def test_bench_exits_nonzero_without_reports(tmp_path, capsys):
    assert bench.main(["--reports", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_known_size():
    cells, area = bench.size((CASES / "flow_final_report.txt").read_text())
    assert cells == 344
    assert area == pytest.approx(3652)


def test_size_without_table_fails():
    with pytest.raises(bench.FlowError, match="no cell count"):
        bench.size("Design area 3652 um^2 50% utilization.\n")
