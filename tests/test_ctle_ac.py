from types import SimpleNamespace

import numpy as np
import pytest

from benches import ctle, tuning
from model.spice import Corner, SimulationError

FREQ = np.geomspace(10e6, 40e9, 4001)
ZEROS = (40e9, 20e9, 12e9, 8e9, 6e9, 5e9, 4e9, 3e9)


def zero_pair(freq, zero):
    """Zeros at -zero and +zero: gain 1 + (f/zero)^2 and no phase."""
    s = 2j * np.pi * freq
    w = 2 * np.pi * zero
    return (1 + s / w) * (1 - s / w)


def pair_boost(zero):
    return 20 * np.log10((1 + (8e9 / zero) ** 2) / (1 + (50e6 / zero) ** 2))


def lowpass(freq, corner):
    return 1 / (1 + 1j * freq / corner)


def waves(h, pad=None):
    """An .ac run's vectors: 0.5 V at the source, `pad` (default 0.25 V) across the pad, h from the pad to the output."""
    pad = np.full(FREQ.size, 0.25 + 0j) if pad is None else pad
    return {"frequency": FREQ, "v(outp)": h * pad / 2, "v(outn)": -h * pad / 2, "v(srcp)": np.full(FREQ.size, 0.25 + 0j),
            "v(srcn)": np.full(FREQ.size, -0.25 + 0j), "v(padp)": pad / 2, "v(padn)": -pad / 2,
            "v(inp)": h * pad / 4, "v(inn)": -h * pad / 4}


def responses(zeros=ZEROS):
    return {code: (FREQ, zero_pair(FREQ, zero)) for code, zero in enumerate(zeros)}


def test_boost_figures_of_zero_pairs():
    found, boosts = ctle.boost_figures(responses())
    assert found["boost_top_db"] == pytest.approx(pair_boost(3e9), abs=1e-3)
    assert found["boost_bottom_db"] == pytest.approx(pair_boost(40e9), abs=1e-3)
    assert found["boost_codes"] == 7
    assert boosts[4] == pytest.approx(pair_boost(6e9), abs=1e-3)
    assert list(found) == ["boost_top_db", "boost_bottom_db", "boost_codes"]


def pole_spread(corner):
    """Group-delay spread of one real pole from 0.5 to 8 GHz, in ps."""
    tau = 1 / (2 * np.pi * corner)
    return tau * (1 / (1 + (0.5e9 / corner) ** 2) - 1 / (1 + (8e9 / corner) ** 2)) * 1e12


def test_spread_figures_take_the_worst_code_in_picoseconds():
    given = responses()
    given[5] = (FREQ, zero_pair(FREQ, 5e9) * lowpass(FREQ, 5e9))
    found = ctle.spread_figures({"nominal": given})
    assert found["gd_spread_ps"] == pytest.approx(pole_spread(5e9), rel=2e-3)
    assert found["gd_spread_nominal_ps"] == found["gd_spread_ps"]
    assert found["gd_spread_code"] == 5 and found["gd_spread_nominal_code"] == 5
    assert found["gd_nominal_code0_ps"] < 0.01


def test_spread_figures_take_the_worse_circuit_in_either_order():
    wide, narrow = responses(), responses()
    wide[3] = (FREQ, zero_pair(FREQ, 8e9) * lowpass(FREQ, 10e9))
    narrow[6] = (FREQ, zero_pair(FREQ, 4e9) * lowpass(FREQ, 5e9))
    for circuits in ({"nominal": wide, "seeded": narrow}, {"nominal": narrow, "seeded": wide}):
        found = ctle.spread_figures(circuits)
        assert found["gd_spread_ps"] == pytest.approx(pole_spread(5e9), rel=2e-3)
        assert found["gd_spread_code"] == 6
    found = ctle.spread_figures({"nominal": wide, "seeded": narrow})
    assert found["gd_spread_nominal_ps"] == pytest.approx(pole_spread(10e9), rel=5e-3)
    assert found["gd_spread_seeded_ps"] == pytest.approx(pole_spread(5e9), rel=2e-3)


def test_spread_figures_fail_without_circuits_or_on_a_short_sweep():
    with pytest.raises(SimulationError):
        ctle.spread_figures({})
    with pytest.raises(SimulationError):
        ctle.spread_figures({"nominal": {}})
    short = FREQ[FREQ < 6e9]
    with pytest.raises(SimulationError):
        ctle.spread_figures({"nominal": {0: (short, lowpass(short, 5e9))}})


