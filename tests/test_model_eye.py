import itertools

import numpy as np
import pytest
from scipy.special import ndtr

from model import stateye
from model.stateye import LEVELS, Link, StatisticalEyeError, Transfer

SAMPLES = 10
Q = 7.0345  # Q of 1e-12


def flat(cursors, first=4, length=64):
    """A pulse whose cursor k holds over the whole of UI first + k, so the instant inside a UI does not matter."""
    pulse = np.zeros(length * SAMPLES)
    for k, value in enumerate(cursors):
        pulse[(first + k) * SAMPLES:(first + k + 1) * SAMPLES] = value
    return pulse


def link(cursors, transfer=None, aggressors=(), **options):
    return Link(flat(cursors), tuple(flat(pulse) for pulse in aggressors), SAMPLES, transfer or Transfer.linear(),
                **options)


MAIN = 4 * SAMPLES + SAMPLES // 2


def heights(found, noise=0.0, wander=0.0):
    return np.array(stateye.Eye(found).at(MAIN, noise, wander).heights)


def test_one_cursor_gives_the_level_spacing():
    assert heights(link([40.0])) == pytest.approx([80.0] * 3, abs=1e-3)
    # without noise each edge of a level off the grid moves by up to one grid step
    assert heights(link([17.3])) == pytest.approx([34.6] * 3, abs=3 * stateye.RESOLUTION)


def test_a_post_cursor_takes_twice_its_peak_sum_either_sign():
    for post in (6.0, -6.0):
        assert heights(link([40.0, post])) == pytest.approx([80.0 - 2 * 3 * 6.0] * 3, abs=1e-3)
    assert heights(link([40.0, 0.0, 0.0, 2.5])) == pytest.approx([80.0 - 15.0] * 3, abs=1e-3)


def test_noise_alone_takes_twice_q_sigma():
    for sigma in (1.0, 2.5):
        assert heights(link([40.0]), sigma) == pytest.approx([80.0 - 2 * Q * sigma] * 3, abs=0.01)
    # wander adds to the noise in quadrature
    assert heights(link([40.0]), 3.0, wander=4.0) == pytest.approx([80.0 - 2 * Q * 5.0] * 3, abs=0.01)


def test_offset_moves_the_eye_and_not_its_height():
    centred = stateye.Eye(link([40.0])).at(MAIN, 1.0)
    moved = stateye.Eye(link([40.0], offset=7.0)).at(MAIN, 1.0)
    assert moved.heights == pytest.approx(centred.heights)
    assert np.array(moved.thresholds) == pytest.approx(np.array(centred.thresholds) + 7.0)
    assert centred.thresholds == pytest.approx((-80.0, 0.0, 80.0), abs=0.01)


def test_crosstalk_closes_by_twice_its_peak_sum():
    found = link([40.0], aggressors=([0.0, 1.5, -0.5], [2.0]))
    assert heights(found) == pytest.approx([80.0 - 2 * 3 * (1.5 + 0.5 + 2.0)] * 3, abs=1e-3)


def brute_force(cursors, main_index, sigma, transfer, target=1e-12):
    """Contour of every sub-eye by enumerating all patterns of the other cursors, each with noise, bisected."""
    others = [value for index, value in enumerate(cursors) if index != main_index]
    sums = np.array([np.dot(others, pattern) for pattern in itertools.product(LEVELS, repeat=len(others))])
    chance = 1 / len(sums)

    def below(points, threshold):
        return chance * ndtr((threshold - points) / sigma).sum()

    def above(points, threshold):
        return chance * ndtr((points - threshold) / sigma).sum()

    def solve(function, points, low, high, rising):
        for _ in range(80):
            middle = (low + high) / 2
            if (function(points, middle) <= target) == rising:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    main = cursors[main_index]
    tops, bottoms = [], []
    for lower, upper in zip(LEVELS[:-1], LEVELS[1:]):
        high_points, low_points = transfer(upper * main + sums), transfer(lower * main + sums)
        tops.append(solve(below, high_points, -1e3, 1e3, True))
        bottoms.append(solve(above, low_points, -1e3, 1e3, False))
    return np.array(tops) - np.array(bottoms)


COMPRESSED_TOP = Transfer(np.array([-400.0, 60.0, 400.0]), np.array([-400.0, 60.0, 150.0]))
COMPRESSED_BOTTOM = Transfer(np.array([-400.0, -60.0, 400.0]), np.array([-150.0, -60.0, 400.0]))


