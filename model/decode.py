# ----------------------------------------------------------------------------
# decode.py : sinc2 decoding of the combined output word
# ----------------------------------------------------------------------------
import numpy as np

from model.combiner import GMIN_Q7, WORD_BITS

N_RATE = 4
DISCARD_CYCLES = 16
MEAN_CYCLES = 128
SHORT_CYCLES = 16


class DecodeError(ValueError):
    """The word stream is missing, short or not a word stream of the logic."""


def sinc2_window(samples):
    """Triangular weights of an even length, the convolution of two boxcars."""
    if samples < 2 or samples % 2:
        raise ValueError("a sinc2 window needs an even length of 2 or more")
    half = samples // 2
    weights = np.convolve(np.ones(half), np.ones(half))
    return np.append(weights, 0.0) / half**2


def words_from_bits(bits, vdd):
    """Signed words from sampled bit voltages, most significant bit first.

    bits has one row a sample and WORD_BITS columns. A level between 20% and
    80% of the supply is no logic level, and fails.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[1] != WORD_BITS or bits.shape[0] == 0:
        raise DecodeError(f"expected samples of {WORD_BITS} bits, got {bits.shape}")
    if not np.all(np.isfinite(bits)):
        raise DecodeError("the bit samples hold NaN or infinite values")
    undecided = (bits > 0.2 * vdd) & (bits < 0.8 * vdd)
    if undecided.any():
        row = int(np.argwhere(undecided)[0][0])
        raise DecodeError(f"sample {row} has a bit between logic levels")
    ones = (bits >= 0.5 * vdd).astype(int)
    weights = 2 ** np.arange(WORD_BITS - 1, -1, -1)
    words = ones @ weights
    return np.where(words >= 2 ** (WORD_BITS - 1), words - 2**WORD_BITS, words)


def check_words(words, code):
    """Every word must be 128 v1 + (GMIN + code)(d), with v1 = +-1 and d in {-2, 0, 2}."""
    words = np.asarray(words)
    step = 2 * (GMIN_Q7 + code)
    legal = {sign * 128 + d for sign in (-1, 1) for d in (-step, 0, step)}
    bad = ~np.isin(words, list(legal))
    if bad.any():
        index = int(np.argmax(bad))
        raise DecodeError(f"word {index} = {int(words[index])} is no output of code {code}")


def _frame_window(words, start_cycle, cycles):
    first = start_cycle * N_RATE
    last = first + cycles * N_RATE
    if last > len(words):
        raise DecodeError(f"need {last} words, have {len(words)}")
    return np.asarray(words[first:last], dtype=float) / 128.0


def decoded_mean(words, discard=DISCARD_CYCLES, cycles=MEAN_CYCLES):
    """Sinc2-weighted mean of y over the cycles that follow the discarded ones."""
    y = _frame_window(words, discard, cycles)
    return float(np.dot(sinc2_window(len(y)), y))


def window_errors(words, u, discard=DISCARD_CYCLES, cycles=MEAN_CYCLES,
                  short=SHORT_CYCLES):
    """Errors of the short sinc2 decode, sliding by one fs1 cycle."""
    y = _frame_window(words, discard, cycles)
    weights = sinc2_window(short * N_RATE)
    errors = []
    for start in range(cycles - short + 1):
        piece = y[start * N_RATE:(start + short) * N_RATE]
        errors.append(np.dot(weights, piece) - u)
    return np.array(errors)


def figures(words, u):
    """err_pct and win_rms_pct in percent of full scale."""
    mean = decoded_mean(words)
    errors = window_errors(words, u)
    return {
        "mean": mean,
        "err_pct": 100.0 * abs(mean - u),
        "win_rms_pct": 100.0 * float(np.sqrt(np.mean(errors**2))),
    }
