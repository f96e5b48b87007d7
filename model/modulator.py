# ----------------------------------------------------------------------------
# modulator.py : behavioural modulator with measured block parameters
# ----------------------------------------------------------------------------
"""The 1-1 multirate cascade at the timing of model/ideal.py, with the
effects that the block benches measure.

Stage 1 updates once a frame of four fs2 ticks. The hold is read four times
a frame, the read at tick 4n sees x1(n-1), and the logic samples both
bitstreams on the falling edge of CLK2. Every state is in units of full
scale (FS = 0.8 V differential). With Parameters() at its defaults the
update equations reduce to those of model/ideal.py, operation for
operation.
"""

import hashlib
from dataclasses import dataclass, fields

import numpy as np

N_RATE = 4
INF = float("inf")


@dataclass
class Parameters:
    # capacitor ratios, per side where the bench gives both
    b1_side_a: float = 0.5
    b1_side_b: float = 0.5
    # differential b1 over the mean of the sides, from summing-node coupling
    # to the far output
    b1_coupling: float = 0.0
    cs2_over_cd2: float = 0.9
    cd2_over_ci2: float = 0.5

    # hold: droop of each read and tracking error against x1
    r_reads: tuple = (0.9, 0.9, 0.9, 0.9)
    track_error: float = 0.0

    # weight of x1 in its own update, 1 for a lossless integrator; the leak
    # from ota1's gain comes on top, so the stage-1 bench's fitted a is this
    # pole less that leak
    stage1_pole: float = 1.0
    # what the stage-1 bench's linear fit leaves: terms in (u - v1)^2 and
    # (u - v1)^3, and a white rest, all in FS of x1 a frame
    stage1_residual_square: float = 0.0
    stage1_residual_cube: float = 0.0
    stage1_residual_fs: float = 0.0

    # gain lost by settling, stage 1 input and DAC, stage 2 read and DAC
    settle1_input: float = 0.0
    settle1_dac: float = 0.0
    settle2_read: float = 0.0
    settle2_dac: float = 0.0

    # amplifiers: input difference over output swing, both in FS, offset
    # removed; polynomial coefficients from the constant term up
    ota1_error: tuple = ()
    ota2_error: tuple = ()
    # summing-node parasitic over the integrating capacitor
    sum1_parasitic: float = 0.0
    sum2_parasitic: float = 0.0
    swing1_fs: float = INF
    swing2_fs: float = INF

    # offsets, in FS at the input of each stage or comparator
    stage1_offset_fs: float = 0.0
    cmp1_offset_fs: float = 0.0
    cmp2_offset_fs: float = 0.0
    dither_step_fs: float = 0.0

    # seeded noise, rms a sample: stage-1 input a frame, stage-2 read a tick
    noise1_fs: float = 0.0
    noise2_fs: float = 0.0
    noise_seed: int = 1

    # power-up state
    x1_start_fs: float = 0.0
    x2_start_fs: float = 0.0

    @property
    def b1(self):
        return 0.5 * (self.b1_side_a + self.b1_side_b) * (1.0 + self.b1_coupling)

    def read_gains(self):
        """Hold over x1 at each read: r1, r2 after tracking again, then r3 and r4 droop on."""
        r1, r2, r3, r4 = self.r_reads
        track = 1.0 + self.track_error
        if r1 == r2 == r3 == r4:
            # powers as model/ideal.py takes them, which can differ from products by an ulp
            return track * np.array([r1, r1, r1**2, r1**3])
        return track * np.array([r1, r2, r2 * r3, r2 * r3 * r4])

    def numbers(self):
        """Every parameter as (name, value), tuples spread over indexed names."""
        items = []
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, tuple):
                items += [(f"{item.name}_{index}", float(part)) for index, part in enumerate(value)]
            else:
                items.append((item.name, float(value)))
        return items


def _polynomial(coefficients, x):
    value = 0.0
    for coefficient in reversed(coefficients):
        value = value * x + coefficient
    return value


