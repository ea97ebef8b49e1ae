# ============================================================================
# test_supply.py: supply override, DAC ends and supply figures
# ============================================================================
import subprocess

import pytest

from rowramp.ngspice import DesignError, SimulationError
from rowramp.supply import check_supply, inside_dac, slope_sensitivity, supply_error, supply_header

# ----------------------------------------------------------------------------
# Supply override
# ----------------------------------------------------------------------------

def test_header_overrides_the_corner_supply(tmp_path):
    corner = tmp_path / "corner.spice"
    corner.write_text(".param vdd=1.8\n.param dvdd=1.8\n")
    header = supply_header(tmp_path / "headers", corner, 1.71)
    (tmp_path / "deck.sp").write_text(
        "supply override\n"
        f".include {header}\n"
        "va a 0 {vdd}\nra a 0 1k\nvd d 0 {dvdd}\nrd d 0 1k\n"
        ".control\nop\nprint v(a) v(d)\n.endc\n.end\n")
    text = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                          text=True, check=True).stdout
    values = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines()
              if line.strip().startswith(("v(a)", "v(d)"))}
    assert values == {"v(a)": pytest.approx(1.71), "v(d)": pytest.approx(1.71)}


def test_header_rejects_a_garbled_supply(tmp_path):
    for supply in (float("nan"), 0.0, 18.0):
        with pytest.raises(ValueError):
            supply_header(tmp_path, tmp_path / "corner.spice", supply)


def write_steer(path, high):
    rows = [f"{index * 1e-9:e} 0.5 {high if index > 3 else 0.0:e}" for index in range(8)]
    path.write_text("\n".join(rows) + "\n")


def test_check_supply_reads_the_steering_level(tmp_path):
    data = tmp_path / "run.dat"
    write_steer(data, 1.89)
    assert check_supply(data, 1.89, 2) == pytest.approx(1.89)
    with pytest.raises(SimulationError):
        check_supply(data, 1.71, 2)
    write_steer(data, 1.71)
    assert check_supply(data, 1.71, -1) == pytest.approx(1.71)
    with pytest.raises(SimulationError):
        check_supply(data, 1.89, 2)
    with pytest.raises(SimulationError):
        check_supply(data, 1.71, 1)


def test_check_supply_fails_on_missing_or_garbled_data(tmp_path):
    with pytest.raises(SimulationError):
        check_supply(tmp_path / "absent.dat", 1.8, 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0.5 1.8\n1e-9 0.5 high\n")
    with pytest.raises(SimulationError):
        check_supply(garbled, 1.8, 2)
    single = tmp_path / "single.dat"
    single.write_text("0\n1e-9\n")
    with pytest.raises(SimulationError):
        check_supply(single, 1.8, 2)


# ----------------------------------------------------------------------------
# DAC ends
# ----------------------------------------------------------------------------

def test_a_search_at_an_end_of_the_dac_fails():
    with pytest.raises(DesignError):
        inside_dac(127)
    with pytest.raises(DesignError):
        inside_dac(0)
    assert inside_dac(51) == 51


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_slope_sensitivity_known_answer_and_sign():
    rising = {1.71: 0.991, 1.8: 1.0, 1.89: 1.009}
    assert slope_sensitivity(rising) == pytest.approx(10.0)
    falling = {1.71: 1.009, 1.8: 1.0, 1.89: 0.991}
    assert slope_sensitivity(falling) == pytest.approx(-10.0)
    # relative to the nominal slope, not to the low one
    assert slope_sensitivity({1.71: 2.0e6, 1.8: 2.5e6, 1.89: 2.09e6}) == pytest.approx(20.0)


def test_slope_sensitivity_fails_on_missing_or_garbled_slopes():
    with pytest.raises(ValueError):
        slope_sensitivity({1.71: 1.0, 1.89: 1.0})
    with pytest.raises(ValueError):
        slope_sensitivity({1.71: 1.0, 1.8: 0.0, 1.89: 1.0})
    with pytest.raises(ValueError):
        slope_sensitivity({1.71: float("nan"), 1.8: 1.0, 1.89: 1.0})


def test_supply_error_picks_the_worst_in_either_order():
    exact = {"codes": [1, 40, 85, 124], "reference": 112}
    low = {"codes": [1, 40, 86, 126], "reference": 111}
    assert supply_error({1.71: low, 1.89: exact}) == (2, 1.71, "channel 3")
    assert supply_error({1.71: exact, 1.89: low}) == (2, 1.89, "channel 3")
    reference = {"codes": [1, 41, 85, 124], "reference": 109}
    assert supply_error({1.71: low, 1.89: reference}) == (3, 1.89, "reference")
    assert supply_error({1.71: reference, 1.89: low}) == (3, 1.71, "reference")
    below = {"codes": [0, 40, 85, 124], "reference": 112}
    assert supply_error({1.71: exact, 1.89: below}) == (1, 1.89, "channel 0")


def test_supply_error_fails_on_missing_or_garbled_results():
    with pytest.raises(ValueError):
        supply_error({})
    with pytest.raises(ValueError):
        supply_error({1.71: {"codes": [1, 40, 85], "reference": 112}})
    with pytest.raises(KeyError):
        supply_error({1.71: {"codes": [1, 40, 85, 124]}})
