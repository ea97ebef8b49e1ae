# ============================================================================
# test_logic.py: figures read from the logic bench's output
# ============================================================================
import pytest

from rowramp.logic import bench_result
from rowramp.ngspice import SimulationError

CLEAN = """FAIL typical, case 1: count_delay 2: count read 0000011 at half-period 4
case 1, Gray count and count_delay: 188 checks, 1 failed
failures = 3
unknown_outputs = 17
logic_bench_end
"""


def test_known_text():
    assert bench_result(CLEAN) == {"failures": 3, "unknown_outputs": 17}


def test_figures_in_either_order():
    swapped = "unknown_outputs = 0\nfailures = 12\nlogic_bench_end\n"
    assert bench_result(swapped) == {"failures": 12, "unknown_outputs": 0}


@pytest.mark.parametrize("name", ["failures", "unknown_outputs"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in CLEAN.splitlines() if not line.startswith(name))
    with pytest.raises(SimulationError, match=name):
        bench_result(text)


@pytest.mark.parametrize("value", ["3x", "many", "-1", "2.5", ""])
def test_garbled_number_fails(value):
    with pytest.raises(SimulationError):
        bench_result(CLEAN.replace("failures = 3", f"failures = {value}"))


def test_figure_printed_twice_fails():
    with pytest.raises(SimulationError, match="twice"):
        bench_result(CLEAN.replace("failures = 3\n", "failures = 3\nfailures = 0\n"))


def test_missing_end_marker_fails():
    with pytest.raises(SimulationError, match="before its end"):
        bench_result(CLEAN.replace("logic_bench_end\n", ""))


def test_time_limit_line_fails():
    text = CLEAN + "logic_error = the bench passed its 40000 ns limit\n"
    with pytest.raises(SimulationError, match="40000 ns"):
        bench_result(text)
