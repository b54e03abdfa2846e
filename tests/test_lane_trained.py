from types import SimpleNamespace

import numpy as np
import pytest

from benches import frontend, lane, logic
from benches import model as model_bench
from model import channel, eye, farend, stateye, tables
from model.spice import ROOT

TABLE = ROOT / "tests" / "cases" / "frontend_tt.tab"
SPU = 200


def sent_symbols():
    return farend.far_end(channel.FAR_END_NODES, lane.SENT, lane.START)[1]


# sampling instant of the trained code

def test_phase_steps_move_the_instant_later():
    table = tables.read(TABLE)
    centre = table.codes[4].centre_ps
    assert lane.trained_instant(table, 4, 0) == pytest.approx(centre * 1e-12)
    # three steps of 1.5625 ps either side of the common instant
    assert lane.trained_instant(table, 4, 3) == pytest.approx((centre + 4.6875) * 1e-12)
    assert lane.trained_instant(table, 4, -3) == pytest.approx((centre - 4.6875) * 1e-12)
    assert lane.trained_instant(table, 6, -8) == pytest.approx((table.codes[6].centre_ps - 12.5) * 1e-12)


def test_the_phase_step_is_the_front_end_model_step():
    assert tables.PHASE_STEP_PS == pytest.approx(62.5 / 40)
    assert model_bench.SAMPLES_PER_UI // 40 * model_bench.STEP == pytest.approx(tables.PHASE_STEP_PS * 1e-12)


@pytest.mark.parametrize("boost, phase", [(8, 0), (-1, 0), (4, 9), (4, -9), (4, 1.5)])
def test_an_impossible_code_fails(boost, phase):
    with pytest.raises(lane.TrainingError):
        lane.trained_instant(tables.read(TABLE), boost, phase)


def test_a_code_without_an_instant_fails():
    table = SimpleNamespace(codes=[SimpleNamespace(centre_ps=np.nan)])
    with pytest.raises(lane.TrainingError):
        lane.trained_instant(table, 0, 0)


# model eye over the lane's own symbols

def triangle_link(peak_mv, rise=100):
    """A pulse that rises linearly to its peak at `rise` samples and falls back to zero 100 samples later."""
    samples = np.arange(60 * SPU, dtype=float)
    victim = peak_mv * np.clip(np.minimum(samples / rise, (rise + 100 - samples) / 100), 0, None)
    quiet = np.zeros_like(victim)
    return stateye.Link(victim, (quiet, quiet), SPU, stateye.Transfer.linear())


def test_model_eye_of_one_cursor():
    # one cursor: every sub-eye is twice the cursor
    link = triangle_link(30.0)
    assert lane.model_eye(link, sent_symbols(), 100 * lane.UI / SPU) == pytest.approx(60.0)
    # half way up the rise, half the cursor
    assert lane.model_eye(link, sent_symbols(), 50 * lane.UI / SPU) == pytest.approx(30.0)
    assert lane.model_eye(link, sent_symbols(), 150 * lane.UI / SPU) == pytest.approx(30.0)


def test_model_eye_takes_the_post_cursor_over_the_compared_symbols():
    # h0 = 30 mV, h1 = 4 mV: each sub-eye loses 2 x 3 x 4 mV
    link = triangle_link(30.0)
    victim = link.victim.copy()
    victim[100 + SPU] = 4.0
    quiet = np.zeros_like(victim)
    posted = stateye.Link(victim, (quiet, quiet), SPU, stateye.Transfer.linear())
    assert lane.model_eye(posted, sent_symbols(), 100 * lane.UI / SPU) == pytest.approx(36.0)


def test_model_eye_counts_a_switching_aggressor():
    link = triangle_link(30.0)
    aggressor = np.zeros_like(link.victim)
    aggressor[100] = 2.0
    crossed = stateye.Link(link.victim, (aggressor, np.zeros_like(aggressor)), SPU, stateye.Transfer.linear())
    found = lane.model_eye(crossed, sent_symbols(), 100 * lane.UI / SPU)
    assert 60.0 - 12.0 <= found < 60.0


def test_model_eye_refuses_missing_symbols():
    sent = dict(sent_symbols())
    del sent["aggressor_b"]
    with pytest.raises(KeyError):
        lane.model_eye(triangle_link(30.0), sent, 100 * lane.UI / SPU)
    sent = dict(sent_symbols())
    sent["victim"] = sent["victim"][:100]
    with pytest.raises(stateye.StatisticalEyeError):
        lane.model_eye(triangle_link(30.0), sent, 100 * lane.UI / SPU)


