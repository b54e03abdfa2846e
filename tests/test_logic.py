import numpy as np
import pytest

from benches import logic
from model import prbs
from model.capture import decode

CASES = logic.CASES


def thermometer(level):
    count = (level + 3) // 2
    return [int(count >= 1), int(count >= 2), int(count >= 3)]


def words_of(levels):
    """d2g words, one a ck1g edge, each carrying eight consecutive symbols as the slice orders them."""
    words = []
    for start in range(0, len(levels), 8):
        word = 0
        for index, level in enumerate(levels[start:start + 8]):
            half, phase = divmod(index, 4)
            for threshold, bit in enumerate(thermometer(level)):
                word |= bit << (12 * half + 3 * phase + threshold)
        words.append(word)
    return words


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    logic.build()
    return tmp_path_factory.mktemp("logic")


def test_words_agree_with_the_lane_decoder():
    levels = list(prbs.symbols(7, 64))
    rows = [[(word >> bit) & 1 for bit in range(24)] for word in words_of(levels)]
    assert decode(np.array(rows) * 0.7, 0.7) == levels


def test_generator_matches_the_model(folder):
    words = logic.prbs(8, folder)
    stream = [(word >> (31 - bit)) & 1 for word in words for bit in range(32)]
    assert stream == list(prbs.bits(7, 256))
    pairs = [(stream[2 * index], stream[2 * index + 1]) for index in range(128)]
    assert [prbs.GRAY[pair] for pair in pairs] == list(prbs.symbols(7, 128))


def test_replay_decodes_and_locks(folder):
    levels = list(prbs.symbols(7, 400))
    result = logic.replay(words_of(levels), folder)
    assert list(result.levels) == levels
    first = result.locked.index(True)
    assert 64 <= first <= 112
    assert all(result.locked[first:])
    assert not any(result.errors[first:])


def test_replay_flags_exactly_the_wrong_symbol(folder):
    levels = list(prbs.symbols(7, 400))
    words = words_of(levels)
    # slicer 3p + j of the later half of word 30 is symbol 8 * 30 + 4 + p
    words[30] ^= 1 << (12 + 3 * 2 + 1)
    result = logic.replay(words, folder)
    wrong = 8 * 30 + 4 + 2
    assert [index for index, flag in enumerate(result.errors) if flag and result.locked[index]] == [wrong]
    assert result.levels[wrong] != levels[wrong]
    assert result.levels[:wrong] == tuple(levels[:wrong])
    locked = [(index, mask) for index, mask in enumerate(result.slicer_errors) if result.locked[16 * index]]
    assert [(index, mask) for index, mask in locked if mask] == [(15, 1 << (3 * 2 + 1))]


@pytest.mark.parametrize("half, later", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_each_decision_of_a_slicer_is_checked(folder, half, later):
    levels = list(prbs.symbols(7, 400))
    words = words_of(levels)
    slicer = 3 * 3 + 2
    words[40 + half] ^= 1 << (12 * later + slicer)
    result = logic.replay(words, folder)
    locked = [(index, mask) for index, mask in enumerate(result.slicer_errors) if result.locked[16 * index]]
    assert [(index, mask) for index, mask in locked if mask] == [(20, 1 << slicer)]


def test_replay_keeps_the_edge_order(folder):
    levels = list(prbs.symbols(7, 96))
    words = words_of(levels)
    swapped = [words[index ^ 1] for index in range(len(words))]
    result = logic.replay(swapped, folder)
    assert list(result.levels[:8]) == levels[8:16]
    assert not any(result.locked)


def test_inverted_data_never_locks(folder):
    levels = [-level for level in prbs.symbols(7, 400)]
    assert not any(logic.replay(words_of(levels), folder).locked)


def test_stuck_input_never_locks(folder):
    assert not any(logic.replay([0] * 100, folder).locked)


def test_replay_refuses_bad_words(folder):
    with pytest.raises(logic.LogicError):
        logic.replay([], folder)
    with pytest.raises(logic.LogicError):
        logic.replay([1 << 24], folder)


def test_reset_leaves_no_unknown_output(folder):
    assert logic.reset_unknowns(folder / "reset") == 0


def test_reset_test_counts_an_unreset_register(folder):
    assert logic.reset_unknowns(folder / "unreset", [CASES / "rx_logic_unreset.sv"]) == 41


def test_a_missing_tool_fails(folder, monkeypatch):
    monkeypatch.setenv("PATH", str(folder))
    with pytest.raises(logic.LogicError, match="not installed"):
        logic.build()
    with pytest.raises(logic.LogicError, match="not installed"):
        logic.reset_unknowns(folder / "no_tools")


def test_a_reset_taken_on_the_clock_is_counted_while_the_clock_is_stopped(folder):
    assert logic.reset_unknowns(folder / "clocked", [CASES / "rx_logic_clocked.sv"]) == 9


def test_the_reset_test_fails_without_the_design(folder):
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(folder / "missing", [CASES / "no_such_design.sv"])
