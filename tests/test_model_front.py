from pathlib import Path

import numpy as np
import pytest

from benches import model
from model import spice, stateye
from model.spice import SimulationError

CORNER = spice.Corner("tt", "tt", 0.7, 25, 1.0, 1.0, Path("header.spice"), Path("cells.spice"), Path("."))


class Captured(Exception):
    pass


def capture(monkeypatch):
    decks = []

    def run_steady(text, name, folder, *args, **kwargs):
        decks.append(text)
        raise Captured

    monkeypatch.setattr(spice, "run_steady", run_steady)
    return decks


def staircase():
    link = stateye.Link(np.r_[np.zeros(2 * model.SAMPLES_PER_UI), np.full(model.SAMPLES_PER_UI, 40.0),
                              np.zeros(125 * model.SAMPLES_PER_UI)], (np.zeros(128 * model.SAMPLES_PER_UI),) * 2,
                        model.SAMPLES_PER_UI, stateye.Transfer.linear())
    sent = {role: np.random.default_rng(5).choice(stateye.LEVELS, model.SYMBOLS).astype(float)
            for role in ("victim", "aggressor_a", "aggressor_b")}
    time = np.arange(0, model.START + (model.SYMBOLS + 4) * model.UI, 0.25e-12)
    symbol = np.floor((time - model.START - 2 * model.UI) / model.UI).astype(int)
    inside = (symbol >= 0) & (symbol < model.SYMBOLS)
    wave = np.where(inside, 40.0 * sent["victim"][np.clip(symbol, 0, model.SYMBOLS - 1)], 0.0)
    return link, sent, time, wave


def test_superposition_error_against_a_held_staircase():
    link, sent, time, wave = staircase()
    sample_at = 2.5 * model.UI
    assert model.superposition_error(link, (time, wave), sent, sample_at)["superposition_error_mv"] < 1e-9

    # the largest compared level is 3, 120 mV; half the swing misses by 60 mV, an inverted one by 240 mV
    assert np.abs(sent["victim"][model.SETTLE:]).max() == 3
    half = model.superposition_error(link, (time, wave / 2), sent, sample_at)
    assert half["superposition_error_mv"] == pytest.approx(60.0, rel=1e-6)
    assert half["superposition_linear_error_mv"] == pytest.approx(60.0, rel=1e-6)
    inverted = model.superposition_error(link, (time, -wave), sent, sample_at)
    assert inverted["superposition_error_mv"] == pytest.approx(240.0, rel=1e-6)


def test_superposition_error_refuses_a_missing_aggressor_or_a_garbled_wave():
    link, sent, time, wave = staircase()
    with pytest.raises(KeyError):
        model.superposition_error(link, (time, wave), {"victim": sent["victim"], "aggressor_a": sent["aggressor_a"]},
                                  2.5 * model.UI)
    with pytest.raises(ValueError):
        model.superposition_error(link, (time, wave[:-5]), sent, 2.5 * model.UI)


def test_link_of_cuts_the_pulses_and_takes_the_coupling_wander():
    pulse = np.r_[np.zeros(2 * model.SAMPLES_PER_UI), np.full(model.SAMPLES_PER_UI, 30.0),
                  np.zeros(400 * model.SAMPLES_PER_UI)]
    tau = 20 * model.UI
    link, wander_mv = model.link_of((pulse, 0.1 * pulse, -0.1 * pulse), stateye.Transfer.linear(), 2.0, tau)
    assert link.victim.size == model.KEPT_UI * model.SAMPLES_PER_UI
    assert link.aggressors[1][2 * model.SAMPLES_PER_UI] == pytest.approx(-3.0)
    assert link.offset == 2.0

    # one UI at 30 mV through a high-pass of 20 UI: cursors -30 / 20 exp(-k / 20) past the table's last
    k = np.arange(model.tables.POST + 1, 5000)
    cursors = -30.0 / 20 * np.exp(-k / 20)
    assert wander_mv == pytest.approx(stateye.SYMBOL_RMS * np.sqrt(np.sum(cursors ** 2)), rel=1e-6)
    with pytest.raises(ValueError):
        model.link_of((pulse, pulse), stateye.Transfer.linear(), 0.0, tau)
    with pytest.raises(stateye.StatisticalEyeError):
        model.link_of((pulse, pulse, pulse), stateye.Transfer.linear(), 0.0, -tau)


def test_flat_gain_is_the_slicers_over_the_pad():
    waves = {"v(outp)": np.array([0.15]), "v(outn)": np.array([-0.15]),
             "v(padp)": np.array([0.25]), "v(padn)": np.array([-0.25])}
    assert model.flat_gain({"dc2": waves}, 2) == pytest.approx(0.6)
    with pytest.raises(SimulationError):
        model.flat_gain({"dc2": {**waves, "v(padn)": np.array([0.25])}}, 2)
    with pytest.raises(KeyError):
        model.flat_gain({"dc2": waves}, 4)


def test_division_is_the_ctle_input_over_the_pad():
    waves = {"v(inp)": np.array([0.0625]), "v(inn)": np.array([-0.0625]),
             "v(padp)": np.array([0.25]), "v(padn)": np.array([-0.25])}
    assert model.division({"dc2": waves}, 2) == pytest.approx(0.25)
    whole = {**waves, "v(inp)": np.array([0.25]), "v(inn)": np.array([-0.25])}
    assert model.division({"dc2": whole}, 2) == pytest.approx(1.0)
    with pytest.raises(SimulationError):
        model.division({"dc2": {key: value for key, value in waves.items() if key != "v(inn)"}}, 2)
    with pytest.raises(SimulationError):
        model.division({"dc2": {**waves, "v(padn)": np.array([0.25])}}, 2)