@pytest.mark.parametrize("transfer, smallest", [(Transfer.linear(), None), (COMPRESSED_TOP, 2), (COMPRESSED_BOTTOM, 0)])
def test_statistical_eye_against_every_pattern(transfer, smallest):
    cursors = [3.1, 40.0, -7.7, 2.3]
    found = Link(flat(cursors, first=3), (), SAMPLES, transfer, pre=1, post=2)
    eye = stateye.Eye(found).at(MAIN, 1.7)
    expected = brute_force(cursors, 1, 1.7, transfer)
    assert np.array(eye.heights) == pytest.approx(expected, abs=0.03)
    if smallest is not None:
        assert int(np.argmin(eye.heights)) == smallest
        assert eye.height == pytest.approx(expected[smallest], abs=0.03)


def test_jitter_on_a_sloped_cursor_adds_in_quadrature_by_level():
    # the main cursor rises 1 mV a sample, so level a moves by a * 1 mV a sample of jitter
    pulse = np.zeros(64 * SAMPLES)
    pulse[3 * SAMPLES:6 * SAMPLES] = 40.0 + np.arange(-15, 15) * 1.0
    found = Link(pulse, (), SAMPLES, Transfer.linear(), pre=0, post=0)
    eye = stateye.Eye(found, jitter=2.0, step=1.0).at(4 * SAMPLES + 5, 1.0)
    inner, outer = np.hypot(1.0, 1 * 2.0), np.hypot(1.0, 3 * 2.0)
    level = 40.0
    assert eye.heights[1] == pytest.approx(2 * level - 2 * Q * inner, abs=0.15)
    assert eye.heights[2] == pytest.approx(2 * level - Q * (inner + outer), abs=0.3)
    assert eye.heights[0] == pytest.approx(eye.heights[2], abs=1e-6)
    still = stateye.Eye(found).at(4 * SAMPLES + 5, 1.0)
    assert still.heights[1] == pytest.approx(2 * level - 2 * Q, abs=0.02)


def test_common_instant_is_where_the_smallest_sub_eye_is_tallest():
    pulse = np.zeros(64 * SAMPLES)
    times = np.arange(pulse.size)
    pulse += 40.0 * np.exp(-0.5 * ((times - 45) / 6.0) ** 2)
    found = Link(pulse, (), SAMPLES, Transfer.linear(), pre=0, post=0)
    opening, = stateye.openings(stateye.Eye(found), range(30, 62), [1.0])
    assert opening.common.instant == 45
    assert opening.left < 45 < opening.right
    later = Link(np.roll(pulse, 4), (), SAMPLES, Transfer.linear(), pre=0, post=0)
    assert stateye.openings(stateye.Eye(later), range(30, 62), [1.0])[0].common.instant == 49
    quiet, noisy = stateye.openings(stateye.Eye(found), range(30, 62), [0.5, 3.0])
    assert noisy.height == pytest.approx(quiet.height - 2 * Q * 2.5, abs=0.01)
    assert noisy.right - noisy.left < quiet.right - quiet.left


def test_inverted_pulse_fails():
    with pytest.raises(StatisticalEyeError, match="inverted"):
        link([-40.0])


@pytest.mark.parametrize("x, y", [([0.0, 0.0, 1.0], [0.0, 1.0, 2.0]), ([0.0, 1.0], [1.0, 0.0]), ([0.0, np.nan], [0.0, 1.0]),
                                  ([0.0], [0.0])])
def test_garbled_transfer_fails(x, y):
    with pytest.raises(StatisticalEyeError):
        Transfer(np.array(x), np.array(y))


def test_garbled_link_fails():
    with pytest.raises(StatisticalEyeError):
        Link(np.full(64 * SAMPLES, np.nan), (), SAMPLES, Transfer.linear())
    with pytest.raises(StatisticalEyeError):
        Link(flat([40.0]), (np.zeros(10),), SAMPLES, Transfer.linear())
    with pytest.raises(StatisticalEyeError):
        Link(flat([40.0])[:100], (), SAMPLES, Transfer.linear())
    with pytest.raises(StatisticalEyeError):
        stateye.Eye(link([40.0])).at(MAIN, -1.0)
    with pytest.raises(StatisticalEyeError):
        stateye.Eye(link([40.0]), jitter=1.0)


