import numpy as np
import pytest

from model.eye import EyeError, find_delay, measure

UI = 62.5e-12


def pam4_wave(levels, amplitude, rise, fall=None, post=0.0, delay=0.0, first=100e-12, step=0.25e-12):
    """Levels held over each UI, with linear ramps of `rise` (up) or `fall` (down) centred on the UI boundaries."""
    fall = rise if fall is None else fall
    values = amplitude * (np.asarray(levels, float) + post * np.concatenate([[0], levels[:-1]]))
    time = np.arange(0, first + (len(levels) + 6) * UI, step)
    wave = np.zeros_like(time)
    previous = 0.0
    for index, value in enumerate(values):
        edge = first + index * UI + delay
        ramp = rise if value > previous else fall
        start, end = edge - ramp / 2, edge + ramp / 2
        wave = np.where(time >= end, value, np.where(time > start, previous + (value - previous) * (time - start) / ramp, wave))
        previous = value
    return time, wave


def all_pairs():
    """Every transition between the four levels, each level followed by each other."""
    levels = []
    for one in (-3, -1, 1, 3):
        for other in (-3, -1, 1, 3):
            levels += [one, one, other, other]
    return np.array(levels * 2)


def test_clean_eye_height_and_width():
    levels, rise = all_pairs(), 20e-12
    time, wave = pam4_wave(levels, 0.05, rise)
    eye = measure(time, wave, levels, 100e-12, UI, 0.0)
    assert eye.height == pytest.approx(0.1, rel=1e-6)
    # outer sub-eyes close over 2/3 of a ramp, the middle one over 1/2
    low, middle, high = eye.sub_eyes
    assert middle.width_ui == pytest.approx((UI - rise / 2) / UI, abs=0.02)
    assert low.width_ui == pytest.approx((UI - 2 * rise / 3) / UI, abs=0.02)
    assert high.width_ui == pytest.approx((UI - 2 * rise / 3) / UI, abs=0.02)
    assert eye.width_ui == pytest.approx(min(low.width_ui, high.width_ui))


def test_height_follows_amplitude_and_post_cursor():
    levels = all_pairs()
    time, wave = pam4_wave(levels, 0.1, 20e-12, post=0.05)
    eye = measure(time, wave, levels, 100e-12, UI, 0.0)
    assert eye.height == pytest.approx(2 * 0.1 * (1 - 3 * 0.05), rel=0.02)


def test_slow_falling_edge_narrows_the_eye():
    levels, rise, fall = all_pairs(), 10e-12, 40e-12
    time, wave = pam4_wave(levels, 0.05, rise, fall)
    middle = measure(time, wave, levels, 100e-12, UI, 0.0).sub_eyes[1]
    # middle threshold: rising crossings at -rise/4..+rise/4, falling ones at -fall/4..+fall/4
    assert middle.width_ui == pytest.approx((UI - fall / 2) / UI, abs=0.02)
    time, wave = pam4_wave(levels, 0.05, fall, rise)
    assert measure(time, wave, levels, 100e-12, UI, 0.0).sub_eyes[1].width_ui == pytest.approx(middle.width_ui, abs=0.02)


def test_smallest_sub_eye_is_reported_whichever_it_is():
    levels = all_pairs()
    time, wave = pam4_wave(levels, 0.05, 20e-12)
    for squeezed in (3, -3):
        bent = np.where(np.sign(wave) == np.sign(squeezed), wave * np.where(np.abs(wave) > 0.1, 0.9, 1.0), wave)
        eye = measure(time, bent, levels, 100e-12, UI, 0.0)
        heights = [sub.height for sub in eye.sub_eyes]
        assert eye.height == pytest.approx(min(heights))
        assert heights[2 if squeezed > 0 else 0] == pytest.approx(0.1 - 0.015, rel=0.02)


def test_closed_eye_has_no_width():
    levels = all_pairs()
    time, wave = pam4_wave(levels, 0.05, 20e-12)
    eye = measure(time, wave, np.roll(levels, 3), 100e-12, UI, 0.0)
    assert eye.height < 0
    assert eye.width_ui == 0


def test_delay_is_found_and_inversion_refused():
    rng = np.random.default_rng(3)
    levels = rng.choice([-3, -1, 1, 3], 200)
    time, wave = pam4_wave(levels, 0.05, 20e-12, delay=137e-12)
    delay = find_delay(time, wave, levels, 100e-12, UI, (0, 300e-12))
    assert delay == pytest.approx(137e-12, abs=UI / 32)
    assert measure(time, wave, levels, 100e-12, UI, delay).height == pytest.approx(0.1, rel=0.02)
    with pytest.raises(EyeError, match="inverted"):
        find_delay(time, -wave, levels, 100e-12, UI, (0, 300e-12))


@pytest.mark.parametrize("damage", ["nan", "short", "backwards", "levels"])
def test_garbled_input_raises(damage):
    levels = all_pairs()
    time, wave = pam4_wave(levels, 0.05, 20e-12)
    if damage == "nan":
        wave[100] = np.nan
    elif damage == "short":
        time, wave = time[:3], wave[:3]
    elif damage == "backwards":
        time = time[::-1]
    else:
        levels = levels.copy()
        levels[5] = 2
    with pytest.raises(EyeError):
        measure(time, wave, levels, 100e-12, UI, 0.0)


