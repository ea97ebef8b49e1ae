import pytest

from rowramp.codes import binary_to_gray, code_from_volts, gray_to_binary, worst_error
from rowramp.ngspice import SimulationError


def test_gray_round_trip_changes_one_bit_a_step():
    for value in range(128):
        assert gray_to_binary(binary_to_gray(value)) == value
    for value in range(127):
        assert bin(binary_to_gray(value) ^ binary_to_gray(value + 1)).count("1") == 1


def test_gray_known_values():
    assert binary_to_gray(2) == 3
    assert gray_to_binary(3) == 2
    assert gray_to_binary(0b1000000) == 127


def test_gray_out_of_range():
    with pytest.raises(ValueError):
        gray_to_binary(128)
    with pytest.raises(ValueError):
        binary_to_gray(-1)


def test_code_from_volts_order_and_threshold():
    # 112 = 1110000, most significant bit first
    assert code_from_volts([1.8, 1.8, 1.8, 0, 0, 0, 0], 1.8) == 112
    assert code_from_volts([0, 0, 0, 0, 1.8, 1.8, 1.8], 1.8) == 7


def test_code_from_volts_rejects_undecided_and_short():
    with pytest.raises(SimulationError):
        code_from_volts([0.9, 0, 0, 0, 0, 0, 0], 1.8)
    with pytest.raises(SimulationError):
        code_from_volts([0, 0, 0], 1.8)


def test_worst_error_both_orders():
    assert worst_error([1, 40, 87, 124], [1, 40, 85, 124]) == 2
    assert worst_error([3, 40, 85, 124], [1, 40, 85, 124]) == 2
    assert worst_error([1, 40, 85, 121], [1, 40, 85, 124]) == 3
    with pytest.raises(ValueError):
        worst_error([1, 2], [1])
