import numpy as np
import pytest

from benches import lane, logic
from model import capture, channel, farend

VDD = 0.7


def sent_symbols():
    return list(farend.far_end(channel.FAR_END_NODES, lane.SENT, lane.START)[1]["victim"])


def voltages(levels):
    """Captured rows of 24 d2g voltages, eight symbols a row as the slice orders them."""
    rows = []
    for start in range(0, len(levels) - 7, 8):
        row = np.zeros(24)
        for index, level in enumerate(levels[start:start + 8]):
            half, phase = divmod(index, 4)
            for threshold in range(3):
                row[12 * half + 3 * phase + threshold] = VDD * ((level + 3) // 2 > threshold)
        rows.append(row)
    return np.array(rows)


def flip(rows, symbol, threshold):
    """The rows with one slicer decision of symbol `symbol` of the captured stream inverted."""
    rows = rows.copy()
    word, index = divmod(symbol, 8)
    half, phase = divmod(index, 4)
    bit = 12 * half + 3 * phase + threshold
    rows[word, bit] = VDD - rows[word, bit]
    return rows


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    logic.build()
    return tmp_path_factory.mktemp("replay")


@pytest.fixture(scope="module")
def received():
    # capture begins at sent symbol 16, as the lane's does after the release
    sent = sent_symbols()
    return sent, voltages(sent[16:])


def both(rows, sent, folder):
    compared = capture.compare(capture.decode(rows, VDD), sent, lane.SETTLE, lane.COMPARED)
    return compared.errors, lane.replayed_errors(rows, VDD, sent, compared, folder)


def test_a_clean_capture_has_no_error_in_either_count(folder, received):
    sent, rows = received
    assert both(rows, sent, folder) == (0, 0)


def test_one_wrong_decision_in_the_window_is_one_error_in_both(folder, received):
    sent, rows = received
    # sent symbol 40 is captured symbol 24, inside the window from sent symbol 33
    assert both(flip(rows, 24, 1), sent, folder) == (1, 1)


def test_two_wrong_symbols_count_two(folder, received):
    sent, rows = received
    assert both(flip(flip(rows, 24, 1), 90, 0), sent, folder) == (2, 2)


def test_a_wrong_symbol_before_the_window_is_not_counted(folder, received):
    sent, rows = received
    # captured symbol 10 is sent symbol 26, before the window
    assert both(flip(rows, 10, 2), sent, folder) == (0, 0)


def test_the_window_follows_the_alignment(folder):
    sent = sent_symbols()
    rows = voltages(sent[8:])
    # captured symbols 20 and 48 are sent symbols 28 and 56, before the window and in it
    assert both(flip(rows, 48, 1), sent, folder) == (1, 1)
    assert both(flip(rows, 20, 1), sent, folder) == (0, 0)


def test_swapped_halves_are_counted_alike(folder, received):
    sent, rows = received
    swapped = np.concatenate([rows[:, 12:], rows[:, :12]], axis=1)
    python, replay = both(swapped, sent, folder)
    assert python == replay
    assert python > lane.COMPARED / 4


def test_a_stream_that_does_not_repeat_fails(folder, received):
    sent, rows = received
    compared = capture.compare(capture.decode(rows, VDD), sent, lane.SETTLE, lane.COMPARED)
    broken = list(sent)
    broken[-1] = -broken[-1]
    with pytest.raises(capture.CaptureError):
        lane.replayed_errors(rows, VDD, broken, compared, folder)


def test_garbled_words_fail(folder, received):
    sent, rows = received
    compared = capture.compare(capture.decode(rows, VDD), sent, lane.SETTLE, lane.COMPARED)
    with pytest.raises(capture.CaptureError):
        lane.replayed_errors(rows[:, :23], VDD, sent, compared, folder)
    garbled = rows.copy()
    garbled[3, 4] = np.nan
    with pytest.raises(capture.CaptureError):
        lane.replayed_errors(garbled, VDD, sent, compared, folder)


def test_trim_spread_is_the_widest_range_of_one_slicer():
    trims = np.zeros((8, 12), dtype=int)
    trims[2, 5] = 7
    trims[6, 5] = -3
    trims[1, 0] = 4
    assert lane.trim_spread(trims) == 10
    assert lane.trim_spread(trims[::-1]) == 10


@pytest.mark.parametrize("trims", [np.zeros((8, 11), dtype=int), np.zeros((1, 12), dtype=int), np.zeros((8, 12))])
def test_trim_spread_refuses_a_bad_table(trims):
    with pytest.raises(lane.TrainingError):
        lane.trim_spread(trims)


def test_thermometer_rows_carry_the_levels_in_the_slice_order():
    levels = sent_symbols()[:64]
    rows = lane.thermometer_rows(levels, VDD)
    assert np.array_equal(rows, voltages(levels))
    assert capture.decode(rows, VDD) == list(levels)
    assert lane.words_of_bits(rows[:1], VDD) == [sum(1 << bit for bit in range(24) if rows[0, bit] > VDD / 2)]
