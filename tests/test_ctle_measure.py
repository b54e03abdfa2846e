import numpy as np
import pytest

from benches import ctle, frontend, tuning
from model import response
from model.spice import SimulationError, read_raw

FREQ = np.geomspace(10e6, 40e9, 4001)


def lowpass(freq, corner):
    return 1 / (1 + 1j * freq / corner)


def delay(freq, seconds):
    return np.exp(-2j * np.pi * freq * seconds)


def zero_pair(freq, zero):
    """Zeros at -zero and +zero: gain 1 + (f/zero)^2 and no phase."""
    s = 2j * np.pi * freq
    w = 2 * np.pi * zero
    return (1 + s / w) * (1 - s / w)


def test_boost_of_zero_pair_is_exact():
    h = zero_pair(FREQ, 4e9) * delay(FREQ, 30e-12)
    assert ctle.boost_db(FREQ, h) == pytest.approx(20 * np.log10((1 + (8 / 4) ** 2) / (1 + (0.05 / 4) ** 2)), abs=1e-3)


def test_boost_of_rc_is_a_loss():
    h = lowpass(FREQ, 8e9)
    assert ctle.boost_db(FREQ, h) == pytest.approx(-10 * np.log10(2) + 10 * np.log10(1 + (0.05 / 8) ** 2), abs=1e-3)


def test_group_delay_of_rc_and_delay():
    corner = 5e9
    tau = 1 / (2 * np.pi * corner)
    h = lowpass(FREQ, corner) * delay(FREQ, 20e-12)
    gd = response.group_delay(FREQ, h)
    exact = tau / (1 + (FREQ / corner) ** 2) + 20e-12
    assert np.max(np.abs(gd - exact)[10:-10]) < 0.01e-12


def test_group_delay_sign_follows_phase():
    h = delay(FREQ, 25e-12)
    assert np.median(response.group_delay(FREQ, h)) == pytest.approx(25e-12, rel=1e-6)
    assert np.median(response.group_delay(FREQ, np.conj(h))) == pytest.approx(-25e-12, rel=1e-6)


def test_gd_spread_of_rc():
    corner = 5e9
    tau = 1 / (2 * np.pi * corner)
    exact = tau * (1 / (1 + 0.1**2) - 1 / (1 + 1.6**2))
    assert ctle.gd_spread(FREQ, lowpass(FREQ, corner)) == pytest.approx(exact, rel=2e-3)


def test_gd_spread_of_zero_pair_and_delay_is_nil():
    h = zero_pair(FREQ, 3e9) * delay(FREQ, 40e-12) * lowpass(FREQ, 1e13)
    assert ctle.gd_spread(FREQ, h) < 0.01e-12


def test_gd_spread_of_unequal_zeros():
    s = 2j * np.pi * FREQ
    left, right = 2 * np.pi * 4e9, 2 * np.pi * 5e9
    h = (1 + s / left) * (1 - s / right)
    gd = left / (left**2 + (2 * np.pi * FREQ) ** 2) - right / (right**2 + (2 * np.pi * FREQ) ** 2)
    band = (FREQ >= 0.5e9) & (FREQ <= 8e9)
    assert ctle.gd_spread(FREQ, h) == pytest.approx(np.ptp(gd[band]), rel=2e-3)


def test_bandwidth_of_rc():
    exact = 12e9 * np.sqrt(10**0.3 * (1 + (0.05 / 12) ** 2) - 1)
    assert ctle.bandwidth(FREQ, lowpass(FREQ, 12e9)) == pytest.approx(exact, rel=1e-3)


def test_bandwidth_of_second_order():
    corner = 12e9
    h = lowpass(FREQ, corner) ** 2
    exact = corner * np.sqrt(10**0.15 * (1 + (0.05 / 12) ** 2) - 1)
    assert ctle.bandwidth(FREQ, h) == pytest.approx(exact, rel=1e-3)


def test_bandwidth_needs_a_fall():
    with pytest.raises(SimulationError):
        ctle.bandwidth(FREQ, lowpass(FREQ, 1e12))


def test_rising_codes_counts_until_first_fall():
    assert ctle.rising_codes({0: -1, 1: 0.5, 2: 2, 3: 4, 4: 4, 5: 9, 6: 10, 7: 12}) == 3
    assert ctle.rising_codes({0: -1, 1: 1, 2: 3, 3: 5, 4: 7, 5: 9, 6: 11, 7: 13}) == 7
    assert ctle.rising_codes({0: 2, 1: 1, 2: 3}) == 0


def test_rising_codes_ignores_order_given():
    boosts = {7: 12, 0: -1, 3: 4, 1: 0.5, 6: 10, 2: 2, 5: 9, 4: 6}
    assert ctle.rising_codes(boosts) == 7
    boosts[4] = 3
    assert ctle.rising_codes(dict(reversed(list(boosts.items())))) == 3


def test_rising_codes_rejects_gaps():
    with pytest.raises(SimulationError):
        ctle.rising_codes({0: 1, 1: 2, 3: 4})
    with pytest.raises(SimulationError):
        ctle.rising_codes({0: 1})


def test_worst_picks_largest_in_either_order():
    assert ctle.worst({0: 1.5, 1: 3.25, 2: 0.5}) == (1, 3.25)
    assert ctle.worst({2: 0.5, 1: 3.25, 0: 1.5}) == (1, 3.25)
    assert ctle.worst({0: 3.25, 1: 1.5}) == (0, 3.25)
    assert ctle.worst({1: 1.5, 0: 3.25}) == (0, 3.25)
    with pytest.raises(SimulationError):
        ctle.worst({})


