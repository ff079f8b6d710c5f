import math

import pytest

from musth.trim import TrimError, search

LSB = 0.84


def falling(start):
    return lambda code: start - LSB * code


def rising(start):
    return lambda code: start + LSB * code


def test_falling_table_finds_nearest_code():
    code, offset, steps = search(falling(10.3))
    assert code == 12
    assert offset == pytest.approx(10.3 - 12 * LSB)
    assert len(steps) <= 8


def test_neighbour_check_takes_the_upper_code():
    code, offset, _ = search(falling(10.0))
    # 11.9 LSB: the sign search stops at 11 (+0.76 mV) and the check takes 12 (-0.08 mV)
    assert code == 12
    assert abs(offset) < LSB / 2


def test_rising_table():
    code, offset, _ = search(rising(-26.7), falling=False)
    assert code == 32
    assert abs(offset) <= LSB / 2


def test_swapped_sense_misses():
    code, offset, _ = search(rising(-26.7), falling=True)
    assert abs(offset) > 5 * LSB


def test_ends_of_the_range():
    assert search(falling(60.0))[0] == 63
    assert search(falling(-5.0))[0] == 0
    assert search(rising(5.0), falling=False)[0] == 0
    assert search(rising(-60.0), falling=False)[0] == 63


def test_every_start_within_half_an_lsb():
    for tenth in range(-250, 260, 7):
        start = tenth / 10
        code, offset, _ = search(falling(start + 32 * LSB))
        if abs(start) < 26:
            assert abs(offset) <= LSB / 2 + 1e-9, (start, code)


def test_missing_measurement_fails():
    with pytest.raises(TrimError):
        search(lambda code: math.nan)
    with pytest.raises(TrimError):
        search(lambda code: None)
