import os
import subprocess

import pytest

from benches import flow

REPORT = """slack setup slow 12.500
slack hold slow 30.000
slack setup fast 240.000
slack hold fast 8.250
cells 12000
area_um2 1800.50
derate max slow 5.000
derate min slow 5.000
derate max fast 5.000
derate min fast 5.000
"""


def test_figures_take_the_worse_corner_of_each_check():
    found = flow.figures(REPORT)
    assert found["setup_slack_ps"] == pytest.approx(12.5)
    assert found["hold_slack_ps"] == pytest.approx(8.25)
    assert found["cells"] == 12000
    assert found["area_um2"] == pytest.approx(1800.5)
    assert found["hold_slack_slow_ps"] == pytest.approx(30.0)


def test_figures_pick_the_worst_in_either_order():
    swapped = REPORT.replace("setup slow 12.500", "setup slow 240.000").replace("setup fast 240.000", "setup fast 12.500")
    swapped = swapped.replace("hold slow 30.000", "hold slow 8.250").replace("hold fast 8.250", "hold fast 30.000")
    found = flow.figures(swapped)
    assert found["setup_slack_ps"] == pytest.approx(12.5)
    assert found["hold_slack_ps"] == pytest.approx(8.25)


def test_a_negative_slack_is_kept_negative():
    found = flow.figures(REPORT.replace("hold fast 8.250", "hold fast -8.250"))
    assert found["hold_slack_ps"] == pytest.approx(-8.25)


def test_the_derate_is_the_smallest_measured():
    found = flow.figures(REPORT.replace("derate min fast 5.000", "derate min fast 2.500"))
    assert found["derate_pct"] == pytest.approx(2.5)
    assert flow.figures(REPORT.replace("derate max slow 5.000", "derate max slow 10.000"))["derate_pct"] == pytest.approx(5)


@pytest.mark.parametrize("line", ["slack hold fast 8.250\n", "derate max slow 5.000\n", "cells 12000\n", "area_um2 1800.50\n"])
def test_a_missing_line_fails(line):
    with pytest.raises(flow.FlowError, match="lack"):
        flow.figures(REPORT.replace(line, ""))


@pytest.mark.parametrize("old, new", [("12.500", "INF"), ("12.500", "nan"), ("12.500", "twelve"), ("cells 12000", "cells")])
def test_a_garbled_line_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.figures(REPORT.replace(old, new))


def test_an_empty_report_fails():
    with pytest.raises(flow.FlowError, match="lack"):
        flow.figures("")


def test_violations_are_the_router_s_last_count():
    log = "[INFO DRT-0199]   Number of violations = 37.\n...\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.violations(log) == 0
    assert flow.violations(log.replace("= 0.", "= 4.")) == 4


def test_a_router_log_without_a_count_fails():
    with pytest.raises(flow.FlowError, match="no count"):
        flow.violations("[INFO DRT-0180] Post processing.\n")


@pytest.mark.parametrize("argv", [[], ["--floorplan"]])
def test_the_bench_needs_signoff(monkeypatch, argv):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(flow.FlowError, match="not run by signoff"):
        flow.main(argv)


FLOORPLAN = """cells 9000
derate max slow 5.000
derate min slow 5.000
derate max fast 5.000
derate min fast 5.000
"""


def test_floorplan_figures_give_the_smallest_derate():
    found = flow.floorplan_figures(FLOORPLAN.replace("derate min fast 5.000", "derate min fast 0.000"))
    assert found["derate_pct"] == pytest.approx(0.0)
    assert found["cells"] == 9000
    found = flow.floorplan_figures(FLOORPLAN.replace("derate max slow 5.000", "derate max slow 0.000"))
    assert found["derate_pct"] == pytest.approx(0.0)
    assert flow.floorplan_figures(FLOORPLAN)["derate_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("line", ["derate min fast 5.000\n", "derate max slow 5.000\n", "cells 9000\n"])
def test_a_floorplan_line_missing_fails(line):
    with pytest.raises(flow.FlowError, match="lack"):
        flow.floorplan_figures(FLOORPLAN.replace(line, ""))


@pytest.mark.parametrize("extra", ["slack setup slow 12.500\n", "area_um2 1800.50\n", "derate max slow\n",
                                   "derate max slow five\n"])
def test_a_floorplan_report_with_a_foreign_or_garbled_line_fails(extra):
    with pytest.raises(flow.FlowError):
        flow.floorplan_figures(FLOORPLAN + extra)


def _threads(tmp_path, environment):
    fake = tmp_path / "bin"
    fake.mkdir(exist_ok=True)
    (fake / "make").write_text('#!/bin/sh\nfor word in "$@"; do case "$word" in NUM_CORES=*) echo "$word";; esac; done\n')
    (fake / "make").chmod(0o755)
    environment = {"PATH": f"{fake}:{os.environ['PATH']}", "FLOW_HOME": str(tmp_path), "OMP_NUM_THREADS": "1",
                   **environment}
    done = subprocess.run([str(flow.ROOT / "flow" / "flow.sh"), str(tmp_path / "work"), "synth"], env=environment,
                          capture_output=True, text=True, check=True)
    return int(done.stdout.split("=")[1])


def test_the_flow_takes_the_machine_s_cores_up_to_four(tmp_path):
    assert _threads(tmp_path, {}) == min(4, os.cpu_count())


@pytest.mark.parametrize("threads", [1, 3, 6])
def test_flow_threads_override_the_machine(tmp_path, threads):
    assert _threads(tmp_path, {"FLOW_THREADS": str(threads)}) == threads
