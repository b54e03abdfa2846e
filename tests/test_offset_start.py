import pytest

from benches import offset
from benches.offset import OffsetError
from model import spice

LOG = """Circuit: * slicer decisions, trip_2_0

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
inp0                                  0.413801
xs0.tail                               0.43243
vip0#branch                       -8.26461e-10
q0                                 2.75563e-05


No. of Data Rows : 40
d0                  =  6.648482e-01
"""


DAC_LOG = LOG.replace("inp0                                  0.413801\nxs0.tail", "vtap0   0.4377\nxdfe0.pd   0.31\nvtail")


def test_initial_solution_of_a_known_log():
    assert offset.initial_solution(LOG) == {"vdd": 0.7, "inp0": 0.413801, "xs0.tail": 0.43243, "q0": 2.75563e-05}
    assert offset.initial_solution("d0 = 0.66\n") == {}


def test_initial_solution_rejects_a_garbled_table():
    with pytest.raises(OffsetError):
        offset.initial_solution(LOG.replace("0.43243", "0.43x43"))
    with pytest.raises(OffsetError):
        offset.initial_solution(LOG.split("----  ")[0])
    with pytest.raises(OffsetError):
        offset.initial_solution(LOG.replace("vdd                                        0.7\n", "vdd\n"))


def test_nodesets_carry_every_node():
    lines = offset.nodeset_lines({f"n{index}": index * 0.01 for index in range(offset.NODESETS_A_LINE + 1)})
    assert len(lines) == 2 and all(line.startswith(".nodeset v(") for line in lines)
    assert lines[0].split()[2] == "v(n1)=0.01"
    assert lines[1] == f".nodeset v(n{offset.NODESETS_A_LINE})=0.16"


class Simulator:
    """Stands in for ngspice: fails the methods named in `failing`, prints the solution and one decision a slicer."""

    def __init__(self, failing=()):
        self.failing = set(failing)
        self.runs = []

    def __call__(self, corner, lines, title, name, folder, methods):
        for method in methods:
            warm = any(line.startswith(".nodeset") for line in lines)
            method = method if offset.SOLVER in "\n".join(lines) else f"{method}, default solver"
            self.runs.append((name, method, warm))
            if (method, warm) not in self.failing:
                return (DAC_LOG if name == "tap_dac" else LOG.replace("trip_2_0", name)), method
        raise spice.SimulationError(f"{name}: no method clean")


def decide(monkeypatch, simulator):
    monkeypatch.setattr(offset, "run_clean", simulator)
    return offset.Decisions(type("Corner", (), {"vdd": 0.7})(), "unused")


def test_a_deck_of_the_same_slicers_starts_from_the_last(monkeypatch):
    simulator = Simulator()
    decisions = decide(monkeypatch, simulator)
    assert decisions([(3, 12, 0.01)], "trip_1") == [True]
    decisions([(3, 12, -0.02)], "trip_2")
    decisions([(4, 13, -0.02)], "trim_1")
    decisions([(5, 14, 0.0, -1)], "tap_1")
    starts = offset.OPERATING_POINT[0]
    assert simulator.runs == [("trip_1", starts, False), ("trip_2", offset.WARM_START, True),
                              ("trim_1", starts, False), ("tap_1", starts, False)]


def test_a_fresh_tap_deck_starts_from_its_slicers_with_the_tap_off(monkeypatch):
    simulator = Simulator()
    tap_off = {}
    monkeypatch.setattr(offset, "run_clean", simulator)
    offset.Decisions(type("Corner", (), {"vdd": 0.7})(), "trim", tap_off=tap_off)([(3, 12, 0.01)], "trip_1")
    assert tap_off == {(3, 12): {("inp", ""): 0.413801, ("xs", ".tail"): 0.43243, ("q", ""): 2.75563e-05}}
    decisions = offset.Decisions(type("Corner", (), {"vdd": 0.7})(), "tap", tap_off=tap_off)
    decisions([(3, 12, 0.0, 3)], "tap_1")
    decisions([(3, 12, 0.0, -3)], "tap_2")
    decisions([(3, 40, 0.0)], "trim_2")
    decisions([(4, 12, 0.0, 3)], "tap_3")
    starts = offset.OPERATING_POINT[0]
    assert simulator.runs[1:] == [("tap_dac", starts, False), ("tap_1", offset.WARM_START, True),
                                  ("tap_2", offset.WARM_START, True), ("trim_2", offset.WARM_START, True),
                                  ("tap_3", starts, False)]


def test_a_warm_start_that_fails_runs_afresh(monkeypatch):
    simulator = Simulator(failing=[(offset.WARM_START, True)])
    decisions = decide(monkeypatch, simulator)
    decisions([(None, 0, 0.0)], "nominal_1")
    decisions([(None, 0, 0.004)], "nominal_2")
    assert [run[1:] for run in simulator.runs] == [(offset.OPERATING_POINT[0], False), (offset.WARM_START, True),
                                                   (offset.OPERATING_POINT[0], False)]


def test_the_method_that_solved_a_fresh_deck_goes_first(monkeypatch):
    first, second, last = offset.OPERATING_POINT
    simulator = Simulator(failing=[(first, False)])
    decisions = decide(monkeypatch, simulator)
    decisions([(1, 0, 0.0)], "trim_1")
    decisions([(2, 255, 0.0)], "trim_2")
    assert [run[1] for run in simulator.runs] == [first, second, second]
    assert decisions.methods == (second, first, last)


def test_a_fresh_deck_that_fails_on_klu_runs_on_the_default_solver(monkeypatch):
    simulator = Simulator(failing=[(method, False) for method in offset.OPERATING_POINT])
    decisions = decide(monkeypatch, simulator)
    assert decisions([(2, 0, 0.0, 3)], "tap_1") == [True]
    assert [run[1] for run in simulator.runs] == [*offset.OPERATING_POINT, f"{offset.LAST_RESORT}, default solver"]
    decisions([(3, 0, 0.0, 3)], "tap_2")
    assert simulator.runs[-1][1] == f"{offset.LAST_RESORT}, default solver" and len(simulator.runs) == 5
    simulator = Simulator(failing=[(method, False) for method in offset.OPERATING_POINT]
                          + [(f"{offset.LAST_RESORT}, default solver", False)])
    with pytest.raises(spice.SimulationError):
        decide(monkeypatch, simulator)([(2, 0, 0.0, 3)], "tap_1")


def test_a_guessed_start_that_fails_on_klu_runs_on_the_default_solver(monkeypatch):
    simulator = Simulator(failing=[(offset.WARM_START, True)])
    decisions = decide(monkeypatch, simulator)
    decisions([(3, 0, 0.0)], "trim_1")
    decisions([(3, 128, 0.0)], "trim_2")
    decisions([(3, 192, 0.0)], "trim_3")
    default = f"{offset.WARM_START}, default solver"
    assert [run[1:] for run in simulator.runs] == [(offset.OPERATING_POINT[0], False), (offset.WARM_START, True),
                                                   (default, True), (default, True)]
    assert decisions.methods is None
