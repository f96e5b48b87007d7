# ----------------------------------------------------------------------------
# test_words.py : comparison of the routed netlist's Y words
# ----------------------------------------------------------------------------
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("words", ROOT / "flow" / "words.py")
words = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(words)

EXPECTED = [(128, -128), (129, 128), (130, 810), (131, -810), (132, -128)]


def write(path, pairs):
    path.write_text("".join(f"{tick} {word}\n" for tick, word in pairs))
    return path


def compare(tmp_path, observed_lines):
    expected = write(tmp_path / "expected.words", EXPECTED)
    observed = tmp_path / "observed.y"
    observed.write_text("".join(line + "\n" for line in observed_lines))
    return words.count_mismatches(words.read_words(expected), words.read_words(observed))


def lines(pairs):
    return [f"{tick} {word}" for tick, word in pairs]


def test_equal_lists_have_no_mismatch(tmp_path):
    assert compare(tmp_path, lines(EXPECTED)) == 0


def test_a_changed_word_is_counted(tmp_path):
    observed = list(EXPECTED)
    observed[2] = (130, 808)
    assert compare(tmp_path, lines(observed)) == 1


def test_a_missing_word_is_counted(tmp_path):
    assert compare(tmp_path, lines(EXPECTED[:3] + EXPECTED[4:])) == 1


@pytest.mark.parametrize("garbled", ["130 x", "130", "130 810 7", "tick word"])
def test_a_garbled_line_fails(tmp_path, garbled):
    observed = lines(EXPECTED)
    observed[2] = garbled
    with pytest.raises(words.WordError):
        compare(tmp_path, observed)


def test_a_missing_expected_file_fails(tmp_path):
    write(tmp_path / "observed.y", EXPECTED)
    with pytest.raises(words.WordError):
        words.read_words(tmp_path / "expected.words")