def test_boost_figures_count_until_the_first_fall():
    zeros = list(ZEROS)
    zeros[3], zeros[4] = zeros[4], zeros[3]
    assert ctle.boost_figures(responses(zeros))[0]["boost_codes"] == 3
    found, _ = ctle.boost_figures(responses(ZEROS[::-1]))
    assert found["boost_codes"] == 0
    assert found["boost_top_db"] == pytest.approx(pair_boost(40e9), abs=1e-3)


def test_code_responses_divide_by_the_source():
    h = zero_pair(FREQ, 8e9)
    freq, found = ctle.code_responses({2: ({}, waves(h), {})})[2]
    assert np.array_equal(freq, FREQ)
    assert found == pytest.approx(h / 2)


def test_code_responses_from_the_pad_leave_out_the_pad_pole():
    # the pad's pole sits between source and pad, so only the response from the source carries its delay
    h = zero_pair(FREQ, 8e9) * lowpass(FREQ, 20e9)
    pad = 0.25 * lowpass(FREQ, 30e9)
    _, from_pad = ctle.code_responses({1: ({}, waves(h, pad), {})}, "pad")[1]
    _, from_source = ctle.code_responses({1: ({}, waves(h, pad), {})})[1]
    assert from_pad == pytest.approx(h)
    assert ctle.gd_spread(FREQ, from_pad) == pytest.approx(pole_spread(20e9) * 1e-12, rel=2e-3)
    both = (pole_spread(20e9) + pole_spread(30e9)) * 1e-12
    assert ctle.gd_spread(FREQ, from_source) == pytest.approx(both, rel=2e-3)


def test_code_responses_fail_on_a_missing_pad_or_an_unknown_reference():
    broken = waves(zero_pair(FREQ, 8e9))
    del broken["v(padp)"]
    with pytest.raises(SimulationError, match="v\\(padp\\)"):
        ctle.code_responses({0: ({}, broken, {})}, "pad")
    with pytest.raises(SimulationError):
        ctle.code_responses({0: ({}, waves(zero_pair(FREQ, 8e9)), {})}, "inp")


@pytest.fixture
def short_bench(tmp_path, monkeypatch):
    """The short bench on synthetic .ac runs: {code: response}, with the calls it made."""
    bench = SimpleNamespace(responses={code: zero_pair(FREQ, zero) for code, zero in enumerate(ZEROS)}, calls=[])
    site = Corner("tt", "tt", 0.7, 25, 1.0, 1.0, tmp_path / "h.sp", tmp_path / "c.sp", tmp_path)

    def fake_ac_run(corner, code, trim, probes=(), operating_point=True):
        bench.calls.append((code, trim, probes, operating_point))
        return None, waves(bench.responses[code]), {}

    def refuse(*args, **kwargs):
        raise AssertionError("the short bench ran a deck of the whole bench")

    monkeypatch.setattr(ctle, "corner_from_environment", lambda: site)
    monkeypatch.setattr(tuning, "tuned", lambda corner: tuning.Trim(17, 1.5, 1.5, 0.4, False, (), ()))
    monkeypatch.setattr(ctle, "ac_run", fake_ac_run)
    monkeypatch.setattr(ctle, "cpu_seconds", lambda: 12.5)
    for name in ("eye_run", "noise_run", "sweep_run", "seed_trims", "loop_gain_run", "settle_run"):
        monkeypatch.setattr(ctle, name, refuse)
    return bench


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_short_bench_prints_the_boost_figures(short_bench, capsys):
    ctle.main(["--ac"])
    found = printed(capsys.readouterr().out)
    assert found["boost_codes"] == 7
    assert found["boost_top_db"] == pytest.approx(pair_boost(3e9), abs=1e-3)
    assert found["boost_bottom_db"] == pytest.approx(pair_boost(40e9), abs=1e-3)
    assert found["boost_code5_db"] == pytest.approx(pair_boost(5e9), abs=1e-3)
    assert found["tune_code"] == 17 and found["cpu_s"] == 12.5
    assert "bw_ghz" not in found and "gd_spread_ps" not in found
    assert short_bench.calls == [(code, 17, (), False) for code in ctle.CODES]


