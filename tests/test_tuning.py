import numpy as np
import pytest

from benches import tuning
from model.spice import SimulationError

FREQ = np.geomspace(1e3, 1e9, 2401)


def integrator(freq, unity, pole):
    """unity / s, with one more pole."""
    s = 2j * np.pi * freq
    return 2 * np.pi * unity / s / (1 + s / (2 * np.pi * pole))


def crossing(unity, pole):
    """Exact unity-gain frequency and phase margin of integrator()."""
    squared = pole ** 2 / 2 * (np.sqrt(1 + 4 * unity ** 2 / pole ** 2) - 1)
    frequency = np.sqrt(squared)
    return frequency, 90 - np.degrees(np.arctan(frequency / pole))


@pytest.mark.parametrize("unity, pole", [(10e6, 20e6), (10e6, 40e6), (20e6, 20e6), (5e6, 200e6)])
def test_phase_margin_of_an_integrator_with_a_pole(unity, pole):
    margin, found = tuning.phase_margin(FREQ, integrator(FREQ, unity, pole))
    frequency, exact = crossing(unity, pole)
    assert found == pytest.approx(frequency, rel=2e-3)
    assert margin == pytest.approx(exact, abs=0.1)


def test_phase_margin_tells_a_pole_twice_as_far():
    # 9.10 MHz against a pole at 20 MHz, 9.72 MHz against one at 40 MHz
    assert tuning.phase_margin(FREQ, integrator(FREQ, 10e6, 20e6))[0] == pytest.approx(65.5, abs=0.2)
    assert tuning.phase_margin(FREQ, integrator(FREQ, 10e6, 40e6))[0] == pytest.approx(76.3, abs=0.2)


def test_phase_margin_of_two_real_poles():
    # dc gain 25 with poles at 400 kHz and 30 MHz, as the loop stands at tt
    s = 2j * np.pi * FREQ
    loop = 25 / (1 + s / (2 * np.pi * 400e3)) / (1 + s / (2 * np.pi * 30e6))
    magnitude = np.abs(loop)
    k = np.argmin(np.abs(magnitude - 1))
    margin, unity = tuning.phase_margin(FREQ, loop)
    assert unity == pytest.approx(FREQ[k], rel=5e-3)
    assert margin == pytest.approx(180 + np.degrees(np.angle(loop[k])), abs=0.2)
    assert 60 < margin < 75


def test_a_loop_of_the_wrong_sign_fails():
    with pytest.raises(SimulationError, match="positively"):
        tuning.phase_margin(FREQ, -integrator(FREQ, 10e6, 20e6))
    s = 2j * np.pi * FREQ
    with pytest.raises(SimulationError, match="positively"):
        tuning.phase_margin(FREQ, -25 / (1 + s / (2 * np.pi * 400e3)))


@pytest.mark.parametrize("damage", ["nan", "short", "falling", "zero", "shape"])
def test_a_garbled_loop_gain_fails(damage):
    freq, loop = FREQ.copy(), integrator(FREQ, 10e6, 20e6)
    if damage == "nan":
        loop[100] = np.nan
    elif damage == "short":
        freq, loop = freq[:2], loop[:2]
    elif damage == "falling":
        freq = freq[::-1]
    elif damage == "zero":
        loop[50] = 0
    else:
        loop = loop[:-1]
    with pytest.raises(SimulationError):
        tuning.phase_margin(freq, loop)


def test_a_loop_gain_that_never_crosses_once_fails():
    s = 2j * np.pi * FREQ
    with pytest.raises(SimulationError, match="below 1 from the start"):
        tuning.phase_margin(FREQ, 0.5 / (1 + s / (2 * np.pi * 1e6)))
    with pytest.raises(SimulationError, match="never falls"):
        tuning.phase_margin(FREQ, 1e6 * np.ones_like(s))
    # the gain comes back above 1, as a voltage injection's error does near the diode's own pole
    rising = integrator(FREQ, 10e6, 20e6) + FREQ / 2e8
    with pytest.raises(SimulationError, match="rises back"):
        tuning.phase_margin(FREQ, rising)


TIME = np.linspace(0, 500e-9, 50001)


def power_up(tau, start=20e-9, final=0.2):
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


@pytest.mark.parametrize("tau", [10e-9, 20e-9])
def test_settling_of_an_exponential(tau):
    # 0.2 V exp(-t / tau) falls to 0.5 mV after tau ln 400
    assert tuning.settling_time(TIME, power_up(tau)) == pytest.approx(20e-9 + tau * np.log(400), rel=1e-3)


def test_settling_from_above_and_below_alike():
    wave = power_up(10e-9)
    assert tuning.settling_time(TIME, 0.4 - wave) == pytest.approx(tuning.settling_time(TIME, wave), rel=1e-6)


def test_settling_takes_the_last_exit_of_a_ringing_wave():
    start, tau, period = 20e-9, 15e-9, 8e-9
    ringing = np.where(TIME < start, 0.0,
                       0.2 * (1 - np.exp(-(TIME - start) / tau) * np.cos(2 * np.pi * (TIME - start) / period)))
    found = tuning.settling_time(TIME, ringing)
    envelope = start + tau * np.log(400)
    assert envelope - period / 2 < found <= envelope
    assert np.all(np.abs(ringing[TIME > found] - ringing[-1]) <= tuning.SETTLE_BAND)
    assert np.abs(ringing[TIME < found][-1] - ringing[-1]) > tuning.SETTLE_BAND * 0.99


def test_settling_band_is_half_a_millivolt():
    wave = power_up(10e-9)
    assert tuning.settling_time(TIME, wave, band=1e-3) == pytest.approx(20e-9 + 10e-9 * np.log(200), rel=1e-3)


