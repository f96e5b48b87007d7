# ----------------------------------------------------------------------------
# lms.py : bit-true copy of the logic's calibration
# ----------------------------------------------------------------------------
"""The CAL sequence of rtl/antrate_dig.sv, edge for edge.

Tick t is the t-th falling edge of CLK2 after the reset synchroniser, so the
release of RST_N precedes tick 0 by SYNC_TICKS edges. v1[t] and v2[t] are the
bits the logic samples at tick t, and tick 4n falls in the fs1 cycle whose
decision is v1(n).
"""

from dataclasses import dataclass

import numpy as np

from model.combiner import DELAY_V1, GMIN_Q7

SYNC_TICKS = 2
WAIT_CYCLES = 64
WAIT_TICKS = 4 * WAIT_CYCLES

# decimating filter
DECIMATION = 64             # ticks a decimated sample, 16 fs1 cycles
ORDER = 3                   # sinc3
PRIME = 4                   # decimated samples before the first update
Y_BITS = 31                 # 12-bit word, 18 bits of filter gain, 1 of difference
D_BITS = 21

# code accumulator and gears
CODE_START = 128
CODE_MAX = 255
FRACTION = 4
GEAR_UPDATES = 32
SHIFT_FIRST = 7             # 8 codes a step
SHIFT_LAST = 1              # 1/8 code a step
UPDATES = 240

# dither
LFSR_BITS = 15
LFSR_SEED = 0x2B6D

LAST_TICK = WAIT_TICKS + DECIMATION * (PRIME + UPDATES)
CAL_TICKS = SYNC_TICKS + 1 + LAST_TICK
CAL_CYCLES = -(-CAL_TICKS // 4)


class LmsError(ValueError):
    """The bitstreams are too short or hold values other than +-1."""


@dataclass
class Result:
    code: int
    cycles: int
    trajectory: np.ndarray


def _wrap(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def _sign(value):
    return (value > 0) - (value < 0)


def _lfsr_step(state):
    feedback = ((state >> 14) ^ (state >> 13)) & 1
    return ((state << 1) | feedback) & ((1 << LFSR_BITS) - 1)


def dither_bits(frames):
    """DITH at the strobe of each fs1 cycle, +-1, from cycle 0.

    Cycle 0 is strobed before CAL rises, while the dither cell holds both of
    cmp1's dither inputs at VCM; its entry is the seed's bit.
    """
    bits = np.empty(frames, dtype=int)
    state = LFSR_SEED
    for frame in range(frames):
        bits[frame] = 1 if state >> (LFSR_BITS - 1) else -1
        state = _lfsr_step(state)
    return bits


def _bits(stream, name):
    stream = np.asarray(stream)
    if stream.ndim != 1 or len(stream) < LAST_TICK:
        raise LmsError(f"{name} needs {LAST_TICK} ticks, has {stream.size}")
    if not np.all((stream == 1) | (stream == -1)):
        raise LmsError(f"{name} holds values other than +-1")
    return (stream > 0).astype(int)


def calibrate(v1, v2):
    """Run the CAL sequence on sampled bitstreams and return the code."""
    v1 = _bits(v1, "v1")
    v2 = _bits(v2, "v2")

    # reset state
    v1_line = 0
    v2_line = 0
    code = CODE_START
    accumulator = CODE_START << FRACTION
    y_integrators = [0] * ORDER
    d_integrators = [0] * ORDER
    y_combs = [0] * (ORDER + 1)
    d_combs = [0] * (ORDER + 1)
    windows = 0
    trajectory = []

    for tick in range(LAST_TICK + 1):
        # combiner word with the code in use, samples up to tick - 1
        v1_late = (v1_line >> DELAY_V1) & 1
        v2_now = v2_line & 1
        v2_then = (v2_line >> 4) & 1
        difference = 0 if v2_now == v2_then else (1 if v2_now else -1)
        word = (128 if v1_late else -128) + 2 * (GMIN_Q7 + code) * difference

        if tick >= WAIT_TICKS:
            # decimate, three combs, then the first difference
            if tick > WAIT_TICKS and tick % DECIMATION == 0:
                y_value = y_integrators[-1]
                d_value = d_integrators[-1]
                for stage in range(ORDER + 1):
                    y_value, y_combs[stage] = _wrap(y_value - y_combs[stage], Y_BITS), y_value
                    d_value, d_combs[stage] = _wrap(d_value - d_combs[stage], D_BITS), d_value

                # sign-sign update, gear from the update count
                if windows >= PRIME:
                    update = windows - PRIME
                    shift = SHIFT_FIRST - min(update // GEAR_UPDATES, SHIFT_FIRST - SHIFT_LAST)
                    agree = _sign(y_value) * _sign(d_value)
                    accumulator -= agree << shift
                    accumulator = min(max(accumulator, 0), CODE_MAX << FRACTION)
                    code = (accumulator + (1 << (FRACTION - 1))) >> FRACTION
                    trajectory.append(code)
                    if update == UPDATES - 1:
                        break
                windows += 1

            # integrators, each from the old value of the one before
            for stage in range(ORDER - 1, 0, -1):
                y_integrators[stage] = _wrap(y_integrators[stage] + y_integrators[stage - 1], Y_BITS)
                d_integrators[stage] = _wrap(d_integrators[stage] + d_integrators[stage - 1], D_BITS)
            y_integrators[0] = _wrap(y_integrators[0] + word, Y_BITS)
            d_integrators[0] = _wrap(d_integrators[0] + difference, D_BITS)

        v1_line = ((v1_line << 1) | int(v1[tick])) & ((1 << (DELAY_V1 + 1)) - 1)
        v2_line = ((v2_line << 1) | int(v2[tick])) & 0x1F

    if len(trajectory) != UPDATES:
        raise LmsError("the sequence ended before its last update")
    return Result(code=code, cycles=CAL_CYCLES, trajectory=np.array(trajectory))
