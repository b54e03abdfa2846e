import numpy as np
import pytest

from benches import offset
from benches.offset import OffsetError

LEVELS = np.array(offset.LEVELS, dtype=float)


def test_tap_states_are_the_thermometer_code():
    assert offset.tap_states(-3) == (False, False, False)
    assert offset.tap_states(-1) == (True, False, False)
    assert offset.tap_states(1) == (True, True, False)
    assert offset.tap_states(3) == (True, True, True)
    for level in (0, 2, -5, None):
        with pytest.raises(OffsetError):
            offset.tap_states(level)


def test_tap_lines_drive_each_complement():
    lines, ports = offset.tap_lines(4, -1, "vtap1")
    rails = {line.split()[1]: line.split()[2] for line in lines}
    assert rails == {"tp4_0": "vdd", "tn4_0": "vss", "tp4_1": "vss", "tn4_1": "vdd", "tp4_2": "vss", "tn4_2": "vdd"}
    assert ports.split() == ["tp4_0", "tp4_1", "tp4_2", "tn4_0", "tn4_1", "tn4_2", "vtap1", "tq4", "tqb4"]


def test_tap_dac_at_full_code():
    lines = offset.tap_dac_lines([0, 2])
    assert sum(line.startswith("xbias ") for line in lines) == 1
    assert [line.split()[2] for line in lines if line.startswith("rh")] == ["vdd"] * 6
    dacs = [line.split() for line in lines if line.startswith("xdfe")]
    assert [(words[8], words[-1]) for words in dacs] == [("vtap0", "dfe_dac"), ("vtap2", "dfe_dac")]
    assert [line.split()[2] for line in offset.tap_dac_lines([0], code=5) if line.startswith("rh")] == \
        ["vdd", "vss", "vdd", "vss", "vss", "vss"]
    with pytest.raises(OffsetError):
        offset.tap_dac_lines([0], code=64)


def test_tap_decks_take_one_dac_for_three_slicers(monkeypatch):
    decks = []

    def run_clean(corner, lines, title, name, folder, methods):
        decks.append("\n".join(lines))
        return "".join(f"d{label} = 0.0\n" for label in range(offset.SLICERS_A_DECK)), methods[0]

    monkeypatch.setattr(offset, "run_clean", run_clean)
    decide = offset.Decisions(type("Corner", (), {"vdd": 0.7})(), "unused")
    decide([(None, 0, 0.0, level) for level in (-3, -1, 1, 3, -3, -1, 1)], "tap")
    decide([(None, 0, 0.0)] * 2, "off")
    tapped, off = decks
    assert [line.split()[8] for line in tapped.splitlines() if line.startswith("xdfe")] == ["vtap0", "vtap1", "vtap2"]
    slicers = [line.split() for line in tapped.splitlines() if line.startswith("xs")]
    assert [words[14] for words in slicers] == ["vtap0"] * 3 + ["vtap1"] * 3 + ["vtap2"]
    assert slicers[2][8:14] == ["tp2_0", "tp2_1", "tp2_2", "tn2_0", "tn2_1", "tn2_2"]
    assert "dfe_dac" not in off and "xbias" not in off
    held = [line.split()[8:15] for line in off.splitlines() if line.startswith("xs")][0]
    assert held == ["tp0_0", "tp0_1", "tp0_2", "tn0_0", "tn0_1", "tn0_2", "vss"]
    rails = {line.split()[1]: line.split()[2] for line in off.splitlines() if line.startswith(("rtp0", "rtn0"))}
    assert rails == {"tp0_0": "vdd", "tp0_1": "vss", "tp0_2": "vss", "tn0_0": "vss", "tn0_1": "vdd", "tn0_2": "vdd"}


