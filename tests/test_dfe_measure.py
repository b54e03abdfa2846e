import numpy as np
import pytest

from benches import dfe

GRID = np.arange(0, dfe.WINDOW, 0.5e-12)


def regenerating(distance, gain=20.0, tau=6e-12, kick=0.0):
    """A latch differential that grows from the input's distance to the trip, clipped at the rails."""
    return np.clip(gain * distance * np.exp(GRID / tau) + kick * np.exp(-GRID / 5e-12), -0.7, 0.7)


def test_thermometer_levels():
    assert dfe.thermometer(-3) == (0, 0, 0)
    assert dfe.thermometer(-1) == (1, 0, 0)
    assert dfe.thermometer(1) == (1, 1, 0)
    assert dfe.thermometer(3) == (1, 1, 1)
    with pytest.raises(dfe.DfeError):
        dfe.thermometer(2)


def test_weight_is_signed_and_per_unit():
    assert dfe.weight(0.09, -0.09) == pytest.approx(0.03)
    assert dfe.weight(-0.09, 0.09) == pytest.approx(-0.03)
    assert dfe.weight(0.03, -0.03, levels=(1, -1)) == pytest.approx(0.03)
    with pytest.raises(dfe.DfeError):
        dfe.weight(np.nan, 0.0)
    with pytest.raises(dfe.DfeError):
        dfe.weight(0.1, 0.0, levels=(3, 3))


@pytest.mark.parametrize("trip", [0.0912, -0.0407, 0.0004])
def test_linear_trip_finds_a_known_trip(trip):
    low, high = trip - 0.0013, trip + 0.0007
    found, apart = dfe.linear_trip((low, high), [regenerating(low - trip), regenerating(high - trip)])
    assert found == pytest.approx(trip, abs=2e-6)
    assert apart
    again, _ = dfe.linear_trip((high, low), [regenerating(high - trip), regenerating(low - trip)])
    assert again == pytest.approx(trip, abs=2e-6)


def test_linear_trip_reads_past_an_early_kick():
    trip = 0.05
    low, high = trip - 0.0005, trip + 0.0005
    found, apart = dfe.linear_trip((low, high), [regenerating(low - trip, kick=0.006),
                                                 regenerating(high - trip, kick=0.006)])
    assert apart
    assert found == pytest.approx(trip, abs=5e-5)


def test_linear_trip_on_one_side_extrapolates_and_says_so():
    trip = 0.02
    low, high = trip + 0.003, trip + 0.005
    found, apart = dfe.linear_trip((low, high), [regenerating(low - trip, gain=2), regenerating(high - trip, gain=2)])
    assert not apart
    assert found == pytest.approx(trip, abs=2e-4)


def test_linear_trip_refuses_bad_records():
    wave = regenerating(0.001)
    with pytest.raises(dfe.DfeError):
        dfe.linear_trip((0.0, 0.001), [wave, wave[:-1]])
    with pytest.raises(dfe.DfeError):
        dfe.linear_trip((0.0, 0.0), [wave, -wave])
    with pytest.raises(dfe.DfeError):
        dfe.linear_trip((0.0, 0.001), [np.zeros(GRID.size), np.full(GRID.size, 1e-3)])
    broken = wave.copy()
    broken[3] = np.nan
    with pytest.raises(dfe.DfeError):
        dfe.linear_trip((0.0, 0.001), [broken, -wave])


def test_next_centre_jumps_towards_a_far_trip():
    assert dfe.next_centre(0.1, 0.004, 0.095, False) == pytest.approx(0.095)
    assert dfe.next_centre(0.1, 0.004, -0.1, False) == pytest.approx(0.1 - dfe.JUMP)
    assert dfe.next_centre(-0.1, 0.004, 0.1, False) == pytest.approx(-0.1 + dfe.JUMP)
    assert dfe.next_centre(0.1, 0.004, 0.2, True) == pytest.approx(0.2)


def test_trip_search_narrows_then_ends_on_a_bracket():
    search = dfe.TripSearch({"a": 0.0})
    low, high = search.trials(["a"])
    assert high - low == pytest.approx(2 * dfe.SPACINGS[0])
    search.update("a", (low, high), 0.001, True)
    assert not search.done()
    low, high = search.trials(["a"])
    assert (low + high) / 2 == pytest.approx(0.001)
    assert high - low == pytest.approx(2 * dfe.SPACINGS[-1])
    search.update("a", (low, high), 0.0012, False)
    assert not search.done()
    search.update("a", (low, high), 0.0011, True)
    assert search.done()
    assert search.found["a"] == pytest.approx(0.0011)


