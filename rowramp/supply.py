# ============================================================================
# supply.py: trim found at 1.8 V, converted at 1.71 and 1.89 V
# ============================================================================
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rowramp.calibrated import HELD_STOP, PATTERN, STEER, circuit_run, held_codes
from rowramp.model import STEER as SLOPE_STEER_COLUMN
from rowramp.model import TARGET_CODE, TOP_CODE, characterised_search, short_run
from rowramp.ngspice import DesignError, SimulationError, bench_environment

ROOT = Path(__file__).resolve().parents[1]

NOMINAL   = 1.8
SUPPLIES  = (1.71, 1.89)
WORKERS   = 2
TOLERANCE = 0.01


# ----------------------------------------------------------------------------
# Supply per run
# ----------------------------------------------------------------------------

def supply_header(folder, header, supply):
    """A header that includes the corner's header and sets avdd and dvdd.

    ngspice keeps the last .param of a name, so the two lines after the
    include override the corner's vdd and dvdd.
    """
    if not math.isfinite(supply) or not 1.0 < supply < 2.5:
        raise ValueError(f"supply {supply!r} V is outside any run of this macro")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"header_{supply:.3f}.spice"
    path.write_text(f".include {header}\n.param vdd={supply:g}\n.param dvdd={supply:g}\n")
    return path


def check_supply(path, supply, column):
    """The steering control, driven from dvdd, must reach the run's supply.

    This catches a header whose supply override did not take.
    """
    try:
        data = np.loadtxt(path, usecols=(0, column), ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: no steering column to check the supply ({error})") from None
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: no usable steering column")
    high = float(data[:, 1].max())
    if abs(high - supply) > TOLERANCE * supply:
        raise SimulationError(f"{path}: steer reaches {high:.3f} V, but the run is at {supply:.3f} V")
    return high


def inside_dac(trim):
    """A search that ends at either end of the DAC has no usable trim."""
    if trim in (0, TOP_CODE):
        raise DesignError(f"the search ends at trim {trim}, an end of the DAC")
    return trim


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def slope_sensitivity(slopes, nominal=NOMINAL, supplies=SUPPLIES):
    """Slope change in %/V from the low to the high supply, against nominal."""
    try:
        low, high, centre = (float(slopes[supply]) for supply in (*supplies, nominal))
    except KeyError as error:
        raise ValueError(f"no slope at {error.args[0]} V") from None
    for value in (low, high, centre):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"slope {value!r} is not a positive number")
    return (high - low) / (supplies[1] - supplies[0]) / centre * 100


def supply_error(results, pattern=PATTERN, target=TARGET_CODE):
    """Worst code error over the supplies, channels and reference.

    results maps a supply to the circuit figures of that run. Returns the
    error and the supply and place where it was found.
    """
    if not results:
        raise ValueError("no circuit results")
    worst = None
    for supply in sorted(results):
        codes = list(results[supply]["codes"])
        if len(codes) != len(pattern):
            raise ValueError(f"{len(codes)} channel codes at {supply} V, expected {len(pattern)}")
        places = [(abs(code - want), f"channel {index}") for index, (code, want) in
                  enumerate(zip(codes, pattern))]
        places.append((abs(results[supply]["reference"] - target), "reference"))
        for error, place in places:
            if worst is None or error > worst[0]:
                worst = (error, supply, place)
    return worst


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def main():
    started = time.monotonic()
    found = bench_environment()
    folder, header, netlist = (Path(found[name]) for name in
                               ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    corner = found["SIGNOFF_CORNER"]
    headers = {supply: supply_header(folder / "headers", header, supply)
               for supply in (NOMINAL, *SUPPLIES)}

    def cells(supply):
        return {"HEADER": headers[supply], "NETLIST": netlist, "ROOT": ROOT}

    def slope_at(supply, trim):
        run = folder / f"slope_{supply:.2f}_{trim:03d}"
        result, seconds = short_run(run, trim, 0, cells(supply), supply)
        check_supply(run / "slope.dat", supply, SLOPE_STEER_COLUMN)
        print(f"slope run, {supply:.2f} V, trim {trim:3d}: {result.slope * 1e-6:.4f} V/us, "
              f"{seconds:.0f} s", flush=True)
        return result.slope

    # the model's search at the nominal supply
    model, _, runs = characterised_search(folder / "search", cells(NOMINAL), NOMINAL, label=f", {NOMINAL} V")
    trim = model.trim
    inside_dac(trim)
    for code, half in runs:
        check_supply(folder / "search" / f"slope_{code:03d}_{half}" / "slope.dat", NOMINAL, SLOPE_STEER_COLUMN)
    codes = sorted(code for code, half in runs if half == 0)
    print(f"{corner}: trim {trim} found at {NOMINAL} V from codes {codes}", flush=True)

    with ThreadPoolExecutor(WORKERS) as pool:
        def parallel(call, items):
            return list(pool.map(call, items))

        # circuit and slope runs at the found trim
        def circuit_at(supply):
            run = folder / f"circuit_{supply:.2f}"
            result, seconds = circuit_run(run, trim, cells(supply), supply, HELD_STOP, held_codes)
            check_supply(run / "circuit.dat", supply, STEER)
            print(f"circuit run, {supply:.2f} V: pattern codes "
                  + ", ".join(str(code) for code in result["codes"])
                  + f"; reference code {result['reference']}; {seconds:.0f} s", flush=True)
            return result

        circuits = {supply: pool.submit(circuit_at, supply) for supply in SUPPLIES}
        slope_supplies = [supply for supply in (NOMINAL, *SUPPLIES)
                          if not (supply == NOMINAL and (trim, 0) in runs)]
        slopes = dict(zip(slope_supplies, parallel(lambda supply: slope_at(supply, trim),
                                                   slope_supplies)))
        if NOMINAL not in slopes:
            slopes[NOMINAL] = runs[(trim, 0)].slope
        results = {supply: future.result() for supply, future in circuits.items()}

    error, supply, place = supply_error(results)
    sensitivity = slope_sensitivity(slopes)
    print(f"worst error {error} LSB on the {place} at {supply:.2f} V")
    print(f"supply_error_lsb = {error}")
    print(f"slope_supply_pct_per_v = {sensitivity:.4f}")
    print(f"supply_trim_code = {trim}")
    print(f"wall time {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, DesignError, ValueError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