def test_tap_trips_of_ideal_slicers(monkeypatch):
    weight, share = 32.5e-3, {0: 0.0, 1: 1.5e-3}

    class Decisions:
        def __init__(self, corner, folder, common_mode, tap_off=None):
            pass

        def __call__(self, slicers, name, **options):
            return [signal > offsets[seed] + weight * level + share[seed] * (level > 0)
                    for seed, code, signal, level in slicers]

    offsets = {0: -0.6e-3, 1: 0.9e-3}
    trims = [offset.SeedTrim(seed, 10, offsets[seed] * 1e3, 1.3, -300.0, 300.0) for seed in (0, 1)]
    monkeypatch.setattr(offset, "Decisions", Decisions)
    found = offset.tap_trips(None, "unused", trims)
    grid = 2 * offset.OFFSET_WINDOW / 2 ** offset.TRIP_STEPS * 1e3
    assert found.shape == (2, 4)
    assert found[0] == pytest.approx(-0.6 + 32.5 * LEVELS, abs=grid / 2)
    assert found[1] == pytest.approx(0.9 + 32.5 * LEVELS + 1.5 * (LEVELS > 0), abs=grid / 2)


def test_tap_weight_of_a_known_slope():
    assert offset.tap_weight(1.7 + 32.5 * LEVELS) == pytest.approx(32.5, abs=1e-9)
    assert offset.tap_weight([-60.0, -20.0, 20.0, 60.0]) == pytest.approx(20.0, abs=1e-9)
    assert offset.tap_weight([60.0, -60.0], levels=(3, -3)) == pytest.approx(20.0)


def test_tap_weight_rejects_a_swapped_or_missing_tap():
    with pytest.raises(OffsetError):
        offset.tap_weight(-32.5 * LEVELS)
    with pytest.raises(OffsetError):
        offset.tap_weight(np.zeros(4))
    with pytest.raises(OffsetError):
        offset.tap_weight([1.0, 2.0, 3.0])
    with pytest.raises(OffsetError):
        offset.tap_weight([-30.0, -10.0, 10.0], levels=(-3, -1, 1))
    with pytest.raises(OffsetError):
        offset.tap_weight([-90.0, np.nan, 30.0, 90.0])


def test_tap_deviations_of_known_trips():
    trips = np.array([0.5 + 30.0 * LEVELS, -1.0 + 30.0 * LEVELS + [0.0, 0.0, 0.0, 0.8]])
    whole, tap = offset.tap_deviations(trips, [0.5, -1.0], 30.0)
    assert whole == pytest.approx(np.array([[0.5] * 4, [-1.0, -1.0, -1.0, -0.2]]))
    assert tap == pytest.approx(np.array([[0.0] * 4, [0.0, 0.0, 0.0, 0.8]]))


def test_tap_deviations_reject_garbled_input():
    trips = 30.0 * np.tile(LEVELS, (2, 1))
    with pytest.raises(OffsetError):
        offset.tap_deviations(trips, [0.0], 30.0)
    with pytest.raises(OffsetError):
        offset.tap_deviations(trips[:, :3], [0.0, 0.0], 30.0)
    with pytest.raises(OffsetError):
        offset.tap_deviations(trips, [0.0, np.nan], 30.0)
    with pytest.raises(OffsetError):
        offset.tap_deviations(trips, [0.0, 0.0], np.inf)


def seeds_of(tap_off, errors, weight=32.5):
    return np.array([off + weight * LEVELS + np.asarray(error) for off, error in zip(tap_off, errors)])


def test_tap_figures_of_known_seeds():
    nominal = 0.2 + 32.5 * LEVELS
    tap_off = [0.4, -1.1, 0.7]
    errors = [[0.0, 0.3, -0.2, 0.1], [0.5, 0.0, 0.0, 0.0], [0.0, 0.0, -2.0, 0.0]]
    figures = offset.tap_figures([3, 8, 12], tap_off, seeds_of(tap_off, errors), nominal)
    assert figures["tap_weight_mv"] == pytest.approx(32.5)
    assert figures["tap_offset_mv"] == pytest.approx(2.0)
    assert figures["tap_offset_seed"] == 12
    assert figures["residual_mv"] == pytest.approx(1.3)
    assert figures["residual_seed"] == 12
    assert figures["residual_tap_off_mv"] == pytest.approx(1.1)


