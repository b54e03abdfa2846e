import numpy as np
import pytest

from benches import offset
from benches.offset import OffsetError
from model import spice

CASES = spice.ROOT / "tests" / "cases" / "slicer"


def slicer(trip):
    """Decisions of an ideal slicer whose input trip point is `trip`."""
    return lambda inputs: [value > trip for value in inputs]


def test_trip_point_of_known_slicer():
    records = offset.bisect(slicer(3.7e-3), [(-0.064, 0.064)], steps=12)
    assert offset.trip_point(*records[0]) == pytest.approx(3.7e-3, abs=0.064 / 2 ** 12)
    records = offset.bisect(slicer(-0.21), [(-0.3, 0.3)], steps=12)
    assert offset.trip_point(*records[0]) == pytest.approx(-0.21, abs=0.3 / 2 ** 11)


def test_bisect_halves_every_bracket_at_once():
    records = offset.bisect(slicer(0.01), [(-0.064, 0.064), (0.1, 0.612)], steps=9)
    assert offset.trip_point(*records[0]) == pytest.approx(0.01, abs=0.128 / 2 ** 9)
    assert records[0][0][:2] == pytest.approx([0.0, 0.032])
    assert records[1][1] == [1] * 9
    with pytest.raises(OffsetError):
        offset.trip_point(*records[1])


def test_trip_point_in_any_order():
    inputs = [0.004, -0.002, 0.001, 0.0025, -0.01]
    decisions = [1, 0, 0, 1, 0]
    assert offset.trip_point(inputs, decisions) == pytest.approx(0.00175)
    order = [3, 0, 4, 1, 2]
    assert offset.trip_point(np.take(inputs, order), np.take(decisions, order)) == pytest.approx(0.00175)


def test_trip_point_catches_a_swapped_sign():
    inputs = np.linspace(-0.01, 0.01, 21)
    with pytest.raises(OffsetError):
        offset.trip_point(inputs, (inputs < 0.003).astype(int))


def test_trip_point_rejects_garbled_records():
    with pytest.raises(OffsetError):
        offset.trip_point([], [])
    with pytest.raises(OffsetError):
        offset.trip_point([0.001, 0.002], [1])
    with pytest.raises(OffsetError):
        offset.trip_point([0.001, np.nan], [0, 1])
    with pytest.raises(OffsetError):
        offset.trip_point([0.001, 0.002], [0, 2])
    with pytest.raises(OffsetError):
        offset.trip_point([0.001, 0.002, 0.003], [0, 0, 0])


def test_successive_approximation_finds_the_trim():
    lsb = 1.33e-3

    def decide(offsets):
        return lambda codes: [0 > code * lsb + own for code, own in zip(codes, offsets)]

    offsets = [20e-3, -45.5e-3, 0.2e-3, -0.2e-3, 1.0, -1.0]
    assert offset.successive_approximation(decide(offsets), len(offsets)) == [-16, 34, -1, 0, -256, 255]


def test_successive_approximation_counts_decisions():
    with pytest.raises(OffsetError):
        offset.successive_approximation(lambda codes: [True], 2)


def test_worst_in_either_order():
    assert offset.worst([0.4, -1.375, 1.2]) == (1, -1.375)
    assert offset.worst([1.2, -1.375, 0.4][::-1]) == (1, -1.375)
    assert offset.worst([-0.3, 2.5]) == (1, 2.5)
    assert offset.worst([2.5, -0.3]) == (0, 2.5)
    with pytest.raises(OffsetError):
        offset.worst([])
    with pytest.raises(OffsetError):
        offset.worst([1.0, np.nan])


def test_codes_from_trim_and_lsb():
    result = offset.SeedTrim(seed=3, trim=33, offset_mv=-0.6, lsb_mv=1.36, low_mv=-393.5, high_mv=301.5)
    assert result.code(0) == 33
    assert result.code(200) == 33 + 147
    assert result.code(-200) == 33 - 147
    assert result.code(400) == 255
    assert result.code(-400) == -256
    assert result.range_mv == pytest.approx(301.5)
    assert result.raw_offset_mv == pytest.approx(-0.6 - 33 * 1.36)


def test_nonlinearity_of_known_transfers():
    codes = np.arange(-256, 256)
    assert offset.nonlinearity(codes, codes * 1.33e-3) == pytest.approx(0, abs=1e-9)
    bent = codes * 1.33e-3 + np.where(codes >= 0, 0.5 * 1.33e-3, 0)
    assert offset.nonlinearity(codes, bent) == pytest.approx(0.5, abs=0.01)
    sparse = offset.carry_codes()
    assert offset.nonlinearity(sparse, np.array(sparse) * 1.33e-3) == pytest.approx(0, abs=1e-9)
    missing = np.array(sparse) * 1.33e-3 + np.where(np.array(sparse) >= 0, -1.33e-3, 0)
    assert offset.nonlinearity(sparse, missing) == pytest.approx(1, abs=0.01)


