import pytest

from benches import cpu_report


def write(folder, path, text):
    log = folder / path / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_sum_takes_each_bench_once_and_halves_it(tmp_path):
    write(tmp_path, "spec/ctle/tt", "boost_top_db = 11.3\ncpu_s = 250\n")
    write(tmp_path, "spec/lane/ss", "cpu_s = 900.5\n")
    write(tmp_path, "faults/clean-spec/run/spec/logic/tt", "cpu_s = 8\n")
    found = cpu_report.collect(tmp_path)
    assert found == {("spec", "ctle", "tt"): 250, ("spec", "lane", "ss"): 900.5, ("faults/clean-spec/run", "logic", "tt"): 8}
    assert cpu_report.report(found)[-1] == "cpu: 3 bench runs, 1158 CPU s in all, 579 s on two cores"


def test_a_bench_without_cpu_s_is_named(tmp_path):
    write(tmp_path, "spec/term/ff", "corner_mhz = 0.18\n")
    write(tmp_path, "spec/term/tt", "cpu_s = 20\n")
    lines = cpu_report.report(cpu_report.collect(tmp_path))
    assert "cpu: spec term ff: no cpu_s printed" in lines
    assert lines[-1].endswith("10 s on two cores; 1 printed no cpu_s")


def test_no_logs_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["cpu_report", str(tmp_path)])
    assert cpu_report.main() == 1
    assert "no command log" in capsys.readouterr().out