def test_symbols_outside_the_waveform_raise():
    levels = all_pairs()
    time, wave = pam4_wave(levels, 0.05, 20e-12)
    with pytest.raises(EyeError, match="outside"):
        measure(time, wave, levels, 100e-12, UI, 8 * UI)


def test_common_instant_and_thresholds():
    levels, rise = all_pairs(), 20e-12
    time, wave = pam4_wave(levels, 0.05, rise)
    eye = measure(time, wave, levels, 100e-12, UI, 0.0)
    assert eye.common_height == pytest.approx(0.1, rel=1e-6)
    assert eye.common_thresholds == pytest.approx((-0.1, 0.0, 0.1), abs=1e-6)
    assert abs(eye.common_centre) < 0.25


def test_common_instant_follows_the_smallest_sub_eye():
    levels = all_pairs()
    for late in (8e-12, -8e-12):
        time, wave = pam4_wave(levels, 0.05, 20e-12)
        shifted = np.interp(time - late, time, wave)
        # the upper sub-eye comes from the shifted copy, the others from the original
        bent = np.where(wave > 0.1, shifted, wave)
        eye = measure(time, bent, levels, 100e-12, UI, 0.0)
        assert np.sign(eye.common_centre) == np.sign(late)
        assert eye.common_height <= min(sub.height for sub in eye.sub_eyes) + 1e-9


def skewed_wave(levels, first=100e-12, step=0.25e-12):
    """Outer sub-eyes of 60 mV at their best, the lower one at -0.2 UI and the upper at +0.2 UI, and 30 mV at 0.

    The inner levels sit flat at +-30 mV. Each outer level rises towards its sub-eye by 0.15 V a UI up to its best
    instant and falls away three times as fast after it.
    """
    time = np.arange(0, first + (len(levels) + 2) * UI, step)
    index = np.floor((time - first) / UI).astype(int)
    phase = (time - first) / UI - index - 0.5
    inside = (index >= 0) & (index < len(levels))
    level = np.where(inside, np.asarray(levels)[np.clip(index, 0, len(levels) - 1)], 0)
    upper = np.where(phase <= 0.2, 0.09 - 0.15 * (0.2 - phase), 0.09 - 0.45 * (phase - 0.2))
    lower = -np.where(phase >= -0.2, 0.09 - 0.15 * (phase + 0.2), 0.09 - 0.45 * (-0.2 - phase))
    wave = np.select([level == 3, level == 1, level == -1, level == -3], [upper, 0.03, -0.03, lower], 0.0)
    return time, wave


def test_skewed_outer_sub_eyes_give_the_common_height():
    levels = all_pairs()
    time, wave = skewed_wave(levels)
    found = measure(time, wave, levels, 100e-12, UI, 0.0)
    # each outer sub-eye alone opens 60 mV, but at their shared instant both give 30 mV
    assert found.height == pytest.approx(0.06, abs=1e-3)
    assert found.common_height == pytest.approx(0.03, abs=1e-3)
    assert found.common_centre == pytest.approx(0.0, abs=0.01)
    assert found.common_heights == pytest.approx((0.03, 0.06, 0.03), abs=1e-3)
    assert found.common_thresholds == pytest.approx((-0.045, 0.0, 0.045), abs=1e-3)
    # at +-45 mV the upper sub-eye is open from -0.1 to +0.3 UI, the lower from -0.3 to +0.1
    assert found.common_widths_ui[0] == pytest.approx(0.4, abs=0.02)
    assert found.common_widths_ui[2] == pytest.approx(0.4, abs=0.02)
    assert found.common_width_ui == pytest.approx(0.4, abs=0.02)
    # each at its own best instant and midpoint, 60 mV: open from 0 to 0.267 UI
    assert found.sub_eyes[2].width_ui == pytest.approx(0.267, abs=0.02)


def test_common_width_follows_the_thresholds_in_use():
    levels = all_pairs()
    time, wave = skewed_wave(levels)
    high = measure(time, wave, levels, 100e-12, UI, 0.0, thresholds=(-0.045, 0.0, 0.055))
    # 55 mV holds from -0.033 to +0.278 UI
    assert high.common_widths_ui[2] == pytest.approx(0.311, abs=0.02)
    assert high.common_widths_ui[0] == pytest.approx(0.4, abs=0.02)
    # the narrowest of several thresholds counts, in either order
    for pair in ((0.045, 0.055), (0.055, 0.045)):
        assert measure(time, wave, levels, 100e-12, UI, 0.0, thresholds=(-0.045, 0.0, pair)).common_widths_ui[2] \
            == pytest.approx(0.311, abs=0.02)
    # 65 mV is above the upper sub-eye at the common instant, though inside it later
    shut = measure(time, wave, levels, 100e-12, UI, 0.0, thresholds=(-0.045, 0.0, 0.065))
    assert shut.common_widths_ui[2] == 0
    assert shut.common_width_ui == 0
    mirrored = measure(time, wave, levels, 100e-12, UI, 0.0, thresholds=(-0.065, 0.0, 0.045))
    assert mirrored.common_widths_ui == pytest.approx((0.0, high.common_widths_ui[1], 0.4), abs=0.02)


@pytest.mark.parametrize("thresholds", [(0.0, 0.045), (-0.045, 0.0, np.nan), (-0.045, (), 0.045)])
def test_garbled_thresholds_raise(thresholds):
    levels = all_pairs()
    time, wave = skewed_wave(levels)
    with pytest.raises(EyeError):
        measure(time, wave, levels, 100e-12, UI, 0.0, thresholds=thresholds)
