# ----------------------------------------------------------------------------
# combiner.py : bit-true cancellation of the logic
# ----------------------------------------------------------------------------
import numpy as np

GMIN_Q7 = 218
DELAY_V1 = 6
WORD_BITS = 12


def g_of_code(code):
    return (GMIN_Q7 + code) / 128.0


def code_of_g(g):
    code = int(round(g * 128.0 - GMIN_Q7))
    if not 0 <= code <= 255:
        raise ValueError(f"g = {g:.4f} lies outside the 8-bit code range")
    return code


def combine(v1, v2, code, delay=DELAY_V1):
    """Y in units of 1/128: 128 v1(k-D) + (GMIN_Q7 + code)(v2(k) - v2(k-4)).

    Samples before the pipelines fill are taken as -1, as the reset state of
    the logic's shift registers gives.
    """
    v1 = np.asarray(v1, dtype=int)
    v2 = np.asarray(v2, dtype=int)
    v1_late = np.concatenate([-np.ones(delay, dtype=int), v1[:len(v1) - delay]])
    v2_late = np.concatenate([-np.ones(4, dtype=int), v2[:len(v2) - 4]])
    return 128 * v1_late + (GMIN_Q7 + code) * (v2 - v2_late)