def _leak(x_old, x_new, coefficients, parasitic, input_ratio):
    """Finite-gain correction of one integration step.

    With the amplifier needing e(x) at its input for an output x, charge
    conservation gives x_new + e(x_new)(1 + Cin/Ci + p) = x_old + e(x_old)(1 + p)
    plus the ideal step. One substitution of the ideal x_new is enough,
    because e is about x / 4000.
    """
    return (_polynomial(coefficients, x_old) * (1.0 + parasitic)
            - _polynomial(coefficients, x_new) * (1.0 + input_ratio + parasitic))


def stage1_next(params, x1, u, decision, errors=()):
    """x1 of the next frame from this frame's x1, input and decision.

    errors are added to the step in turn, ahead of ota1's finite-gain leak.
    """
    b1 = params.b1
    x1_next = params.stage1_pole * x1 + b1 * ((1.0 - params.settle1_input)
                                              * (u + params.stage1_offset_fs)
                                              - (1.0 - params.settle1_dac) * decision)
    square, cube = params.stage1_residual_square, params.stage1_residual_cube
    if square or cube:
        step = u - decision
        x1_next = x1_next + step * step * (square + cube * step)
    for error in errors:
        x1_next = x1_next + error
    if any(params.ota1_error):
        x1_next = x1_next + _leak(x1, x1_next, params.ota1_error, params.sum1_parasitic, b1)
    clip = params.swing1_fs
    return np.clip(x1_next, -clip, clip) if clip < INF else x1_next


def stage1_states(params, u, v1, x1_start=0.0):
    """x1 of stage 1 alone, its decisions given, without noise; one value more than u."""
    x1 = np.empty(len(u) + 1)
    x1[0] = x1_start
    for n in range(len(u)):
        x1[n + 1] = stage1_next(params, x1[n], u[n], v1[n])
    return x1


def simulate(u, frames, params=None, dither=None, states=False, stage1_error=None):
    """Return (v1, v2) as +-1 arrays of 4 * frames fs2 ticks.

    u is in FS, a number, one value a frame, or one row a run of shape
    (runs, frames), which are simulated side by side. dither holds one +-1 a
    frame (None: off), and cmp1's threshold then moves by -dither_step_fs
    times the bit. With states, x1 and x2 at each tick follow as well.
    stage1_error adds one value a frame to x1's update, for replaying an
    error found in a transistor run.
    """
    params = params or Parameters()
    u = np.asarray(u, dtype=float)
    single = u.ndim < 2
    u = np.atleast_2d(np.broadcast_to(u, (frames,)) if u.ndim < 2 else u)
    runs = u.shape[0]
    if u.shape[1] != frames:
        raise ValueError(f"u holds {u.shape[1]} frames, not {frames}")
    if dither is None:
        shift = np.zeros(frames)
    else:
        shift = params.dither_step_fs * np.asarray(dither, dtype=float)[:frames]
        if len(shift) != frames:
            raise ValueError(f"dither holds {len(shift)} values for {frames} frames")

    ticks = N_RATE * frames
    v1 = np.empty((runs, ticks))
    v2 = np.empty((runs, ticks))
    x1_record = np.empty((runs, ticks)) if states else None
    x2_record = np.empty((runs, ticks)) if states else None

    cs2_over_cd2 = params.cs2_over_cd2
    cd2_over_ci2 = params.cd2_over_ci2
    read_gain = params.read_gains()
    read_gain2 = 1.0 - params.settle2_read
    dac_gain2 = 1.0 - params.settle2_dac
    threshold1 = params.cmp1_offset_fs
    threshold2 = params.cmp2_offset_fs
    leak2 = any(params.ota2_error)
    input_ratio2 = cd2_over_ci2 * (1.0 + cs2_over_cd2)
    clip2 = params.swing2_fs
    rng = np.random.default_rng(params.noise_seed)
    noise1 = np.hypot(params.b1 * params.noise1_fs, params.stage1_residual_fs)
    noise2 = params.noise2_fs

    x1 = np.full(runs, float(params.x1_start_fs))
    x2 = np.full(runs, float(params.x2_start_fs))
    previous = np.zeros(runs)

    for n in range(frames):
        decision1 = np.where(x1 - threshold1 + shift[n] >= 0, 1.0, -1.0)
        held = x1
        for j in range(N_RATE):
            k = N_RATE * n + j
            v1[:, k] = decision1
            decision2 = np.where(x2 - threshold2 >= 0, 1.0, -1.0)
            v2[:, k] = decision2
            if states:
                x1_record[:, k] = x1
                x2_record[:, k] = x2

            # The read at 4n sees x1(n-1), the other three x1(n).
            if j == 0:
                source = previous
                gain = read_gain[3]
            else:
                source = held
                gain = read_gain[j - 1]
            sample = cs2_over_cd2 * gain * source
            if noise2:
                sample = sample + noise2 * rng.standard_normal(runs)
            x2_next = x2 + cd2_over_ci2 * (read_gain2 * sample - dac_gain2 * decision2)
            if leak2:
                x2_next = x2_next + _leak(x2, x2_next, params.ota2_error,
                                          params.sum2_parasitic, input_ratio2)
            x2 = np.clip(x2_next, -clip2, clip2) if clip2 < INF else x2_next
        previous = held

        errors = []
        if stage1_error is not None:
            errors.append(stage1_error[n])
        if noise1:
            errors.append(noise1 * rng.standard_normal(runs))
        x1 = stage1_next(params, x1, u[:, n], decision1, errors)

    if single:
        v1, v2 = v1[0], v2[0]
        if states:
            x1_record, x2_record = x1_record[0], x2_record[0]
    if states:
        return v1, v2, x1_record, x2_record
    return v1, v2


