# ============================================================================
# test_startup_timing.py: startup bench against the controller's wait
# ============================================================================
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Rising edges from the first edge that samples bias_good high to the first
# steering edge, besides the settle count: three synchroniser flops, the
# state change, and the ramp start of the first conversion.
LATENCY_EDGES = 25
CYCLE_NS = 5


def localparam(text, name):
    found = re.findall(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    assert len(found) == 1, f"{name} defined {len(found)} times in the controller"
    return int(found[0])


def deck_param(text, name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(.+?)\s*$", text, re.MULTILINE)
    assert len(found) == 1, f"{name} defined {len(found)} times in the startup deck"
    return found[0]


def test_startup_bench_reads_the_first_steering_edge_of_the_controller():
    rtl = (ROOT / "rtl" / "rowramp_ctrl.sv").read_text()
    deck = (ROOT / "benches" / "startup.sp").read_text()
    assert int(deck_param(deck, "settle_cycles")) == localparam(rtl, "SETTLE_CYCLES")
    assert localparam(rtl, "RAMP_START") == 21
    assert deck_param(deck, "first_trial_ns") == f"{{(settle_cycles + {LATENCY_EDGES})*{CYCLE_NS}}}"


def test_parameter_reader_rejects_a_missing_or_repeated_name():
    with pytest.raises(AssertionError):
        localparam("localparam int A = 1; localparam int A = 2;", "A")
    with pytest.raises(AssertionError):
        deck_param(".param b = 1\n", "settle_cycles")