def test_tap_figures_take_the_tap_off_residual_where_it_is_larger():
    nominal = 32.5 * LEVELS
    tap_off = [-2.5, 0.3]
    errors = [[2.0] * 4, [0.0, 0.0, 0.0, 1.2]]
    figures = offset.tap_figures([0, 1], tap_off, seeds_of(tap_off, errors), nominal)
    assert figures["residual_mv"] == pytest.approx(2.5)
    assert figures["residual_seed"] == 0
    assert figures["tap_offset_mv"] == pytest.approx(2.0)
    assert figures["tap_offset_seed"] == 0


def test_tap_figures_pick_the_worst_in_either_order():
    nominal = 32.5 * LEVELS
    tap_off = [0.1, -0.2]
    errors = [[0.0, -0.9, 0.0, 0.0], [0.0, 0.0, 0.0, 1.3]]
    for order in ([0, 1], [1, 0]):
        figures = offset.tap_figures(np.take([5, 9], order), np.take(tap_off, order),
                                     seeds_of(np.take(tap_off, order), np.take(errors, order, axis=0)), nominal)
        assert figures["tap_offset_mv"] == pytest.approx(1.3)
        assert figures["tap_offset_seed"] == 9
        assert figures["residual_mv"] == pytest.approx(1.1)
        assert figures["residual_seed"] == 9


def test_tap_figures_catch_a_swapped_tap():
    nominal = 32.5 * LEVELS
    trips = np.array([0.3 + 32.5 * LEVELS, -0.4 - 32.5 * LEVELS])
    figures = offset.tap_figures([0, 1], [0.3, -0.4], trips, nominal)
    assert figures["tap_offset_mv"] == pytest.approx(6 * 32.5)
    assert figures["tap_offset_seed"] == 1
    assert figures["residual_mv"] == pytest.approx(0.4 + 6 * 32.5)


def test_tap_figures_catch_a_tap_at_twice_its_weight():
    nominal = 32.5 * LEVELS
    trips = np.array([32.5 * LEVELS, 65.0 * LEVELS])
    figures = offset.tap_figures([0, 1], [0.0, 0.0], trips, nominal)
    assert figures["tap_offset_mv"] == pytest.approx(3 * 32.5)
    assert figures["tap_offset_seed"] == 1


def test_tap_figures_reject_garbled_input():
    nominal = 32.5 * LEVELS
    trips = seeds_of([0.1, 0.2], np.zeros((2, 4)))
    with pytest.raises(OffsetError):
        offset.tap_figures([0, 1, 2], [0.1, 0.2], trips, nominal)
    with pytest.raises(OffsetError):
        offset.tap_figures([0, 1], [0.1, 0.2], trips[:1], nominal)
    with pytest.raises(OffsetError):
        offset.tap_figures([0, 1], [0.1, 0.2], trips, nominal[:3])
    with pytest.raises(OffsetError):
        offset.tap_figures([0, 1], [0.1, 0.2], trips, -nominal)
    garbled = trips.copy()
    garbled[1, 2] = np.nan
    with pytest.raises(OffsetError):
        offset.tap_figures([0, 1], [0.1, 0.2], garbled, nominal)
    with pytest.raises(OffsetError):
        offset.tap_figures([], [], np.zeros((0, 4)), nominal)


def test_tap_devices_come_after_the_old_draws():
    devices = offset.matched_devices()
    names = [name for name, _ in devices]
    assert names[:8] == ["dvt_in_p", "dvt_in_n", "dvt_th_p", "dvt_th_n", "dvt_ln_p", "dvt_ln_n", "dvt_lp_p", "dvt_lp_n"]
    for pair in range(3):
        assert {f"dvt_tp{pair}", f"dvt_tn{pair}"} | {f"dvt_tail{pair}_{k}" for k in range(4)} <= set(names[8:])
    assert len(names) == 8 + 3 * 6
    for seed in offset.SEEDS:
        drawn = list(offset.mismatch(seed, devices).values())
        assert drawn[:8] == list(offset.mismatch(seed, devices[:8]).values())