# transistor eye at the clocks' instant

def ramped(levels, latency, gains=(-3, -1, 1, 3), scale=10e-3):
    """Each symbol's level grows linearly from zero over its UI, `latency` after its far-end edge."""
    gain = dict(zip((-3, -1, 1, 3), gains))
    time = np.arange(0, (len(levels) + 4) * 200) * lane.UI / 200
    since = (time - lane.START - latency) / lane.UI
    index = np.floor(since).astype(int)
    inside = np.clip(index, 0, len(levels) - 1)
    wave = np.where((index >= 0) & (index < len(levels)), [gain[level] for level in np.asarray(levels)[inside]], 0)
    return time, wave * (since - index) * scale


def test_eye_at_the_clocks_instant():
    sent = sent_symbols()["victim"]
    time, wave = ramped(sent, 2 * lane.UI)
    levels = sent[lane.SETTLE:lane.SETTLE + lane.COMPARED]
    # three quarters into the symbol each sub-eye is 2 x 10 mV x 0.75; a quarter in, 2 x 10 mV x 0.25
    late = lane.eye_at(time, wave, levels, 2.75 * lane.UI)
    early = lane.eye_at(time, wave, levels, 2.25 * lane.UI)
    assert late.common_height == pytest.approx(15e-3, abs=0.2e-3)
    assert early.common_height == pytest.approx(5e-3, abs=0.2e-3)
    assert early.common_heights[2] == pytest.approx(5e-3, abs=0.2e-3)
    # the upper sub-eye's centre lies at two levels' worth
    assert early.common_thresholds[2] == pytest.approx(2 * 10e-3 * 0.25, abs=0.2e-3)


@pytest.mark.parametrize("gains, smallest", [((-3, -1, 1, 4), 0), ((-4, -1, 1, 3), 2)])
def test_eye_at_takes_the_smallest_sub_eye_in_either_order(gains, smallest):
    sent = sent_symbols()["victim"]
    time, wave = ramped(sent, 2 * lane.UI, gains)
    found = lane.eye_at(time, wave, sent[lane.SETTLE:lane.SETTLE + lane.COMPARED], 2.5 * lane.UI)
    # sub-eyes of 2, 2 and 3 levels' worth, or 3, 2 and 2, at half the symbol
    heights = sorted(found.common_heights)
    assert heights == pytest.approx([10e-3, 10e-3, 15e-3], abs=0.2e-3)
    assert found.common_heights[smallest] == pytest.approx(10e-3, abs=0.2e-3)
    assert found.common_height == pytest.approx(10e-3, abs=0.2e-3)


def test_eye_at_refuses_missing_or_garbled_waveforms():
    sent = sent_symbols()["victim"]
    time, wave = ramped(sent, 2 * lane.UI)
    levels = sent[lane.SETTLE:lane.SETTLE + lane.COMPARED]
    with pytest.raises(eye.EyeError):
        lane.eye_at(time[:1000], wave[:1000], levels, 2.5 * lane.UI)
    broken = wave.copy()
    broken[5000] = np.nan
    with pytest.raises(eye.EyeError):
        lane.eye_at(time, broken, levels, 2.5 * lane.UI)
    with pytest.raises(eye.EyeError):
        lane.eye_at(time, wave, np.where(levels == 3, 2, levels), 2.5 * lane.UI)


def test_a_given_instant_must_lie_inside_the_ui():
    sent = sent_symbols()["victim"]
    time, wave = ramped(sent, 2 * lane.UI)
    levels = sent[lane.SETTLE:lane.SETTLE + lane.COMPARED]
    with pytest.raises(eye.EyeError):
        eye.measure(time, wave, levels, lane.START, lane.UI, 0.0, instant=0.6 * lane.UI)
    with pytest.raises(eye.EyeError):
        eye.measure(time, wave, levels, lane.START, lane.UI, 0.0, instant=np.nan)


# agreement of model and transistors