def test_code_steps_of_a_known_curve():
    vtap = np.linspace(0.0, 0.43, 64)
    curve_vtap = vtap[[0, 8, 16, 32, 48, 63]]
    weights, steps = dfe.code_steps(curve_vtap, 0.07 * curve_vtap, vtap)
    assert weights[-1] == pytest.approx(0.07 * 0.43)
    assert np.allclose(steps, 0.07 * 0.43 / 63)
    _, doubled = dfe.code_steps(curve_vtap, 0.14 * curve_vtap, vtap)
    assert doubled.max() == pytest.approx(2 * steps.max())
    with pytest.raises(dfe.DfeError):
        dfe.code_steps(curve_vtap, 0.07 * curve_vtap, np.append(vtap, 0.5))
    with pytest.raises(dfe.DfeError):
        dfe.code_steps(curve_vtap[:2], curve_vtap[:2], vtap)
    with pytest.raises(dfe.DfeError):
        dfe.code_steps(np.array([0.0, 0.1, 0.1]), np.zeros(3), vtap[:2])


def test_code_steps_find_a_carry_step():
    vtap = np.linspace(0.0, 0.43, 64)
    vtap[32:] += 0.02
    curve_vtap = vtap[[0, 8, 16, 24, 32, 40, 48, 63]]
    _, steps = dfe.code_steps(curve_vtap, 0.07 * curve_vtap, vtap)
    assert int(np.argmax(steps)) + 1 == 32


def test_crossing_after_both_directions():
    time = np.linspace(0, 100e-12, 101)
    wave = np.interp(time, [0, 20e-12, 40e-12, 60e-12, 80e-12], [0, 0, 0.7, 0.7, 0])
    assert dfe.crossing_after(time, wave, 0.63, 0) == pytest.approx(38e-12)
    assert dfe.crossing_after(time, wave, 0.35, 0, "fall") == pytest.approx(70e-12)
    with pytest.raises(dfe.DfeError):
        dfe.crossing_after(time, wave, 0.35, 50e-12)
    with pytest.raises(dfe.DfeError):
        dfe.crossing_after(time, wave, 0.35, 0, "up")


def test_loop_slack_takes_the_latest_tap():
    assert dfe.loop_slack(62.5e-12, [50e-12, 55e-12, 40e-12]) == pytest.approx(7.5e-12)
    assert dfe.loop_slack(62.5e-12, [40e-12, 55e-12, 50e-12]) == pytest.approx(7.5e-12)
    assert dfe.loop_slack(62.5e-12, [70e-12, 40e-12, 40e-12]) == pytest.approx(-7.5e-12)
    with pytest.raises(dfe.DfeError):
        dfe.loop_slack(62.5e-12, [50e-12, 55e-12])


def test_average_power_of_a_steady_draw():
    time = np.linspace(0, 1e-9, 11)
    assert dfe.average_power(time, np.full(11, -1e-4), 0.7, 0) == pytest.approx(70e-6)
    with pytest.raises(dfe.DfeError):
        dfe.average_power(time, np.full(11, -1e-4), 0.7, 2e-9)


def test_place_and_pack_keep_each_group_in_phase_order():
    groups = [[(0, 0.3), (1, 0.1)], [(2, -0.3), (3, -0.1)], [(1, 0.3), (2, 0.2)]]
    order = dfe.pack(groups)
    values, starts = dfe.place([groups[index] for index in order])
    for index, start in zip(order, starts):
        for offset, (phase, value) in enumerate(groups[index]):
            assert dfe.slot_phase(start + offset) == phase
            assert values[start + offset] == value
    assert len(values) == dfe.PHASES + 6 + 1 + 1


def test_loop_groups_put_the_inputs_on_the_tap_side():
    centres = {((phase - 1) % 4, phase, level): 0.03 * level for phase in range(4) for level in (3, -3)}
    groups, tests = dfe.loop_groups(centres)
    assert len(groups) == 8
    for group, test in zip(groups, tests):
        (_, drive), (_, previous_input), (_, own_input) = group
        sign = test["sign"]
        assert np.sign(drive) == sign
        assert previous_input == pytest.approx(0.09 * sign + sign * dfe.LOOP_INPUT)
        assert own_input == pytest.approx(0.09 * sign - sign * dfe.LOOP_INPUT)
