# ----------------------------------------------------------------------------
# words.py : routed netlist's Y words against the combiner's
# ----------------------------------------------------------------------------
import pathlib
import sys


class WordError(ValueError):
    """A word file is missing, empty or holds a line that is not a word."""


def read_words(path):
    """Return {tick: word} from lines of two integers, the tick and Y."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WordError(f"cannot read {path}: {error}") from error
    words = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        try:
            tick, word = (int(field) for field in fields)
        except ValueError:
            raise WordError(f"{path}:{number}: not a tick and a word: {line!r}") from None
        if tick in words:
            raise WordError(f"{path}:{number}: tick {tick} given twice")
        words[tick] = word
    if not words:
        raise WordError(f"{path} holds no words")
    return words


def count_mismatches(expected, observed):
    """Words that differ, plus ticks that only one of the two lists holds."""
    differ = sum(1 for tick, word in expected.items()
                 if tick in observed and observed[tick] != word)
    return differ + len(expected.keys() ^ observed.keys())


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: words.py EXPECTED OBSERVED")
    try:
        expected = read_words(sys.argv[1])
        observed = read_words(sys.argv[2])
    except WordError as error:
        raise SystemExit(f"words: {error}")
    print(f"{count_mismatches(expected, observed)} {len(expected)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