@pytest.mark.parametrize("damage", ["nan", "late", "flat", "short", "backwards"])
def test_settling_refuses_what_shows_no_settling(damage):
    time, wave = TIME.copy(), power_up(10e-9)
    if damage == "nan":
        wave[2000] = np.nan
    elif damage == "late":
        wave = power_up(100e-9)
    elif damage == "flat":
        wave = np.full_like(TIME, 0.2)
    elif damage == "short":
        time, wave = time[:2], wave[:2]
    else:
        time = time[::-1]
    with pytest.raises(SimulationError):
        tuning.settling_time(time, wave)


def levels(code, vdd=0.7, low=0.0):
    unsigned = code & 0x1FF
    return {f"trim_bit{bit}": vdd if unsigned >> bit & 1 else low for bit in range(9)}


@pytest.mark.parametrize("code", [0, 1, 63, -1, -2, 255, -256, -37])
def test_decode_reads_twos_complement(code):
    assert tuning.decode(levels(code), 0.7) == code


def test_decode_takes_levels_near_the_rails():
    found = levels(-37)
    found["trim_bit0"] = 0.69
    found["trim_bit2"] = 0.004
    assert tuning.decode(found, 0.7) == -37


@pytest.mark.parametrize("damage", ["middle", "half", "missing", "supply"])
def test_decode_refuses_garbled_levels(damage):
    found, vdd = levels(63), 0.7
    if damage == "middle":
        found["trim_bit3"] = 0.35
    elif damage == "half":
        found = levels(-1, vdd=0.35)
    elif damage == "missing":
        del found["trim_bit8"]
    else:
        vdd = 0.0
    with pytest.raises(SimulationError):
        tuning.decode(found, vdd)


def test_code_bits_are_twos_complement_and_bounded():
    assert tuning.code_bits(-1) == [1] * 9
    assert tuning.code_bits(5) == [1, 0, 1, 0, 0, 0, 0, 0, 0]
    assert tuning.code_bits(-256) == [0] * 8 + [1]
    for code in (256, -257):
        with pytest.raises(SimulationError):
            tuning.code_bits(code)


def test_mismatch_is_one_fixed_draw_a_seed():
    first, again, other = tuning.mismatch(7), tuning.mismatch(7), tuning.mismatch(8)
    assert first == again
    assert first["ctle_replica"] != other["ctle_replica"]
    assert tuning.parameters("ctle_tune", 7) == tuning.parameters("ctle_tune", 7)
    assert tuning.parameters("ctle_tune", 7) != tuning.parameters("ctle_tune", 8)


def test_mismatch_scales_with_the_fins():
    devices = [(cell, name, fins) for cell in tuning.CELLS for name, fins in tuning.matched_devices(cell)]
    drawn = tuning.mismatch(3)
    draw = np.random.default_rng(3 + tuning.SEED_OFFSET).standard_normal(len(devices))
    for (cell, name, fins), value in zip(devices, draw):
        assert drawn[cell][name] == pytest.approx(25e-3 / np.sqrt(fins) * value)
    assert {name for name, _ in tuning.matched_devices("ctle_replica")} == {
        "dvt_ref_p", "dvt_ref_n", "dvt_pad_p", "dvt_pad_n", "dvt_x_p", "dvt_x_n"}


def test_front_end_runs_the_loop_into_the_ctle():
    lines = tuning.front_end(-3, "in1_p=0.001", vdd="vdda", tag="cal")
    assert lines[0] == "xbiascal vtailcal vbst1cal vbst2cal vcmcal vdda 0 bias"
    assert lines[-1] == "xctlecal inp inn outp outn b0 b1 b2 vtailcal vbst1cal vbst2cal vxcal vdda 0 ctle in1_p=0.001"
    tune = [line for line in lines if line.startswith("xtunecal")][0]
    assert " vxcal vtailcal truncal tcalcal tcmpcal holdcal vdda 0 ctle_tune " in tune
    assert "vtruncal trundcal 0 {vdd*1}" in lines and "vtcalcal tcaldcal 0 {vdd*0}" in lines


def test_a_broken_loop_drives_its_own_net():
    lines = tuning.front_end(0, drive="vxo")
    tune = [line for line in lines if line.startswith("xtune")][0]
    replica = [line for line in lines if line.startswith("xrep")][0]
    assert " vxo vtail trun " in tune and " vx vtail tcal " in replica
    assert " vx vdd 0 ctle" in lines[-1]


def test_power_up_ramps_the_logic_and_releases_trun_later():
    lines = tuning.loop_lines(1, power_up=(1e-9, 20e-9))
    assert "vtrun trund 0 pwl(0 0 2e-08 0 2.01e-08 {vdd})" in lines
    assert "vtc0 tcd0 0 pwl(0 0 1e-09 {vdd*1})" in lines
    assert "vtcal tcald 0 pwl(0 0 1e-09 {vdd*0})" in lines


def test_seed_figures_in_any_order():
    trims = [tuning.Trim(code, gain, gain, 0.2, latched, (), ()) for code, gain, latched in
             ((12, 1.5 * 1.01, False), (-40, 1.5 * 0.97, False), (70, 1.5 * 1.02, True))]
    from benches import ctle

    for order in (trims, trims[::-1]):
        found = ctle.seed_figures(dict(enumerate(order)))
        assert found["tune_error_pct"] == pytest.approx(3.0)
        assert found["tune_latched"] == 1
        assert (found["tune_code_min"], found["tune_code_max"]) == (-40, 70)
    with pytest.raises(SimulationError):
        ctle.seed_figures({})
