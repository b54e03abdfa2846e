import re
import sys

import numpy as np
import pytest

from benches import logic

CASES = logic.CASES
sys.path.insert(0, str(CASES))
import generate  # noqa: E402

GOOD = "\n".join([
    "train status done cause NONE step verify none_eligible 0 boost 3 at 25.41 us",
    "result status done",
    "result cause NONE",
    "result none_eligible 0",
    "result boost 3",
    "result phase 0",
    "result tune -38",
    "result codes -42 3 51 -41 4 45 -44 2 52 -38 8 51",
    "result thresholds -44 0 47 -43 0 44 -46 0 46 -46 0 45",
    *[f"result trims {code} 2 3 4 2 4 1 2 2 6 8 8 {6 - code}" for code in range(8)],
    *[f"result margin {code} {10 * code} {int(code in (2, 3))} 1" for code in range(8)],
    *[f"result width {code} {2 * code}" for code in range(8)],
    "result cycles 25357",
    "result train_us 25.410",
    "case train pass",
])


def test_parses_a_known_result():
    found = logic.parse_training(GOOD)
    assert found.done and found.cause == "NONE" and found.boost == 3 and found.phase == 0 and found.tune == -38
    assert found.codes[2] == 51 and found.codes[9] == -38
    assert found.thresholds[:3] == (-44, 0, 47)
    assert [row[11] for row in found.trims] == [6, 5, 4, 3, 2, 1, 0, -1]
    assert found.margins == (0, 10, 20, 30, 40, 50, 60, 70)
    assert found.widths == (0, 2, 4, 6, 8, 10, 12, 14)
    assert found.eligible == (False, False, True, True, False, False, False, False)
    assert all(found.locked) and found.cycles == 25357 and found.train_us == pytest.approx(25.41)


@pytest.mark.parametrize("old, new", [
    ("result boost 3", ""),
    ("result boost 3", "result boost 3\nresult boost 3"),
    ("result boost 3", "result boost three"),
    ("result boost 3", "result boost 9"),
    ("result codes -42 3 51 -41 4 45 -44 2 52 -38 8 51", "result codes -42 3 51 -41 4 45 -44 2 52 -38 8"),
    ("result codes -42 3", "result codes -420 3"),
    ("result trims 5 ", "result trims 4 "),
    ("result margin 7 70 0 1", "result margin 7 70 2 1"),
    ("result margin 7 70 0 1", ""),
    ("result width 7 14", ""),
    ("result width 7 14", "result width 7 14\nresult width 7 14"),
    ("result width 7 14", "result width 7"),
    ("result width 7 14", "result width 7 14 1"),
    ("result width 7 14", "result width 7 wide"),
    ("result width 7 14", "result width 7 17"),
    ("result width 7 14", "result width 7 -1"),
    ("result width 7 14", "result width 8 14"),
    ("result status done", "result status maybe"),
    ("result cause NONE", "result cause NO_EDGE"),
    ("result cause NONE", "result cause SOMETHING"),
    ("result train_us 25.410", "result train_us nan"),
    ("result train_us 25.410", "result train_us -1"),
    ("result phase 0", "result phase 12"),
    ("result tune -38", ""),
    ("result tune -38", "result tune 256"),
    ("result tune -38", "result tune -257"),
    ("result tune -38", "result tune -37.5"),
])
def test_garbled_results_fail(old, new):
    assert old in GOOD
    with pytest.raises(logic.LogicError):
        logic.parse_training(GOOD.replace(old, new, 1))


def test_a_tune_range_failure_parses():
    failed = GOOD.replace("result status done", "result status fail").replace("result cause NONE",
                                                                              "result cause TUNE_RANGE")
    found = logic.parse_training(failed.replace("result tune -38", "result tune 255"))
    assert not found.done and found.cause == "TUNE_RANGE" and found.tune == 255
    found = logic.parse_training(failed.replace("result tune -38", "result tune -256"))
    assert found.tune == -256


def test_the_typical_table_can_be_named(monkeypatch, tmp_path):
    monkeypatch.delenv(logic.TABLE_VARIABLE, raising=False)
    assert logic.model_table() == logic.MODEL_TABLE
    monkeypatch.setenv(logic.TABLE_VARIABLE, str(tmp_path / "typical.tab"))
    assert logic.model_table() == tmp_path / "typical.tab"
    arguments = dict((name, plusargs) for name, plusargs, _ in logic.cases(tmp_path, logic.model_table()))
    assert f"+table={tmp_path / 'typical.tab'}" in arguments["normal"]
    assert f"+table={tmp_path / 'typical.tab'}" in arguments["retrain"]


def test_pass_needs_its_own_line():
    assert logic.passed("case train pass\n", "train")
    assert not logic.passed("case train pass\ncase train fail: 1 checks\n", "train")
    assert not logic.passed("case train pass\n%Error: something\n", "train")
    assert not logic.passed("case train passed\n", "train")
    assert not logic.passed("case normal pass\n", "train")
    assert not logic.passed("", "train")


REPLAY = "\n".join(["replay 0 1e000000 0000 000 0", "replay 1 b4ffffff 8001 804 1", "replay words 4", "case replay pass"])


def test_parses_replay_lines():
    found = logic.parse_replay(REPLAY, 4)
    assert found.levels[:4] == (-3, -1, 1, 3)
    assert found.levels[16:20] == (3, 1, -1, -3)
    assert found.errors[16] and found.errors[31] and sum(found.errors) == 2
    assert found.locked == (False,) * 16 + (True,) * 16
    assert found.slicer_errors == (0, 0x804)
    assert len(logic.parse_replay(REPLAY, 3).levels) == 24