def test_nonlinearity_rejects_garbled_transfers():
    codes = np.arange(-4, 4)
    with pytest.raises(OffsetError):
        offset.nonlinearity(codes, -codes * 1e-3)
    with pytest.raises(OffsetError):
        offset.nonlinearity(codes[::-1], codes[::-1] * 1e-3)
    with pytest.raises(OffsetError):
        offset.nonlinearity(codes, np.where(codes == 0, np.nan, codes * 1e-3))
    with pytest.raises(OffsetError):
        offset.nonlinearity([0, 2, 4], [0, 2e-3, 4e-3])


def test_carry_codes_hold_every_major_carry():
    codes = offset.carry_codes()
    assert codes == sorted(set(codes))
    for bit in range(9):
        assert -256 + (1 << bit) - 1 in codes and -256 + (1 << bit) in codes
    assert {-256, -1, 0, 255} <= set(codes)


def test_matched_devices_of_a_cell():
    assert offset.matched_devices(CASES / "pair.sp") == [("dvt_a", 4), ("dvt_b", 2)]
    with pytest.raises(OffsetError):
        offset.matched_devices(CASES / "no_fins.sp")
    with pytest.raises(OffsetError):
        offset.matched_devices(CASES / "no_mismatch.sp")


def test_mismatch_is_seeded_and_scaled_by_fins():
    devices = [("dvt_a", 4), ("dvt_b", 16)]
    assert offset.mismatch(7, devices) == offset.mismatch(7, devices)
    assert offset.mismatch(7, devices) != offset.mismatch(8, devices)
    draws = np.array([list(offset.mismatch(seed, devices).values()) for seed in range(2000)])
    assert np.std(draws[:, 0]) == pytest.approx(12.5e-3, rel=0.06)
    assert np.std(draws[:, 1]) == pytest.approx(6.25e-3, rel=0.06)
    text = offset.mismatch_text(7, devices)
    values = dict(item.split("=") for item in text.split())
    assert list(values) == ["dvt_a", "dvt_b"]
    assert float(values["dvt_a"]) == pytest.approx(offset.mismatch(7, devices)["dvt_a"], rel=1e-5)


def test_slicer_cell_has_its_matched_pairs():
    names = dict(offset.matched_devices())
    for pair in ("in", "th", "ln", "lp"):
        assert names[f"dvt_{pair}_p"] == names[f"dvt_{pair}_n"]


def test_code_lines_of_twos_complement():
    assert [line.split()[2] for line in offset.code_lines(0, -1)] == ["vdd"] * 9
    assert [line.split()[2] for line in offset.code_lines(0, 1)] == ["vdd"] + ["vss"] * 8
    assert [line.split()[2] for line in offset.code_lines(0, -256)] == ["vss"] * 8 + ["vdd"]
    with pytest.raises(OffsetError):
        offset.code_lines(0, 256)


def test_narrowed_bracket_lies_on_the_grid_of_the_whole_search():
    grid = 0.128 / 2 ** offset.TRIP_STEPS
    low, high = offset.narrowed((-0.064, 0.064), 0.0101, 6)
    assert (low, high) == pytest.approx((0.01 - 0.008, 0.01 + 0.008))
    assert high - low == pytest.approx(grid * 2 ** 6)
    assert offset.narrowed((0.1, 0.228), 0.5, 3) == pytest.approx((0.228 - 8 * grid, 0.228))
    assert offset.narrowed((-0.064, 0.064), 0.0, offset.TRIP_STEPS) == pytest.approx((-0.064, 0.064))


def test_narrowed_bracket_rejects_garbled_input():
    for bracket, guess, steps in (((-0.064, 0.064), 0.0, 0), ((-0.064, 0.064), 0.0, offset.TRIP_STEPS + 1),
                                  ((0.064, -0.064), 0.0, 6), ((-0.064, 0.064), float("nan"), 6)):
        with pytest.raises(OffsetError):
            offset.narrowed(bracket, guess, steps)


def test_guided_trips_end_where_the_whole_search_ends():
    trips = {0: 0.00337, 1: -0.0215, 2: 0.0402}

    def decide(slicers, name):
        names.append(name)
        return [value > trips[seed] for seed, code, value in slicers]

    slicers = [(seed, 0, float) for seed in trips]
    brackets = [(-0.064, 0.064)] * 3
    names = []
    whole = offset.trips(decide, slicers, brackets, "whole")
    names = []
    guided = offset.guided_trips(decide, slicers, brackets, [0.001, -0.03, 0.03], "guided", 6)
    assert guided == pytest.approx(whole, abs=1e-12)
    assert whole == pytest.approx(list(trips.values()), abs=0.128 / 2 ** offset.TRIP_STEPS)
    assert names == [f"guided_{step}" for step in range(1, 7)] + [f"guided_whole_{step}" for step in range(1, 10)]


def test_guided_trips_fail_where_the_whole_search_fails():
    with pytest.raises(OffsetError):
        offset.guided_trips(lambda slicers, name: [True] * len(slicers), [(0, 0, float)], [(-0.064, 0.064)], [0.0],
                            "stuck", 6)
