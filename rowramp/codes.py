# ============================================================================
# codes.py: Gray and binary codes, bits read from node voltages
# ============================================================================
from rowramp.ngspice import SimulationError

BITS        = 7
HALF_PERIOD = 2.5e-9     # one code, a clock edge at 200 MHz
COUNT_DELAY = 2          # default count start, in half-periods after steer
LSB         = 0.00625    # 0.8 V span over 128 codes


def binary_to_gray(value):
    if not 0 <= value < 1 << BITS:
        raise ValueError(f"code {value} outside 0..127")
    return value ^ (value >> 1)


def gray_to_binary(gray):
    if not 0 <= gray < 1 << BITS:
        raise ValueError(f"Gray code {gray} outside 0..127")
    value = 0
    while gray:
        value ^= gray
        gray >>= 1
    return value


def code_from_volts(volts, supply, margin=0.2):
    """Binary code from bit voltages, most significant first.

    A bit must sit within margin x supply of a rail; one between is
    undecided and raises, as does a wrong bit count.
    """
    if len(volts) != BITS:
        raise SimulationError(f"{len(volts)} bits, expected {BITS}")
    value = 0
    for volt in volts:
        if volt > (1 - margin) * supply:
            bit = 1
        elif volt < margin * supply:
            bit = 0
        else:
            raise SimulationError(f"bit at {volt:.3f} V is neither low nor high")
        value = value << 1 | bit
    return value


def worst_error(codes, expected):
    """Largest |code - expected| over paired lists."""
    if len(codes) != len(expected) or not codes:
        raise ValueError("codes and expected codes must pair up")
    return max(abs(code - want) for code, want in zip(codes, expected))