def test_short_bench_gives_a_broken_boost_its_figures(short_bench, capsys):
    # a code-0 response that never falls 3 dB, as with the weight-4 unit steered the wrong way, and a fall at code 4
    short_bench.responses[0] = zero_pair(FREQ, 2e9)
    short_bench.responses[4] = zero_pair(FREQ, 30e9)
    with pytest.raises(SimulationError, match="3 dB"):
        ctle.bandwidth(*ctle.code_responses({0: ({}, waves(short_bench.responses[0]), {})})[0])
    ctle.main(["--ac"])
    found = printed(capsys.readouterr().out)
    assert found["boost_codes"] == 0
    assert found["boost_bottom_db"] == pytest.approx(pair_boost(2e9), abs=1e-3)


def test_short_bench_fails_on_a_missing_vector(short_bench, monkeypatch):
    broken = waves(zero_pair(FREQ, 8e9))
    del broken["v(srcn)"]
    monkeypatch.setattr(ctle, "ac_run", lambda corner, code, trim, operating_point: (None, broken, {}))
    with pytest.raises(SimulationError, match="v\\(srcn\\)"):
        ctle.main(["--ac"])


def test_short_bench_fails_on_a_garbled_response(short_bench):
    short_bench.responses[6] = np.full(FREQ.size, np.nan + 0j)
    with pytest.raises(SimulationError, match="not finite"):
        ctle.main(["--ac"])


def test_an_unknown_option_fails():
    with pytest.raises(SystemExit):
        ctle.main(["--acc"])


def test_ac_deck_without_the_operating_point(tmp_path, monkeypatch):
    decks, read = {}, []

    def fake_run(text, name, folder, stop=None, raw=None):
        decks[name] = text
        return "", None

    def fake_read_raw(path):
        read.append(path.name)
        return {}

    monkeypatch.setattr(ctle, "run", fake_run)
    monkeypatch.setattr(ctle, "read_raw", fake_read_raw)
    site = Corner("tt", "tt", 0.7, 25, 1.0, 1.0, tmp_path / "h.sp", tmp_path / "c.sp", tmp_path)
    operating, _, _ = ctle.ac_run(site, 5, 17, operating_point=False)
    lines = decks["ctle_code5"].splitlines()
    assert "v(padp) v(padn)" in decks["ctle_code5"]
    assert any(line.startswith("xctle ") and "in1_p=" in line for line in lines)
    assert operating is None and read == ["ctle_code5.raw"]
    assert "ac dec 100 10meg 40g" in lines and "op" not in lines
    assert not any(line.startswith(("let ", "print ")) for line in lines)
    assert "vb0 b0d 0 {vdd*1}" in lines and "vb1 b1d 0 {vdd*0}" in lines and "vb2 b2d 0 {vdd*1}" in lines

    ctle.ac_run(site, 0, 17, ["let op_ra1p = @r.xctle.ra1p[resistance]"])
    lines = decks["ctle_code0"].splitlines()
    assert lines.index("op") < lines.index("let op_ra1p = @r.xctle.ra1p[resistance]") < lines.index("ac dec 100 10meg 40g")
    assert read[1:] == ["ctle_code0_op.raw", "ctle_code0.raw"]


def test_nominal_ac_deck_has_no_threshold_offsets(tmp_path, monkeypatch):
    decks = {}

    def fake_run(text, name, folder, stop=None, raw=None):
        decks[name] = text
        return "", None

    monkeypatch.setattr(ctle, "run", fake_run)
    monkeypatch.setattr(ctle, "read_raw", lambda path: {})
    site = Corner("tt", "tt", 0.7, 25, 1.0, 1.0, tmp_path / "h.sp", tmp_path / "c.sp", tmp_path)
    ctle.ac_run(site, 3, -1, operating_point=False, nominal=True)
    lines = decks["ctle_nominal3"].splitlines()
    instances = [line for line in lines if line.split()[:1] and line.split()[0] in ("xctle", "xrep", "xtune")]
    assert len(instances) == 3
    assert not any("dvt_" in line or "_p=" in line for line in instances)
    assert "vtc0 tcd0 0 {vdd*1}" in lines and "vtc8 tcd8 0 {vdd*1}" in lines
    assert "ctle_code3" not in decks
