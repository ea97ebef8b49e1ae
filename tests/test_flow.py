# ============================================================================
# test_flow.py: route and timing report readers of the controller flow
# ============================================================================
import subprocess
import sys

import pytest

from rowramp.flow import (CORNERS, ROOT, FlowError, cell_summary, drc_report_violations, read_text,
                          route_log_violations, route_violations, session_problems, worst_over,
                          worst_slack)

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 12 violations.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:VDD net:trip[4]
\tbbox = (137.8700, 70.5550) - (138.3100, 70.8850) on Layer met3
violation type: Short
\tsrcs: net:_0123_ net:clk
\tbbox = (10.0000, 20.0000) - (10.1400, 20.3400) on Layer met2
"""

STA_LOG = """\
[INFO ODB-0227] LEF file: sky130_fd_sc_hd.tlef
worst slack max -0.1234
worst slack min 0.0567
"""


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_route_count_is_the_last_pass():
    assert route_log_violations(ROUTE_LOG) == 2


def test_drc_report_lists_each_violation():
    assert drc_report_violations(DRC_REPORT) == 2
    assert drc_report_violations("") == 0


def test_route_log_and_report_must_agree():
    assert route_violations(ROUTE_LOG, DRC_REPORT) == 2
    with pytest.raises(FlowError, match="counts 2 violations"):
        route_violations(ROUTE_LOG, "")


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="no violation count"):
        route_log_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_garbled_route_count_fails():
    with pytest.raises(FlowError, match="not a number"):
        route_log_violations("[INFO DRT-0199]   Number of violations = many.\n")


def test_violation_without_box_fails():
    with pytest.raises(FlowError, match="2 violations but 1 boxes"):
        drc_report_violations("\n".join(DRC_REPORT.splitlines()[:-1]))


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------

def test_worst_slack_keeps_sign_and_kind():
    assert worst_slack(STA_LOG, "max") == pytest.approx(-0.1234)
    assert worst_slack(STA_LOG, "min") == pytest.approx(0.0567)


def test_missing_slack_line_fails():
    with pytest.raises(FlowError, match="no 'worst slack min' line"):
        worst_slack("worst slack max 0.5\n", "min")


@pytest.mark.parametrize("value", ["INF", "-inf", "nan", "0.12ns"])
def test_unusable_slack_fails(value):
    with pytest.raises(FlowError):
        worst_slack(f"worst slack max {value}\n", "max")


def test_every_fast_view_is_timed():
    assert CORNERS == ("slow", "fast", "fast_hot")
    assert worst_over({"slow": 0.4, "fast": 0.2, "fast_hot": -0.1}) == ("fast_hot", -0.1)


def test_worst_corner_in_either_order():
    assert worst_over({"slow": -0.2, "fast": 0.3}) == ("slow", -0.2)
    assert worst_over({"slow": 0.3, "fast": -0.2}) == ("fast", -0.2)
    with pytest.raises(FlowError):
        worst_over({})


def test_unmatched_names_and_unclocked_registers_void_a_session():
    text = ("[WARNING STA-0349] object 'count_delay*' not found.\n"
            "Warning: There are 5 unclocked register/latch pins.\n"
            "worst slack max 1.0\n")
    assert len(session_problems(text)) == 2
    assert session_problems(STA_LOG) == []


def test_tcl_error_voids_a_session():
    # openroad -exit returns 0 after a failed command
    text = "[ERROR STA-0511] report_checks command failed.\nError: sta_slow.tcl, 11 STA-0511\n"
    assert len(session_problems(text)) == 2


# ----------------------------------------------------------------------------
# Cells and command line
# ----------------------------------------------------------------------------

def test_cell_summary_reads_final_metrics():
    metrics = {"finish__design__instance__count__stdcell": 1094,
               "finish__design__instance__area__stdcell": 10222.3}
    assert cell_summary(metrics) == (1094, pytest.approx(10222.3))
    with pytest.raises(FlowError, match="missing"):
        cell_summary({"finish__design__instance__count__stdcell": 1094})


def test_no_run_folder_exits_non_zero(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "FLOW_HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "rowramp.flow"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no run folder" in result.stderr


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="route log missing"):
        read_text(tmp_path / "5_2_route.log", "route log")
