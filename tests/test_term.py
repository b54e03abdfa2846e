import numpy as np
import pytest

from benches import term
from model import spice

FREQUENCY = np.logspace(3, 11, 801)


def band_pass(low, high, frequency=FREQUENCY):
    s = 1j * frequency
    return (s / low) / (1 + s / low) / (1 + s / high)


def test_corners_of_rc_band_pass():
    low, high = term.corners(FREQUENCY, band_pass(0.15e6, 40e9))
    assert low == pytest.approx(0.15e6, rel=5e-3)
    assert high == pytest.approx(40e9, rel=5e-3)
    low, high = term.corners(FREQUENCY, 0.4 * band_pass(0.3e6, 20e9))
    assert low == pytest.approx(0.3e6, rel=5e-3)
    assert high == pytest.approx(20e9, rel=5e-3)


def test_corners_need_both_edges():
    with pytest.raises(ValueError):
        term.corners(FREQUENCY, 1 / (1 + 1j * FREQUENCY / 40e9))
    with pytest.raises(ValueError):
        term.corners(FREQUENCY[::-1], band_pass(0.15e6, 40e9)[::-1])


def test_return_loss_of_parallel_rc():
    impedance = 100 / (1 + 2j * np.pi * FREQUENCY * 100 * 75e-15)
    pad = impedance / (impedance + 100)
    gamma = term.reflection(pad, 1.0)
    assert np.allclose(gamma, (impedance - 100) / (impedance + 100))
    x = 2 * np.pi * 8e9 * 100 * 75e-15
    expected = -20 * np.log10(x / np.sqrt(4 + x * x))
    assert term.return_loss_db(FREQUENCY, gamma) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(14.65, abs=0.01)


def test_return_loss_picks_worst_at_either_edge():
    series = 100 + 1 / (2j * np.pi * FREQUENCY * 2e-12)
    low_worst = (series - 100) / (series + 100)
    x = 1 / (2 * np.pi * 50e6 * 2e-12 * 100)
    assert term.return_loss_db(FREQUENCY, low_worst) == pytest.approx(-20 * np.log10(x / np.sqrt(4 + x * x)), abs=0.01)
    shunt = 100 / (1 + 2j * np.pi * FREQUENCY * 100 * 75e-15)
    high_worst = (shunt - 100) / (shunt + 100)
    edge = 0.5 * x / np.sqrt(4 + x * x)
    both = np.where(FREQUENCY < 1e9, 0.5 * low_worst, high_worst)
    assert term.return_loss_db(FREQUENCY, both) == pytest.approx(-20 * np.log10(edge), abs=0.01)
    both = np.where(FREQUENCY < 1e9, 0.1 * low_worst, high_worst)
    assert term.return_loss_db(FREQUENCY, both) == pytest.approx(14.65, abs=0.01)


def test_leak_of_capacitive_divider():
    tau = 100 * 1e-15
    output = 1j * 2 * np.pi * FREQUENCY * tau / (1 + 1j * 2 * np.pi * FREQUENCY * tau)
    ratio = term.ratio_at(FREQUENCY, output * 0.5, 0.5 * np.ones_like(output))
    omega_tau = 2 * np.pi * 8e9 * tau
    assert ratio == pytest.approx(omega_tau / np.sqrt(1 + omega_tau ** 2), rel=1e-3)
    assert term.ratio_at(FREQUENCY, np.ones_like(output), output) == pytest.approx(1 / ratio, rel=1e-3)


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        term.corners(FREQUENCY[:-1], band_pass(0.15e6, 40e9))
    broken = band_pass(0.15e6, 40e9)
    broken[300] = np.nan
    with pytest.raises(ValueError):
        term.corners(FREQUENCY, broken)
    with pytest.raises(ValueError):
        term.ratio_at(FREQUENCY, broken, broken, at=200e9)
    with pytest.raises(ValueError):
        term.measure({"frequency": FREQUENCY, "v(padp)": broken})


def test_rc_network_in_ngspice(tmp_path):
    deck = """* band-pass of known corners
V1 in 0 dc 0 ac 1
C1 in mid 1p
R1 mid 0 1meg
E1 buf 0 mid 0 1
R2 buf out 100
C2 out 0 10f
.control
ac dec 100 1k 1t
write rc.raw v(out)
.endc
.end
"""
    _, waves = spice.run(deck, "rc", tmp_path, raw="rc.raw")
    low, high = term.corners(waves["frequency"], waves["v(out)"])
    assert low == pytest.approx(1 / (2 * np.pi * 1e-6), rel=5e-3)
    assert high == pytest.approx(1 / (2 * np.pi * 1e-12), rel=5e-3)


def test_load_puts_each_copy_on_its_own_bias_and_loop():
    text = term.load("cal", 5)
    assert "xbiascal vtailcal vbst1cal vbst2cal vcmcal vdd 0 bias" in text
    assert "xctlecal inpcal inncal outpcal outncal codecal codecal codecal vtailcal vbst1cal vbst2cal vxcal vdd 0 ctle" in text
    assert "xtunecal repp" in text and " vxcal vtailcal truncal tcalcal tcmpcal holdcal vdd 0 ctle_tune" in text
    assert text.count(" slicer\n") == 12
    # trim 5 is 000000101, the loop running
    assert "vtc0cal tcd0cal 0 {vdd*1}" in text and "vtc1cal tcd1cal 0 {vdd*0}" in text
    assert "vtruncal trundcal 0 {vdd*1}" in text


def test_both_copies_in_one_deck_keep_their_names_apart(tmp_path):
    corner = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, tmp_path / "h.sp", tmp_path / "c.sp", tmp_path)
    names = [line.split()[0].lower() for line in term.deck(corner, -40).splitlines()
             if line.strip() and line[0].isalpha()]
    assert len(names) == len(set(names))
    assert {"xtune", "xtunecal", "xctle", "xctlecal"} <= set(names)
