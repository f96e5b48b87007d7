# ----------------------------------------------------------------------------
# ideal.py : behavioural 1-1 multirate cascade with ideal stages
# ----------------------------------------------------------------------------
"""Ideal-stage behaviour of the modulator at the timing of the circuit.

Stage 1 updates once a frame of four fs2 ticks, the hold is read four times
with the droop ratios r, r, r^2 and r^3, and stage 2 updates once a tick.
The logic samples both bitstreams on the falling edge of CLK2, so tick k
yields v1 of the frame that holds k and the stage-2 decision strobed at k.
"""

import numpy as np

from model import combiner

N_RATE = 4


def simulate(u, frames, b1=0.5, cs2_over_cd2=0.9, r=0.9, cd2_over_ci2=0.5,
             x1_start=0.0, x2_start=0.0, stage2=1.0, offset=0.0, dither=None,
             dither_step=0.0):
    """Return (v1, v2) as +-1 arrays of 4 * frames fs2 ticks.

    u is in units of full scale, a number or one value a frame. stage2 scales
    what stage 2 reads, so 0 gives a dead stage and -1 an inverted one.
    offset is stage 1's input-referred offset in FS. dither holds one +-1 a
    frame, and cmp1 then decides on x1 + dither_step * dither(n), which puts
    its threshold at -+dither_step.
    """
    u = np.broadcast_to(np.asarray(u, dtype=float), (frames,))
    if dither is None:
        shift = np.zeros(frames)
    else:
        shift = dither_step * np.asarray(dither, dtype=float)[:frames]
        if len(shift) != frames:
            raise ValueError(f"dither holds {len(shift)} values for {frames} frames")
    ticks = N_RATE * frames
    v1 = np.empty(ticks)
    v2 = np.empty(ticks)
    read_gain = np.array([r, r, r**2, r**3])

    # integrator states in units of full scale
    x1 = x1_start
    x2 = x2_start
    held = 0.0
    read_pending = []

    for n in range(frames):
        decision1 = 1.0 if x1 + shift[n] >= 0 else -1.0
        held = x1
        for j in range(N_RATE):
            k = N_RATE * n + j
            v1[k] = decision1
            decision2 = 1.0 if x2 >= 0 else -1.0
            v2[k] = decision2

            # Reads at ticks 4n+1 .. 4n+4 see x1(n); the read at 4n sees x1(n-1).
            if j == 0:
                source = read_pending.pop() if read_pending else 0.0
                gain = read_gain[3]
            else:
                source = held
                gain = read_gain[j - 1]
            sample = stage2 * cs2_over_cd2 * gain * source
            x2 = x2 + cd2_over_ci2 * (sample - decision2)
        read_pending.append(held)
        x1 = x1 + b1 * (u[n] + offset - decision1)
    return v1, v2


def nominal_g(b1=0.5, cs2_over_cd2=0.9, r=0.9):
    """Inverse interstage gain: 1 / (b1 Cs2/Cd2 mean droop)."""
    droop = (2 * r + r**2 + r**3) / 4
    return 1.0 / (b1 * cs2_over_cd2 * droop)
