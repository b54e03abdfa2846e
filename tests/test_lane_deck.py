import re

import numpy as np
import pytest

from benches import lane, offset
from model import eye


def edges(text):
    return {int(phase): float(delay) for phase, delay in re.findall(r"Vck(\d) \S+ 0 pulse\(0 \{vdd\} (\S+) ", text)}


def test_phases_sample_their_own_symbols():
    sample_at, delay = 150e-12, 20e-12
    found = edges(lane.clock_sources(sample_at, delay))
    for phase in range(4):
        # mid-swing of the source plus the buffer's delay lands on symbol 4n + p's sampling instant
        middle = found[phase] + lane.RAMP / 2
        target = lane.START + phase * lane.UI + sample_at
        periods = (middle + delay - target) / lane.PERIOD
        assert periods == pytest.approx(round(periods), abs=1e-9)
    assert (found[1] - found[0]) % lane.PERIOD == pytest.approx(lane.UI)


def test_a_later_buffer_moves_the_sources_earlier():
    early = edges(lane.clock_sources(150e-12, 10e-12))
    late = edges(lane.clock_sources(150e-12, 30e-12))
    assert (early[0] - late[0]) % lane.PERIOD == pytest.approx(20e-12)
    assert (late[0] - early[0]) % lane.PERIOD == pytest.approx(lane.PERIOD - 20e-12)


def test_codes_are_twos_complement_on_their_own_pins():
    text = lane.static_inputs(5, [-1, 3] + [0] * 10)
    high = set(re.findall(r"^R(\S+) \S+ vdd 1k", text, re.M))
    assert {"b0", "b2"} <= high and "b1" not in high
    assert {f"c0_{bit}" for bit in range(9)} <= high
    assert {"c1_0", "c1_1"} <= high and "c1_2" not in high and "c1_8" not in high


def walk(values, start=4):
    taken = []

    def score(code):
        taken.append(code)
        return values[code]

    best, scores = lane.climb(score, start, range(len(values)))
    return best, scores, taken


def test_climb_finds_a_peak_above_the_first_code():
    best, scores, taken = walk([0.1, 0.2, 0.3, 0.4, 0.5, 0.9, 0.7, 0.6])
    assert best == 5
    assert taken == [4, 5, 6]
    assert scores[6] == 0.7


def test_climb_finds_a_peak_below_the_first_code():
    best, _, taken = walk([0.6, 0.7, 0.9, 0.5, 0.4, 0.3, 0.2, 0.1])
    assert best == 2
    assert taken == [4, 5, 3, 2, 1]


def test_climb_stops_at_either_end():
    assert walk([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8])[0] == 7
    assert walk([0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1])[0] == 0
    assert walk([0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1], start=7)[0] == 0


def test_climb_keeps_the_first_code_when_both_neighbours_are_lower():
    best, _, taken = walk([0.1, 0.2, 0.3, 0.4, 0.9, 0.4, 0.3, 0.2])
    assert best == 4
    assert taken == [4, 5, 3]


def test_climb_refuses_a_first_code_outside_the_range():
    with pytest.raises(ValueError):
        lane.climb(lambda code: 0.0, 9, range(8))


def test_climb_passes_a_failed_run_on():
    def score(code):
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        lane.climb(score, 4, range(8))


def eye_of(height, width):
    sub = eye.SubEye(height, width, 0.0, 0.0)
    return eye.Eye((sub, sub, sub), 0.0, 0.0, height, (0.0, 0.0, 0.0))


def test_margin_takes_the_tighter_direction():
    # 70 mV is twice the height; 0.3 UI is exactly the width
    assert lane.margin(eye_of(70e-3, 0.3)) == pytest.approx(1.0)
    assert lane.margin(eye_of(35e-3, 0.6)) == pytest.approx(1.0)
    assert lane.margin(eye_of(70e-3, 0.6)) == pytest.approx(2.0)
    assert lane.margin(eye_of(17.5e-3, 0.6)) == pytest.approx(0.5)
    assert lane.margin(eye_of(70e-3, 0.15)) == pytest.approx(0.5)


def test_margin_prefers_the_balanced_eye():
    tall_narrow = eye_of(75e-3, 0.18)
    balanced = eye_of(62e-3, 0.5)
    assert lane.margin(balanced) > lane.margin(tall_narrow)


def trimmed(trim=0, offset_mv=0.0, lsb_mv=1.0):
    return offset.SeedTrim(0, trim, offset_mv, lsb_mv, -300.0, 300.0)