@pytest.mark.parametrize("text", [
    REPLAY.replace("replay 1 b4ffffff 8001 804 1\n", ""),
    REPLAY.replace("804 1", "804 2"),
    REPLAY.replace("804 1", "1804 1"),
    REPLAY.replace("b4ffffff", "b4fffffg"),
    REPLAY.replace("b4ffffff", "1b4ffffff"),
    REPLAY.replace("replay 1 ", "replay 0 "),
    REPLAY.replace("8001 804 1", "8001 1"),
])
def test_garbled_replay_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_replay(text, 4)


@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    return logic.train(CASES / "base.tbl", tmp_path_factory.mktemp("train"), seed=1)


def test_training_on_the_base_table(trained):
    table = generate.read(CASES / "base.tbl")
    pre = int(table["pre"])
    heights = [generate.outer_height(entry, pre) for entry in table["codes_data"]]
    assert trained.done and trained.cause == "NONE" and not trained.none_eligible
    assert trained.boost == int(np.argmax(heights))
    assert trained.eligible[trained.boost]
    assert trained.margins[trained.boost] == max(m for m, ok in zip(trained.margins, trained.eligible) if ok)
    assert all(width >= 12 for width, ok in zip(trained.widths, trained.eligible) if ok)
    assert trained.widths[trained.boost] == 16
    assert not trained.eligible[0] and not trained.eligible[7]
    assert trained.phase == 0
    assert trained.tune == -38
    assert 70 < trained.train_us < 85


@pytest.mark.parametrize("null, trim, cause", [(3.6, 3, "NONE"), (0.0, -1, "NONE"), (252.9, 252, "NONE"),
                                               (253.2, 253, "TUNE_RANGE"), (-252.5, -253, "NONE"),
                                               (-253.5, -254, "TUNE_RANGE"), (-255.5, -256, "TUNE_RANGE"),
                                               (255.2, 255, "TUNE_RANGE")])
def test_the_loop_trim_stops_below_the_null(tmp_path, null, trim, cause):
    table = generate.read(CASES / "base.tbl")
    table["tune_null"] = null
    (tmp_path / "tuned.tbl").write_text(generate.text(table, "test base"))
    found = logic.train(tmp_path / "tuned.tbl", tmp_path, seed=1)
    assert found.tune == trim and found.cause == cause


@pytest.mark.parametrize("null, swing, mean", [(-37.4, logic.TUNE_SWING, -37), (-37.4, 4.0, -38), (20.3, 3.5, 20),
                                               (250.3, 2.0, 250)])
def test_an_alternating_null_applies_the_rounded_up_mean(tmp_path, null, swing, mean):
    table = generate.read(CASES / "base.tbl")
    table["tune_null"] = null
    (tmp_path / "tuned.tbl").write_text(generate.text(table, "test base"))
    code, text = logic.simulate(["+case=tune_alternating", f"+table={tmp_path / 'tuned.tbl'}", "+seed=1",
                                 f"+tune_swing={swing}"], tmp_path, "tune_alternating")
    assert code == 0 and logic.passed(text, "tune_alternating")
    assert re.findall(r"^tune_mean = (-?\d+)$", text, re.M) == [str(mean)]


def test_trims_null_each_codes_offset(trained):
    table = generate.read(CASES / "base.tbl")
    for code, entry in enumerate(table["codes_data"]):
        for slicer, characterised in enumerate(table["slicers_data"]):
            expected = (entry["offset_mv"] - characterised["offset_mv"]) / characterised["step_mv"]
            assert abs(trained.trims[code][slicer] - expected) <= 1.5, (code, slicer)


def test_thresholds_sit_in_the_outer_sub_eyes(trained):
    table = generate.read(CASES / "base.tbl")
    entry = table["codes_data"][trained.boost]
    centre = 2 * entry["victim"][0][int(table["pre"])]
    for slicer, threshold in enumerate(trained.thresholds):
        step = table["slicers_data"][slicer]["step_mv"]
        wanted = {0: -centre, 1: 0.0, 2: centre}[slicer % 3]
        assert abs(threshold * step - wanted) < 6, slicer
        saturated = max(-256, min(255, trained.trims[trained.boost][slicer] + threshold))
        assert trained.codes[slicer] == saturated


def test_edges_hold_still_from_one_noise_draw_to_the_next(tmp_path):
    # the typical table carries the ctle's own noise, 4.7 mV rms
    runs = [logic.train(logic.MODEL_TABLE, tmp_path / str(seed), seed=seed) for seed in range(1, 5)]
    assert all(run.done for run in runs) and len({run.boost for run in runs}) == 1
    for slicer in range(12):
        if slicer % 3 != 1:
            found = [run.codes[slicer] for run in runs]
            assert max(found) - min(found) <= 2, (slicer, found)


def test_training_plot_reads_a_trace_and_refuses_garbage(tmp_path):
    from model import plots

    trace = tmp_path / "training.csv"
    trace.write_text("time_us,step,code,margin_lsb,eligible\n0.0,calibrate,0,,\n9.0,level,0,,\n"
                     "9.5,measured,0,12,1\n9.5,level,1,,\n10.0,measured,1,20,0\n10.0,done,1,,\n")
    plots.training(trace, tmp_path / "training.png", "test")
    assert (tmp_path / "training.png").stat().st_size > 1000
    trace.write_text("time,step\n0.0,calibrate\n")
    with pytest.raises(ValueError):
        plots.training(trace, tmp_path / "other.png", "test")
    trace.write_text("time_us,step,code,margin_lsb,eligible\n0.0,calibrate,0,,\n")
    with pytest.raises(ValueError):
        plots.training(trace, tmp_path / "other.png", "test")
