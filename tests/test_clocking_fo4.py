import numpy as np
import pytest

from benches import clocking

PS = 1e-12
VDD = 0.7


def wave(time, start_level, edges, edge=10 * PS):
    """A piecewise-linear wave from start_level, each edge a (time, new level) ramp of 10 ps."""
    points, levels, level = [0.0], [start_level], start_level
    for when, new in edges:
        points += [when, when + edge]
        levels += [level, new]
        level = new
    points.append(time[-1])
    levels.append(level)
    return np.interp(time, points, levels)


def driving_edges(periods=2, first=50 * PS, period=400 * PS):
    return [(first + cycle * period + half * period / 2, 0 if half else VDD) for cycle in range(periods) for half in (0, 1)]


def inverter_pair(fall_delay, rise_delay, periods=2):
    """A driving wave and its inverse, whose falls lag the driving rises and whose rises lag the falls."""
    time = np.arange(0, 900 * PS, 0.25 * PS)
    edges = driving_edges(periods)
    driven = [(when + (fall_delay if level else rise_delay), 0 if level else VDD) for when, level in edges]
    return time, wave(time, 0, edges), wave(time, VDD, driven)


def test_fo4_delay_is_the_mean_of_both_edges():
    time, driving, driven = inverter_pair(8 * PS, 12 * PS)
    assert clocking.fo4_delay(time, driving, driven, VDD) == pytest.approx(10 * PS, abs=0.1 * PS)


def test_fo4_delay_in_both_orders_of_unequal_edges():
    slow_fall = clocking.fo4_delay(*inverter_pair(16 * PS, 4 * PS), VDD)
    slow_rise = clocking.fo4_delay(*inverter_pair(4 * PS, 16 * PS), VDD)
    assert slow_fall == pytest.approx(10 * PS, abs=0.1 * PS)
    assert slow_rise == pytest.approx(10 * PS, abs=0.1 * PS)


def test_fo4_delay_scales_with_the_delay():
    short = clocking.fo4_delay(*inverter_pair(5 * PS, 5 * PS), VDD)
    long = clocking.fo4_delay(*inverter_pair(10 * PS, 10 * PS), VDD)
    assert long / short == pytest.approx(2, rel=0.02)


def test_a_driven_wave_that_does_not_invert_fails():
    time, driving, _ = inverter_pair(5 * PS, 5 * PS)
    follower = wave(time, 0, [(when + 10 * PS, level) for when, level in driving_edges()])
    with pytest.raises(ValueError, match="no rise edge"):
        clocking.fo4_delay(time, driving, follower, VDD)


def test_a_flat_driven_wave_fails():
    time, driving, _ = inverter_pair(5 * PS, 5 * PS)
    with pytest.raises(ValueError, match="no"):
        clocking.fo4_delay(time, driving, np.full_like(time, VDD), VDD)


def test_a_driving_wave_with_one_period_fails():
    time, driving, driven = inverter_pair(5 * PS, 5 * PS, periods=1)
    with pytest.raises(ValueError, match="fewer than two"):
        clocking.fo4_delay(time, driving, driven, VDD)


def test_a_garbled_wave_fails():
    time, driving, driven = inverter_pair(8 * PS, 8 * PS)
    driven[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        clocking.fo4_delay(time, driving, driven, VDD)


def test_the_library_conditions_cover_every_corner_process():
    assert set(clocking.LIBRARY_CONDITIONS) == {"tt", "ss", "ff"}
    assert clocking.LIBRARY_CONDITIONS["ss"][0] < clocking.LIBRARY_CONDITIONS["ff"][0]