# ============================================================================
# Calibration, DC decode and the sine sweep
# ============================================================================
FS1 = 256e3
RECORD_CYCLES = 8192
RECORDS = 8
# 343.75 Hz, so that HD3 and HD5 fall in the 2 kHz band
SIGNAL_BIN = 11
INPUT_RANGE_FS = 0.9
SWEEP_DBFS = (-40.0, -20.0, -10.0, -6.0, -4.0, -3.0, -2.0, -1.5, -0.92)
# The logic starts its count at a CLK1 edge, so the frame of the reset's
# release is all that moves the calibrated code.
CAL_START_FRAMES = 8


def run_seed(corner, sample):
    """Noise seed of a run, fixed by its corner's name and its mismatch sample."""
    digest = hashlib.sha256(f"{corner}/{sample}".encode()).digest()
    return int.from_bytes(digest[:4], "little")


def calibration(params, start_frames=CAL_START_FRAMES):
    """The LMS on the model's CAL run, input shorted and dither on: a result a start frame.

    Start frame f idles f fs1 cycles from power-up with the dither pair on
    VCM before tick 0, so that only the state in which the sequence starts
    moves. Frame 0 runs alone, so that its noise draw, and with it the code
    that the transistor benches load, stays that of a single run. The later
    frames run side by side, each with its own dither column.
    """
    from model import lms
    frames = -(-lms.CAL_TICKS // N_RATE)
    bits = np.asarray(lms.dither_bits(frames), dtype=float)
    # cycle 0 is strobed before CAL rises, with the dither pair on VCM
    bits[0] = 0.0
    v1, v2 = simulate(0.0, frames, params, dither=bits)
    results = [lms.calibrate(v1.astype(int), v2.astype(int))]

    later = np.arange(1, start_frames)
    if later.size:
        total = frames + later[-1]
        # simulate takes the dither a frame at a time, so a row of columns
        # gives each run its own
        dither = np.zeros((total, later.size))
        for column, start in enumerate(later):
            dither[start:start + frames, column] = bits
        v1, v2 = simulate(np.zeros((later.size, total)), total, params, dither=dither)
        for row, start in enumerate(later):
            ticks = slice(N_RATE * start, None)
            results.append(lms.calibrate(v1[row, ticks].astype(int), v2[row, ticks].astype(int)))
    return results


def calibrated_code(params):
    """The code and cycles from the first start frame, as the logic would set them."""
    result = calibration(params, start_frames=1)[0]
    return int(result.code), int(result.cycles)


def decoded_mean(params, code, u=0.3):
    """The sinc2 decode of a DC input, as top_dc runs it: 128 cycles after 16."""
    from model import combiner, decode
    frames = decode.DISCARD_CYCLES + decode.MEAN_CYCLES
    v1, v2 = simulate(u, frames, params)
    return decode.figures(combiner.combine(v1, v2, code), u)["mean"]


def tone(amplitude, cycles=RECORD_CYCLES, signal_bin=SIGNAL_BIN, discard=None):
    """A coherent sine as each fs1 cycle samples it, at the end of its P1."""
    from model import decode
    discard = decode.DISCARD_CYCLES if discard is None else discard
    frequency = signal_bin * FS1 / cycles
    frames = np.arange(discard + cycles)
    return amplitude * np.sin(2 * np.pi * frequency * (frames + 0.5) / FS1), frequency


@dataclass
class Sweep:
    """SNDR of each level from the mean noise power of its records."""
    levels_dbfs: tuple
    signal_bin: int
    cycles: int
    sndr_db: np.ndarray          # a level: from the mean signal and noise powers
    record_sndr_db: np.ndarray   # a level and record
    words: np.ndarray            # a level and record: combined word after the discard
    bits: np.ndarray             # a level and record: v1 and v2 of the whole run

    @property
    def sndr_min_db(self):
        return self.record_sndr_db.min(axis=1)

    @property
    def sndr_max_db(self):
        return self.record_sndr_db.max(axis=1)

    def peak(self, limit_fs=INPUT_RANGE_FS):
        """Index of the best mean among the levels within the input range."""
        inside = [index for index, level in enumerate(self.levels_dbfs)
                  if 10 ** (level / 20) <= limit_fs]
        if not inside:
            raise ValueError(f"no level lies within {limit_fs} FS")
        return max(inside, key=lambda index: self.sndr_db[index])

    def sndr_at(self, level, code):
        """Mean SNDR of one level's records combined with another code."""
        from model import combiner, spectrum
        discard = self.bits.shape[-1] - N_RATE * self.cycles
        powers = np.array([spectrum.band_powers(
            combiner.combine(v1, v2, code)[discard:] / 128.0, self.signal_bin)
            for v1, v2 in self.bits[level]])
        return 10 * np.log10(powers[:, 0].mean() / powers[:, 1].mean())

    def best_code(self, level):
        """The code with the best mean SNDR at one level, and that SNDR."""
        values = [self.sndr_at(level, code) for code in range(256)]
        best = int(np.argmax(values))
        return best, values[best]


def sweep(params, code, levels_dbfs=SWEEP_DBFS, cycles=RECORD_CYCLES, signal_bin=SIGNAL_BIN,
          records=RECORDS):
    """SNDR of y at fs2 for each level over records with noise of their own.

    All records of all levels run side by side in one run, so that each draws
    its own noise from params.noise_seed.
    """
    from model import combiner, decode, spectrum
    discard = decode.DISCARD_CYCLES
    inputs = np.repeat([tone(10 ** (level / 20), cycles, signal_bin)[0] for level in levels_dbfs],
                       records, axis=0)
    v1, v2 = simulate(inputs, discard + cycles, params)
    words = np.empty((len(levels_dbfs), records, N_RATE * cycles), dtype=int)
    powers = np.empty((len(levels_dbfs), records, 2))
    for row in range(len(inputs)):
        level, record = divmod(row, records)
        words[level, record] = combiner.combine(v1[row], v2[row], code)[discard * N_RATE:]
        powers[level, record] = spectrum.band_powers(words[level, record] / 128.0, signal_bin)
    mean = powers.mean(axis=1)
    return Sweep(levels_dbfs=tuple(levels_dbfs), signal_bin=signal_bin, cycles=cycles,
                 sndr_db=10 * np.log10(mean[:, 0] / mean[:, 1]),
                 record_sndr_db=10 * np.log10(powers[:, :, 0] / powers[:, :, 1]),
                 words=words,
                 bits=np.stack([v1, v2], axis=1).astype(np.int8).reshape(
                     len(levels_dbfs), records, 2, -1))