def test_isi_distribution_keeps_each_cursor_mean_and_mass():
    values, chances = stateye.isi_distribution([0.013, -2.2, 5.0], resolution=0.05)
    assert chances.sum() == pytest.approx(1.0)
    assert np.dot(values, chances) == pytest.approx(0.0, abs=1e-12)
    spread = np.dot(values ** 2, chances)
    assert spread == pytest.approx(5 * (0.013 ** 2 + 2.2 ** 2 + 5.0 ** 2), rel=2e-3)


def test_wander_against_its_closed_form_and_a_random_stream():
    ui, tau, first, level = 1.0, 50.0, 10, 20.0
    ratio = np.exp(-ui / tau)
    k = np.arange(first, first + 40 * 50)
    tail = -level * ui / tau * ratio ** k
    explicit = np.sqrt(5.0) * np.sqrt(np.sum(tail ** 2))
    found = stateye.wander(level, ui, tau, first)
    assert found == pytest.approx(explicit, rel=1e-9)

    stream = np.random.default_rng(7).choice(LEVELS, 200_000).astype(float)
    state, samples = 0.0, []
    for n in range(first, stream.size):
        state = ratio * state + ratio ** first * stream[n - first]
        samples.append(state)
    simulated = level * ui / tau * np.std(samples[5000:])
    assert found == pytest.approx(simulated, rel=0.02)
    assert stateye.wander(2 * level, ui, tau, first) == pytest.approx(2 * found)
    assert stateye.wander(-level, ui, tau, first) == pytest.approx(found)
    with pytest.raises(StatisticalEyeError):
        stateye.wander(level, ui, -tau, first)


def test_pattern_samples_superpose_the_exact_symbols():
    victim = [40.0, 6.0, -2.0]
    aggressor = [0.5, -1.5]
    transfer = Transfer(np.array([-400.0, 100.0, 400.0]), np.array([-400.0, 100.0, 160.0]))
    found = Link(flat(victim, first=2), (flat(aggressor, first=2),), SAMPLES, transfer, offset=1.25)
    rng = np.random.default_rng(3)
    sent = rng.choice(LEVELS, 30).astype(float)
    other = rng.choice(LEVELS, 30).astype(float)
    samples = stateye.pattern_samples(found, sent, [other], 2 * SAMPLES + 5)
    padded = np.concatenate([np.zeros(2), sent])
    padded_other = np.concatenate([np.zeros(2), other])
    for n in range(30):
        linear = sum(victim[k] * padded[n + 2 - k] for k in range(3))
        crosstalk = sum(aggressor[k] * padded_other[n + 2 - k] for k in range(2))
        assert samples[n] == pytest.approx(transfer(linear) + crosstalk + 1.25)

    # an instant one UI later sees the next symbol's sample
    later = stateye.pattern_samples(found, sent, [other], 3 * SAMPLES + 5)
    assert later[:-1] == pytest.approx(samples[1:])


def test_pattern_eye_takes_the_extremes_of_each_level():
    found = link([40.0, 5.0], offset=0.0)
    sent = np.array([3, -3, 1, 1, -1, 3, -1, -3, 1, -3, 3, 3], dtype=float)
    samples = stateye.pattern_samples(found, sent, [], MAIN)
    eye = stateye.pattern_eye(found, sent, [], MAIN, first=1)
    for index, (lower, upper) in enumerate(zip(LEVELS[:-1], LEVELS[1:])):
        assert eye.tops[index] == pytest.approx(samples[1:][sent[1:] >= upper].min())
        assert eye.bottoms[index] == pytest.approx(samples[1:][sent[1:] <= lower].max())


def test_garbled_patterns_fail():
    found = link([40.0], aggressors=([1.0],))
    with pytest.raises(StatisticalEyeError):
        stateye.pattern_samples(found, [1, 3, 2], [[1, 1, 1]], MAIN)
    with pytest.raises(StatisticalEyeError):
        stateye.pattern_samples(found, [1, 3, 1], [[1, 1]], MAIN)
    with pytest.raises(StatisticalEyeError):
        stateye.pattern_samples(found, [1, 3, 1], [], MAIN)
    with pytest.raises(StatisticalEyeError):
        stateye.pattern_eye(found, [1, 3, 1], [[1, 1, 1]], MAIN)
