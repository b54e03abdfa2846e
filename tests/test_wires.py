import pytest

from benches import crossed, wires

TT = """row ctle_boost_top, met on the schematic: 12 dB (at least 8) at tt wire=1.0
row ctle_gd_spread, met on the schematic: 2 ps (at most 5) at tt wire=1.0
"""
TT_DOUBLED = """row ctle_boost_top, met on the schematic: 11 dB (at least 8) at tt wire=2.0
row ctle_gd_spread, missed on the schematic: 6 ps (at most 5) at tt wire=2.0
"""


def outcome(text, wire, figures=None, message=""):
    return crossed.Outcome("ctle", wires.case("tt", wire), crossed.rows(text), figures or {}, message)


def test_margin_is_positive_inside_either_limit():
    assert wires.margin("12 dB (at least 8) at tt") == (12.0, "dB", "≥ 8 dB", 4.0)
    assert wires.margin("2 ps (at most 5) at tt") == (2.0, "ps", "≤ 5 ps", 3.0)
    assert wires.margin("6 ps (at most 5) at tt")[3] == -1.0
    assert wires.margin("4.9e-06 % (at most 2) at ss")[3] == pytest.approx(2 - 4.9e-6)


@pytest.mark.parametrize("rest", ["", "1 of 1 runs gave no value: at ss", "nan mV (at least 20) at tt",
                                  "12 dB (at least eight) at tt"])
def test_margin_refuses_a_row_without_a_readable_value(rest):
    with pytest.raises(wires.MarginError):
        wires.margin(rest)


def test_each_case_doubles_only_the_wire_load():
    text = crossed.command("lane", wires.case("ss", 2), "out")
    assert text[text.index("--corner") + 1] == "ss"
    assert text[text.index("--at"):text.index("--out")] == ["--at", "wire=2"]


def test_rows_keep_both_loads_and_the_move_ranks_by_share():
    found = wires.judged([outcome(TT, 1), outcome(TT_DOUBLED, 2)])
    lines = {line[0]: line for line in wires.row_lines(found)}
    assert lines["``ctle_gd_spread``"] == ["``ctle_gd_spread``", "tt", "≤ 5 ps", "2", "3", "met", "6", "−1", "missed"]
    ranked = wires.moved(found)
    assert [entry[1] for entry in ranked] == ["ctle_gd_spread", "ctle_boost_top"]
    assert ranked[0][0] == pytest.approx(4 / 5)
    assert ranked[1][0] == pytest.approx(1 / 8)
    swapped = wires.moved(wires.judged([outcome(TT_DOUBLED, 2), outcome(TT, 1)]))
    assert ranked == swapped


def test_a_failed_run_and_a_missing_load_stay_in_the_table():
    failed = outcome("", 2, message="the command of bench ctle exited with 1")
    text = wires.table([outcome(TT, 1, {"boost_top_db": 12.0}), failed], "abc1234")
    assert "ctle at tt_wire2: the command of bench ctle exited with 1" in text
    assert '"no run"' in text
    assert '"``boost_top_db``", "12", ""' in text


def fake_signoff(monkeypatch, folders):
    def run(arguments, **_):
        out = crossed.Path(arguments[arguments.index("--out") + 1])
        for folder in folders:
            (out / "spec" / "term" / folder).mkdir(parents=True)
            (out / "spec" / "term" / folder / "command.log").write_text("corner_mhz = 0.12\n")
        printed = "row term_corner, met on the schematic: 0.12 MHz (at most 0.2) at tt wire=2.0\n"
        return crossed.subprocess.CompletedProcess(arguments, 0, printed, "")
    monkeypatch.setattr(crossed.subprocess, "run", run)


def test_figures_come_from_the_folder_named_after_the_settings(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, ["tt_wire_2.0"])
    found = crossed.run("term", wires.case("tt", 2), tmp_path)
    assert found.figures == {"corner_mhz": 0.12}
    assert found.message == ""


def test_a_run_without_one_command_log_is_a_failure(monkeypatch, tmp_path):
    fake_signoff(monkeypatch, [])
    assert "0 command logs" in crossed.run("term", wires.case("tt", 2), tmp_path).message


def test_a_count_row_leaving_its_zero_limit_ranks_first():
    first = "row clock_order, met on the schematic: 0 releases (at most 0) at ss wire=1.0\n" + TT
    second = "row clock_order, missed on the schematic: 8 releases (at most 0) at ss wire=2.0\n" + TT_DOUBLED
    ranked = wires.moved(wires.judged([outcome(first, 1), outcome(second, 2)]))
    assert ranked[0][1] == "clock_order" and ranked[0][0] == float("inf")
