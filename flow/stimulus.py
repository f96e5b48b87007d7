# ----------------------------------------------------------------------------
# stimulus.py : bitstreams for the gate-level activity runs
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches.lms import DITHER_STEP
from model import combiner, ideal, lms

# ------------------------------------------------------------ stretches
# Counts are fs1 cycles from the first CLK1 rise of the run. RST_N rises in
# cycle 0 and the logic starts at the first fall of cycle 1, so the
# calibration's 64-cycle wait is over by cycle 66.
CONVERT_LEAD   = 32
CONVERT_CYCLES = 256
CAL_LEAD       = 72
CAL_CYCLES     = 512
CAL_ORIGIN     = 1

# The testbench reads Y before each rise of CLK2, where it holds the word
# of the inputs up to two falls before.
WORD_LAG       = 2

SINE_AMPLITUDE = 0.5        # FS
SINE_PERIOD    = 256        # fs1 cycles, 1 kHz


def write(folder, name, v1, v2, lead, load, code, codes):
    ticks = len(v1)
    window = ideal.N_RATE * lead
    lines = [f"{int(b2 > 0)}{int(b1 > 0)}" for b1, b2 in zip(v1, v2)]
    (folder / f"{name}.mem").write_text("\n".join(lines) + "\n")

    # expected Y at each check of the window, with the code in use
    words = combiner.combine(v1, v2, codes)
    lines = [f"{tick} {words[tick - WORD_LAG]}" for tick in range(window, ticks)]
    (folder / f"{name}.words").write_text("\n".join(lines) + "\n")

    arguments = [f"+stream={name}.mem", f"+vcd={name}.vcd", f"+words={name}.y",
                 f"+ticks={ticks}", f"+window={window}", f"+load={int(load)}", f"+code={code}"]
    (folder / f"{name}.args").write_text(" ".join(arguments) + "\n")
    print(f"{name}: {ticks} ticks, window from tick {window}, "
          f"load {int(load)}, code {code}, {len(lines)} words")


def cal_codes(v1, v2, ticks):
    """Code in use for each word of a calibration, from the bit-true LMS.

    Update u falls on calibration tick (7 + u) 128, and the word of the
    inputs up to that tick is the first one formed with the new code.
    """
    origin = ideal.N_RATE * CAL_ORIGIN
    trajectory = lms.calibrate(v1[origin:], v2[origin:]).trajectory
    first = lms.WAIT_TICKS + lms.DECIMATION * (1 + lms.PRIME)
    codes = np.full(ticks, lms.CODE_START)
    for update, code in enumerate(trajectory):
        tick = origin + first + lms.DECIMATION * update
        if tick >= ticks:
            break
        codes[tick:] = code
    return codes


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: stimulus.py FOLDER")
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    # conversion of a 1 kHz sine with the nominal code loaded
    frames = CONVERT_LEAD + CONVERT_CYCLES
    n = np.arange(frames) - CONVERT_LEAD
    u = SINE_AMPLITUDE * np.sin(2 * np.pi * n / SINE_PERIOD)
    v1, v2 = ideal.simulate(u, frames)
    code = combiner.code_of_g(ideal.nominal_g())
    write(folder, "convert", v1, v2, CONVERT_LEAD, True, code, code)

    # Calibration at zero input, dithered as the LMS bench does it. The
    # streams run to the end of CAL so that the LMS gives its codes, and
    # the stretch is their first part.
    frames = CAL_ORIGIN + lms.CAL_CYCLES
    v1, v2 = ideal.simulate(0.0, frames, dither=lms.dither_bits(frames),
                            dither_step=DITHER_STEP)
    ticks = ideal.N_RATE * (CAL_LEAD + CAL_CYCLES)
    codes = cal_codes(v1, v2, ticks)
    write(folder, "cal", v1[:ticks], v2[:ticks], CAL_LEAD, False, 0, codes)
    return 0


if __name__ == "__main__":
    sys.exit(main())