def test_tap_guess_of_known_slicers():
    tap_off = {(4, -7): {("inp", ""): 0.41, ("xs", ".dp"): 0.62, ("tp", "_0"): 0.7}, (None, 2): {("q", ""): 0.05}}
    dac = {"vdd": 0.7, "vtail": 0.23, "h0": 0.7, "vtap0": 0.44, "xdfe0.pd": 0.31, "xbias.g1": 0.27}
    guess = offset.tap_guess([(4, -7, 3), (None, 2, -3), (4, -7, -1), (None, 2, 1)], tap_off, dac, 0.7)
    assert guess["inp0"] == 0.41 and guess["xs2.dp"] == 0.62 and guess["q3"] == 0.05 and "inp1" not in guess
    assert (guess["tp0_0"], guess["tn0_2"], guess["tp1_0"], guess["tn1_2"]) == (0.7, 0.0, 0.0, 0.7)
    assert (guess["tp2_0"], guess["tp2_1"], guess["tp3_1"], guess["tp3_2"]) == (0.7, 0.0, 0.7, 0.0)
    assert (guess["vtap0"], guess["vtap1"], guess["xdfe1.pd"], guess["vtail"], guess["xbias.g1"]) == \
        (0.44, 0.44, 0.31, 0.23, 0.27)
    assert "vdd" not in guess and "xdfe0.pd" in guess and "vtap2" not in guess and "xdfe2.pd" not in guess


def test_tap_guess_rejects_a_slicer_never_solved_or_a_dac_without_vtap():
    tap_off = {(4, -7): {("inp", ""): 0.41}}
    dac = {"vtap0": 0.44}
    with pytest.raises(OffsetError):
        offset.tap_guess([(5, -7, 3)], tap_off, dac, 0.7)
    with pytest.raises(OffsetError):
        offset.tap_guess([(4, 256, 3)], tap_off, dac, 0.7)
    with pytest.raises(OffsetError):
        offset.tap_guess([(4, -7, 3)], tap_off, {"vtail": 0.23}, 0.7)
    with pytest.raises(OffsetError):
        offset.tap_guess([(4, -7, 2)], tap_off, dac, 0.7)


def test_tap_guess_takes_the_last_code_of_a_seed_with_the_tap_off():
    tap_off = {(4, -7): {("inp", ""): 0.41}, (4, 100): {("inp", ""): 0.45}, (4, 3): {("inp", ""): 0.43}}
    guess = offset.tap_guess([(4, -5, None), (4, -7, None)], tap_off, {}, 0.7)
    assert (guess["inp0"], guess["inp1"]) == (0.43, 0.41)
    assert [guess[f"c0_{bit}"] for bit in range(offset.BITS)] == [0.7, 0.7, 0.0] + [0.7] * 6
    assert [guess[f"c1_{bit}"] for bit in range(offset.BITS)] == [0.7, 0.0, 0.0, 0.7] + [0.7] * 5
    assert (guess["tp0_0"], guess["tp0_1"], guess["tn0_0"], guess["tn0_1"]) == (0.7, 0.0, 0.0, 0.7)
    assert not any(node.startswith("vtap") for node in guess)
    assert offset.last_solved(tap_off, 5, 3) is None


def test_slicer_nodes_take_the_label_out():
    solution = {"inp12": 0.4, "inp1": 0.3, "c12_3": 0.7, "xs12.dp": 0.6, "xs120.dp": 0.5, "vtap4": 0.44,
                "xdfe1.pd": 0.3, "ck12": 0.0, "qb12": 0.7, "vbst1": 0.2}
    assert offset.slicer_nodes(solution, 12) == {("inp", ""): 0.4, ("c", "_3"): 0.7, ("xs", ".dp"): 0.6, ("ck", ""): 0.0,
                                                 ("qb", ""): 0.7}
    assert offset.slicer_nodes(solution, 1) == {("inp", ""): 0.3}
