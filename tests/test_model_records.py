import math

import pytest

from scripts.model_records import dynamic_range, overload_level

LEVELS = [-20, -10, -3, -1, 0]


def test_overload_is_the_first_level_past_the_peak_that_drops_six_db():
    assert overload_level(LEVELS, [50, 60, 66, 64, 55]) == 0
    assert overload_level(LEVELS, [50, 60, 66, 55, 64]) == -1


def test_overload_not_reached():
    assert overload_level(LEVELS, [50, 60, 66, 64, 61]) is None


def test_overload_counts_a_failed_run():
    assert overload_level(LEVELS, [50, 60, 66, math.nan, 64]) == -1


def test_overload_needs_rising_levels():
    with pytest.raises(ValueError):
        overload_level([0, -1, -3, -10, -20], [55, 64, 66, 60, 50])
    with pytest.raises(ValueError):
        overload_level(LEVELS, [50, 60])


def test_dynamic_range_from_the_low_end():
    # 1 dB of SNDR per dB of level, 10 dB at -80 dBFS: 0 dB at -90 dBFS
    assert dynamic_range([-80, -70], [10, 20]) == pytest.approx(90)
    assert dynamic_range([-80, -70], [20, 30]) == pytest.approx(100)


def test_dynamic_range_rejects_a_falling_low_end():
    with pytest.raises(ValueError):
        dynamic_range([-80, -70], [20, 10])