def test_compression_of_tanh():
    sweep = np.linspace(-0.3, 0.3, 121)
    output = 0.2 * np.tanh(sweep / 0.2)
    exact = 100 * (1 - np.tanh(1.25) / 1.25)
    assert ctle.compression(sweep, output) == pytest.approx(exact, abs=0.05)
    assert ctle.compression(sweep, 2 * sweep) == pytest.approx(0, abs=1e-9)


def test_compression_rejects_bad_sweeps():
    sweep = np.linspace(-0.2, 0.2, 41)
    with pytest.raises(SimulationError):
        ctle.compression(sweep, sweep)
    sweep = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(SimulationError):
        ctle.compression(sweep, -sweep)
    with pytest.raises(SimulationError):
        ctle.compression(sweep, sweep[:-1])


@pytest.mark.parametrize("spoil", ["nan", "short", "order", "zero"])
def test_garbled_response_raises(spoil):
    freq = FREQ.copy()
    h = lowpass(freq, 10e9)
    if spoil == "nan":
        h[100] = np.nan
    elif spoil == "short":
        h = h[:-1]
    elif spoil == "order":
        freq[[10, 11]] = freq[[11, 10]]
    else:
        h[50] = 0
    with pytest.raises(SimulationError):
        ctle.boost_db(freq, h)
    with pytest.raises(SimulationError):
        ctle.gd_spread(freq, h)


def test_sweep_must_cover_band():
    freq = np.geomspace(1e9, 40e9, 200)
    with pytest.raises(SimulationError):
        ctle.boost_db(freq, lowpass(freq, 10e9))
    with pytest.raises(SimulationError):
        ctle.gd_spread(freq, lowpass(freq, 10e9))


def test_transfer_needs_its_vectors():
    waves = {"frequency": FREQ, "v(outp)": lowpass(FREQ, 1e10) / 2, "v(outn)": -lowpass(FREQ, 1e10) / 2}
    freq, h = ctle.transfer(waves, "v(outp)", "v(outn)")
    assert ctle.level_db(freq, h, 50e6) == pytest.approx(0, abs=1e-3)
    del waves["v(outn)"]
    with pytest.raises(SimulationError):
        ctle.transfer(waves, "v(outp)", "v(outn)")


def test_cut_raw_file_raises(tmp_path):
    names = ["frequency", "v(outp)", "v(outn)"]
    header = ("Title: cut\nDate: none\nPlotname: AC Analysis\nFlags: complex\n"
              f"No. Variables: {len(names)}\nNo. Points: 4\nVariables:\n"
              + "".join(f"\t{k}\t{name}\tvoltage\n" for k, name in enumerate(names)) + "Binary:\n")
    body = np.ones(4 * len(names), dtype=np.complex128).tobytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(header.encode() + body[:-16])
    with pytest.raises(SimulationError):
        read_raw(path)
    path.write_bytes(header.encode() + body)
    waves = read_raw(path)
    with pytest.raises(SimulationError):
        ctle.transfer(waves, "v(outp)", "v(outn)")


def test_flat_noise_integrates_to_density_times_root_band():
    freq = np.geomspace(1e6, 40e9, 400)
    density = np.full_like(freq, 10e-9)
    assert ctle.integrated(freq, density, 1e9, 5e9) == pytest.approx(10e-9 * np.sqrt(4e9), rel=1e-6)
    assert ctle.integrated(freq, 2 * density, 1e9, 5e9) == pytest.approx(2 * 10e-9 * np.sqrt(4e9), rel=1e-6)


def test_noise_band_outside_the_sweep_or_garbled_fails():
    freq = np.geomspace(1e6, 8e9, 100)
    density = np.full_like(freq, 1e-9)
    with pytest.raises(SimulationError):
        ctle.integrated(freq, density, 1e9, 40e9)
    with pytest.raises(SimulationError):
        ctle.integrated(freq, np.where(freq > 1e9, np.nan, density), 1e7, 5e9)
    with pytest.raises(SimulationError):
        ctle.integrated(freq[::-1], density, 1e7, 5e9)


def test_every_ctle_pair_is_seeded_by_its_fins():
    devices = dict(frontend.ctle_devices())
    assert devices["in1_p"] == devices["in1_n"] and len(devices) >= 24
    text = frontend.ctle_mismatch(prefix="ctle_")
    values = dict(item.split("=") for item in text.split())
    assert set(values) == {f"ctle_{name}" for name in devices}
    assert text == frontend.ctle_mismatch(prefix="ctle_")
    assert frontend.ctle_mismatch(seed=frontend.CTLE_SEED + 1) != frontend.ctle_mismatch()


def test_a_seed_of_none_gives_the_nominal_circuit():
    assert frontend.ctle_mismatch(seed=None) == "" and frontend.ctle_mismatch(seed=None, prefix="ctle_") == ""
    assert tuning.parameters("ctle_replica", None) == "" and tuning.parameters("ctle_tune", None) == ""
    assert "dvt_ref_p=" in tuning.parameters("ctle_replica") and "dvt_a_p=" in tuning.parameters("ctle_tune")
    seeded = frontend.bench(2, "", 5)
    nominal = frontend.bench(2, "", 5, nominal=True)
    assert "in1_p=" in seeded and "dvt_ref_p=" in seeded
    assert "in1_p=" not in nominal and "dvt_" not in nominal
    assert nominal.count("\n") == seeded.count("\n")
