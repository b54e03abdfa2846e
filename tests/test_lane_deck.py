import re

import pytest

from benches import frontend, lane
from model import eye
from model.spice import ROOT, cell_lines


def edges(text):
    return {int(phase): float(delay) for phase, delay in re.findall(r"Vck(\d) \S+ 0 pulse\(0 \{vdd\} (\S+) ", text)}


def test_phases_sample_their_own_symbols():
    sample_at, delay = 150e-12, 20e-12
    found = edges(lane.clock_sources(sample_at, delay))
    for phase in range(4):
        # mid-swing of the source plus the buffer's delay lands on symbol 4n + p's sampling instant
        middle = found[phase] + lane.RAMP / 2
        target = lane.START + phase * lane.UI + sample_at
        periods = (middle + delay - target) / lane.PERIOD
        assert periods == pytest.approx(round(periods), abs=1e-9)
    assert (found[1] - found[0]) % lane.PERIOD == pytest.approx(lane.UI)


def test_a_later_buffer_moves_the_sources_earlier():
    early = edges(lane.clock_sources(150e-12, 10e-12))
    late = edges(lane.clock_sources(150e-12, 30e-12))
    assert (early[0] - late[0]) % lane.PERIOD == pytest.approx(20e-12)
    assert (late[0] - early[0]) % lane.PERIOD == pytest.approx(lane.PERIOD - 20e-12)


def test_codes_are_twos_complement_on_their_own_pins():
    text = lane.static_inputs(5, [-1, 3] + [0] * 10, -2)
    high = set(re.findall(r"^R(\S+) \S+ vdd 1k", text, re.M))
    assert {"b0", "b2"} <= high and "b1" not in high
    assert {f"c0_{bit}" for bit in range(9)} <= high
    assert {"c1_0", "c1_1"} <= high and "c1_2" not in high and "c1_8" not in high
    # the loop runs, and its trim of -2 is 111111110
    assert "trun" in high and "tcal" not in high
    assert {f"trim{bit}" for bit in range(1, 9)} <= high and "trim0" not in high


def test_instance_follows_the_slice_ports():
    head = [line for line in cell_lines(ROOT / "cells" / "rx_slice.sp") if line.startswith(".subckt")][0]
    assert lane.SLICE.split() == [token for token in head.split()[2:] if "=" not in token]
    assert lane.SLICE.split()[-18:] == (["trun", "tcal"] + [f"trim{bit}" for bit in range(9)] + ["tcmp"]
                                        + [f"h{bit}" for bit in range(6)])


def test_every_seeded_offset_reaches_its_device():
    lines = cell_lines(ROOT / "cells" / "rx_slice.sp")
    head = [line for line in lines if line.startswith(".subckt")][0]
    declared = {token.split("=")[0] for token in head.split() if "=" in token}
    body = " ".join(lines[1:])
    given = [token.split("=")[0] for token in lane.slice_instance(lane.LANE_SEEDS).split() if "=" in token]
    assert len(given) == len(set(given)) > 0
    assert {name for name in given if name.startswith("ctle_")} == {f"ctle_{name}" for name, _ in frontend.ctle_devices()}
    for name in given:
        assert name in declared, f"rx_slice does not declare {name}"
        assert f"{{{name}}}" in body, f"rx_slice does not pass {name} on"


def walk(values, start=4):
    taken = []

    def score(code):
        taken.append(code)
        return values[code]

    best, scores = lane.climb(score, start, range(len(values)))
    return best, scores, taken


def test_climb_finds_a_peak_above_the_first_code():
    best, scores, taken = walk([0.1, 0.2, 0.3, 0.4, 0.5, 0.9, 0.7, 0.6])
    assert best == 5
    assert taken == [4, 5, 6]
    assert scores[6] == 0.7


def test_climb_finds_a_peak_below_the_first_code():
    best, _, taken = walk([0.6, 0.7, 0.9, 0.5, 0.4, 0.3, 0.2, 0.1])
    assert best == 2
    assert taken == [4, 5, 3, 2, 1]


def test_climb_stops_at_either_end():
    assert walk([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8])[0] == 7
    assert walk([0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1])[0] == 0
    assert walk([0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1], start=7)[0] == 0


def test_climb_keeps_the_first_code_when_both_neighbours_are_lower():
    best, _, taken = walk([0.1, 0.2, 0.3, 0.4, 0.9, 0.4, 0.3, 0.2])
    assert best == 4
    assert taken == [4, 5, 3]


def test_climb_refuses_a_first_code_outside_the_range():
    with pytest.raises(ValueError):
        lane.climb(lambda code: 0.0, 9, range(8))


def test_climb_passes_a_failed_run_on():
    def score(code):
        raise RuntimeError("ngspice failed")

    with pytest.raises(RuntimeError):
        lane.climb(score, 4, range(8))


def eye_of(height, width):
    sub = eye.SubEye(height, width, 0.0, 0.0)
    return eye.Eye((sub, sub, sub), 0.0, 0.0, height, (0.0, 0.0, 0.0))


def test_margin_takes_the_tighter_direction():
    # 70 mV is twice the height; 0.3 UI is exactly the width
    assert lane.margin(eye_of(70e-3, 0.3)) == pytest.approx(1.0)
    assert lane.margin(eye_of(35e-3, 0.6)) == pytest.approx(1.0)
    assert lane.margin(eye_of(70e-3, 0.6)) == pytest.approx(2.0)
    assert lane.margin(eye_of(17.5e-3, 0.6)) == pytest.approx(0.5)
    assert lane.margin(eye_of(70e-3, 0.15)) == pytest.approx(0.5)


def test_margin_prefers_the_balanced_eye():
    tall_narrow = eye_of(75e-3, 0.18)
    balanced = eye_of(62e-3, 0.5)
    assert lane.margin(balanced) > lane.margin(tall_narrow)


def test_loss_defaults_to_the_six_db_channel():
    assert lane.options([]).loss_db == 6.0


def test_loss_takes_the_eight_db_channel():
    assert lane.options(["--loss-db", "8"]).loss_db == 8.0


@pytest.mark.parametrize("text", ["8dB", "", "nan", "0", "-8"])
def test_loss_refuses_a_garbled_or_impossible_value(text, capsys):
    with pytest.raises(SystemExit) as stopped:
        lane.options(["--loss-db", text])
    assert stopped.value.code != 0
    assert "--loss-db" in capsys.readouterr().err