def test_slicers_are_characterised_at_the_ctle_common_mode(monkeypatch, tmp_path):
    taken = {}

    def common_mode(corner, folder, codes=range(8)):
        taken["codes"] = list(codes)
        return 0.4361

    def characterise(corner, folder, seeds, common_mode=offset.COMMON_MODE):
        taken["characterise"] = common_mode
        return [trimmed(trim=slicer, lsb_mv=2.0) for slicer in range(len(list(seeds)))]

    def sampling_delay(corner, folder, common_mode):
        taken["sampling"] = common_mode
        return 21e-12

    monkeypatch.setattr(offset, "ctle_common_mode", common_mode)
    monkeypatch.setattr(offset, "characterise", characterise)
    monkeypatch.setattr(lane, "sampling_delay", sampling_delay)
    found, trims, codes, delay = lane.characterise_slicers(None, tmp_path, 5, [-40.0, 0.0, 40.0])
    assert found == 0.4361
    assert taken == {"codes": [5], "characterise": 0.4361, "sampling": 0.4361}
    assert codes[:3] == [-20, 1, 22]
    assert delay == 21e-12


def test_trip_points_take_each_slicer_offset_and_step():
    # raw offset 0.4 - 5 x 1.4 = -6.6 mV, so code 25 lands at 28.4 mV
    trims = [trimmed(5, 0.4, 1.4)] + [trimmed(0, -0.5, 2.0)] * 11
    found = lane.trip_points(trims, [25] + [-10] * 11)
    assert found[0] == pytest.approx(28.4)
    assert found[1:] == pytest.approx([-20.5] * 11)
    with pytest.raises(offset.OffsetError):
        lane.trip_points(trims[:11], [0] * 11)
    with pytest.raises(offset.OffsetError):
        lane.trip_points(trims, [0] * 11)
    with pytest.raises(offset.OffsetError):
        lane.trip_points([trimmed(0, np.nan, 1.4)] * 12, [0] * 12)


CENTRES = (-40.0, 0.0, 40.0)
HEIGHTS = (50.0, 60.0, 40.0)


def placed(moves):
    """Every slicer at its sub-eye's centre, except those moved by the given mV."""
    trips = [CENTRES[slicer % 3] for slicer in range(12)]
    for slicer, move in moves.items():
        trips[slicer] += move
    return trips


def test_placement_of_one_outer_threshold():
    # 4 mV off a 40 mV upper sub-eye is 10 %, whichever side
    assert lane.threshold_placement(placed({2: 4.0}), CENTRES, HEIGHTS) == pytest.approx(10.0)
    assert lane.threshold_placement(placed({2: -4.0}), CENTRES, HEIGHTS) == pytest.approx(10.0)
    # the same 4 mV in the 50 mV lower sub-eye is 8 %
    assert lane.threshold_placement(placed({3: 4.0}), CENTRES, HEIGHTS) == pytest.approx(8.0)
    # a threshold on the wrong side of zero, as a swapped sign would put it
    assert lane.threshold_placement(placed({5: -80.0}), CENTRES, HEIGHTS) == pytest.approx(200.0)
    assert lane.threshold_placement(placed({}), CENTRES, HEIGHTS) == 0


def test_placement_leaves_the_middle_slicers_out():
    assert lane.threshold_placement(placed({1: 25.0, 10: -25.0}), CENTRES, HEIGHTS) == 0


def test_placement_takes_the_worst_in_either_order():
    assert lane.threshold_placement(placed({0: 5.0, 11: 8.0}), CENTRES, HEIGHTS) == pytest.approx(20.0)
    assert lane.threshold_placement(placed({0: 8.0, 11: 5.0}), CENTRES, HEIGHTS) == pytest.approx(16.0)
    assert lane.threshold_placement(placed({0: -15.0, 11: 5.0}), CENTRES, HEIGHTS) == pytest.approx(30.0)


@pytest.mark.parametrize("damage", ["short", "nan", "shut", "centres", "missing"])
def test_placement_refuses_missing_or_garbled_input(damage):
    trips, centres, heights = placed({}), list(CENTRES), list(HEIGHTS)
    if damage == "short":
        trips = trips[:11]
    elif damage == "nan":
        trips[4] = np.nan
    elif damage == "shut":
        heights[2] = -3.0
    elif damage == "centres":
        centres = centres[:2]
    else:
        heights = None
    with pytest.raises(eye.EyeError):
        lane.threshold_placement(trips, centres, heights)