def uniform_runs(codes):
    frequency = model.SPACING * np.arange(1, int(round(model.TOP / model.SPACING)) + 1)
    late = np.exp(-2j * np.pi * frequency * 100e-12 - (frequency / 30e9) ** 2)

    def waves(out, pad, points=frequency):
        return {"frequency": points, "v(outp)": out / 2, "v(outn)": -out / 2, "v(padp)": pad / 2, "v(padn)": -pad / 2}

    runs = {f"ac{code}": waves((0.3 + 0.05 * code) * late, 0.5 * late) for code in codes}
    low = np.geomspace(1e3, 1e8, 101)
    runs["coupling"] = waves(0.5 * np.exp(-2j * np.pi * low * 100e-12), 0.5 * np.exp(-2j * np.pi * low * 100e-12), low)
    for name in ("aggressor_a", "aggressor_b"):
        runs[name] = waves(0.02 * (0.3 + 0.05 * max(codes)) * late, 0.01 * late)
    return runs


def test_pulses_of_one_code_are_those_of_all_codes():
    found, error = model.pulses(uniform_runs(model.CODES))
    alone, alone_error = model.pulses({name: waves for name, waves in uniform_runs(model.CODES).items()
                                       if name in ("ac7", "coupling", "aggressor_a", "aggressor_b")}, codes=[7])
    assert list(alone) == [7]
    for ours, theirs in zip(alone[7], found[7]):
        assert np.array_equal(ours, theirs)
    assert alone_error == error
    # the gain of code 5 is 0.55 against 0.5 at the pad, so its flat level is 1.1 of the pad's
    five = model.pulses(uniform_runs([5]), codes=[5])[0][5][0]
    assert five.sum() / model.SAMPLES_PER_UI == pytest.approx(0.5 * 1.1 * model.AMPLITUDE * 1e3, rel=1e-3)
    with pytest.raises(KeyError):
        model.pulses(uniform_runs([5]), codes=[4])


def test_ac_runs_of_one_code_alter_that_code_alone(monkeypatch):
    decks = capture(monkeypatch)
    with pytest.raises(Captured):
        model.ac_runs(CORNER, ".", "channel.sp", [1] * model.SLICERS, 40, codes=[6], nodesets=[".nodeset v(outp)=0.45"])
    deck = decks[0]
    control = deck.split(".control")[1]
    assert [line for line in control.splitlines() if line.startswith("alter vb")] == \
        ["alter vb0 dc = 0", "alter vb1 dc = 0.7", "alter vb2 dc = 0.7"]
    assert control.count(f"ac {model.COUPLING_SWEEP}") == 1
    assert "write model_dc6.raw" in control and "model_ac0" not in control
    assert deck.index(".nodeset v(outp)=0.45") < deck.index(".control")


def test_operating_point_gives_every_node_as_a_nodeset(monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run_steady", lambda text, name, folder: decks.append(text))
    levels = {f"v(n{index})": np.array([0.1 * index]) for index in range(10)}
    levels.update({"v(outp)": np.array([0.45]), "v(n.xs0.n1#di)": np.array([0.2]), "i(vdd)": np.array([-1e-3])})
    monkeypatch.setattr(spice, "read_raw", lambda path: dict(levels))
    lines = model.operating_point(CORNER, ".", "channel.sp", [1] * model.SLICERS, 40, 3)
    assert "vb0 b0d 0 {vdd*1}" in decks[0] and "vb2 b2d 0 {vdd*0}" in decks[0]
    assert "\nop\n" in decks[0]
    assert all(line.startswith(".nodeset ") for line in lines)
    assert len(lines) == 2
    settings = dict(entry.split("=") for line in lines for entry in line.split()[1:])
    assert set(settings) == {name for name in levels if name.startswith("v(")}
    assert float(settings["v(n7)"]) == pytest.approx(0.7)

    levels["v(n3)"] = np.array([np.nan])
    with pytest.raises(SimulationError):
        model.operating_point(CORNER, ".", "channel.sp", [1] * model.SLICERS, 40, 3)
    del levels["v(n3)"], levels["v(outp)"]
    with pytest.raises(SimulationError):
        model.operating_point(CORNER, ".", "channel.sp", [1] * model.SLICERS, 40, 3)


def test_held_transient_without_the_clock_tree_ties_the_clock_pins(monkeypatch):
    decks = capture(monkeypatch)
    arguments = (CORNER, ".", "channel.sp", [1] * model.SLICERS, 2, [0] * model.SLICERS, 160e-12)
    with pytest.raises(Captured):
        model.transient(*arguments, delay=0.0, clocked=False, trim=40, clock_tree=False, nodesets=[".nodeset v(outp)=0.4"])
    with pytest.raises(Captured):
        model.transient(*arguments, delay=0.0, clocked=False, trim=40)
    tied, tree = decks
    assert "clk_buf" not in tied and "rst_sync" not in tied and "vck0" not in tied
    assert all(f"rck{phase} cko{phase} vss 50" in tied for phase in range(model.PHASES))
    assert tied.index(".nodeset v(outp)=0.4") < tied.index(".tran")
    assert "xbuf0 ck0 cko0 vdd vss clk_buf" in tree and "vck0 cks0 0 0" in tree and ".nodeset" not in tree
    with pytest.raises(SimulationError):
        model.transient(*arguments, delay=0.0, clocked=True, trim=40, clock_tree=False)