def test_model_error_known_answers():
    assert lane.model_error(36.0, 40.0) == pytest.approx(10.0)
    assert lane.model_error(44.0, 40.0) == pytest.approx(10.0)
    assert lane.model_error(40.0, 36.0) == pytest.approx(11.111, abs=1e-3)
    assert lane.model_error(80.0, 40.0) == pytest.approx(100.0)
    # a shut transistor eye against an open model eye
    assert lane.model_error(20.0, -10.0) == pytest.approx(300.0)


@pytest.mark.parametrize("model_mv, transistor_mv", [(10.0, 0.0), (np.nan, 10.0), (10.0, np.inf)])
def test_model_error_refuses_what_it_cannot_judge(model_mv, transistor_mv):
    with pytest.raises(eye.EyeError):
        lane.model_error(model_mv, transistor_mv)


# training on the model

def training(cause="NONE", boost=4, phase=-3, none_eligible=False):
    return logic.Training(status="done" if cause == "NONE" else "fail", cause=cause, none_eligible=none_eligible,
                          boost=boost, phase=phase, tune=45, codes=tuple(range(-6, 6)), thresholds=(0,) * 12,
                          trims=((1,) * 12,) * 8, margins=(20,) * 8, widths=(9,) * 8, eligible=(False,) * 8, locked=(True,) * 8,
                          cycles=27000, train_us=27.0)


@pytest.fixture
def stubbed(monkeypatch, tmp_path):
    taken = {}
    result = SimpleNamespace(tables=TABLE, code=5, slicers=("slicers",) * 12, sampling_delay=21e-12,
                             common_mode=0.4687, links={})

    def model_step(corner, folder, seeds, trim, transients=True):
        taken["model"] = (folder, tuple(seeds), trim)
        taken["transients"] = transients
        return result

    def common_mode(corner, folder, trim, codes=range(8)):
        taken["common_mode"] = list(codes)
        return 0.4689

    monkeypatch.setattr(model_bench, "model_step", model_step)
    monkeypatch.setattr(frontend, "common_mode", common_mode)
    return taken, tmp_path


def test_training_sets_the_lane(monkeypatch, stubbed, capsys):
    taken, folder = stubbed
    monkeypatch.setattr(logic, "train", lambda table, where: training(none_eligible=True))
    corner = SimpleNamespace(name="tt")
    _, setting = lane.train_on_model(corner, folder, 45)
    centre = tables.read(TABLE).codes[4].centre_ps
    assert setting.code == 4
    assert setting.sample_at == pytest.approx((centre - 3 * 1.5625) * 1e-12)
    assert setting.codes == tuple(range(-6, 6))
    assert setting.delay == 21e-12 and setting.trims == ("slicers",) * 12
    assert setting.figures["train_cause"] == 0
    assert setting.figures["trained_phase"] == -3
    assert setting.figures["none_eligible"] == 1
    assert setting.figures["trained_width_steps"] == 9
    assert taken["common_mode"] == [4]
    assert taken["model"] == (folder / "model", lane.LANE_SEEDS, 45)
    assert taken["transients"] is False


@pytest.mark.parametrize("cause", ["CAL_RANGE", "NO_LOCK", "NO_EDGE", "VERIFY", "TIMEOUT", "TUNE_RANGE"])
def test_a_failed_training_stops_the_lane(monkeypatch, stubbed, capsys, cause):
    _, folder = stubbed
    monkeypatch.setattr(logic, "train", lambda table, where: training(cause))
    with pytest.raises(lane.TrainingError, match=cause):
        lane.train_on_model(SimpleNamespace(name="tt"), folder, 45)
    assert f"train_cause = {logic.CAUSES.index(cause)}" in capsys.readouterr().out


def test_a_training_that_does_not_finish_stops_the_lane(monkeypatch, stubbed):
    _, folder = stubbed

    def broken(table, where):
        raise logic.LogicError("training did not finish")

    monkeypatch.setattr(logic, "train", broken)
    with pytest.raises(logic.LogicError):
        lane.train_on_model(SimpleNamespace(name="tt"), folder, 45)


def test_a_missing_table_stops_the_lane(monkeypatch, stubbed, tmp_path):
    taken, folder = stubbed
    monkeypatch.setattr(logic, "train", lambda table, where: training())
    monkeypatch.setattr(model_bench, "model_step",
                        lambda *arguments, **options: SimpleNamespace(tables=tmp_path / "missing.tab", code=4))
    with pytest.raises(tables.TableError):
        lane.train_on_model(SimpleNamespace(name="tt"), folder, 45)
