# ----------------------------------------------------------------------------
# lms.py : calibration of the logic against the bit-true copy
# ----------------------------------------------------------------------------
"""Run the logic's CAL sequence in Icarus on bitstreams of the ideal stages.

Every case runs from each of START_FRAMES, all runs in one Icarus process.
Prints a line a case with its best code and the code from each start frame,
a line a listed miss (a run that ends more than CODE_TOLERANCE from the
best code, which is printed and not counted in failures), a line a run that
fails another check, then failures, listed_misses and cal_cycles (the worst
run, from the release of RST_N to the rise of CAL_DONE). Exits non-zero
only when the bench itself cannot run.
"""

import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass

import numpy as np

from model import combiner, ideal, lms, spectrum

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "antrate_dig.sv", ROOT / "benches" / "lms_tb.sv"]

FS_VOLTS = 0.8
OFFSET_3SIGMA = 6.22e-3 / FS_VOLTS      # stage 1, input-referred
SPAN_OFFSETS = (0.0, 0.5, -0.5, 1.0, -1.0, 3.0, -3.0)     # in sigma
DITHER_STEP = 0.3 / FS_VOLTS
X1_IDLE = 0.2 / FS_VOLTS
MISMATCH = 0.27                         # optimum g off the start code's g
SPAN = (-0.35, -0.30, 0.30, 0.35)
CODE_TOLERANCE = 3
CYCLE_LIMIT = 4096
G_START = combiner.g_of_code(lms.CODE_START)
LOAD_CODE = 77
STREAM_WORDS = np.array(["00", "01", "10", "11"])   # v2 v1, as the testbench reads them

# The logic starts its count at a CLK1 edge, so the phase of the reset
# within an fs1 cycle changes nothing and the start frame is what moves the
# result. Each run still releases the reset at another phase, so that all
# four are seen. The run covers more than CYCLE_LIMIT cycles after the
# release, so a sequence that never ends shows.
START_FRAMES = range(2, 10)
RELEASE_FIRST = 4
LOAD_PHASES = range(4)
FRAMES = CYCLE_LIMIT + 8
TICKS = 4 * FRAMES

# best-code search: codes either side of the target's, widened while the
# best sits on an edge
SEARCH_HALF_WIDTH = 8

# sine for the in-band optimum
SINE_FRAMES = 8192
SINE_LEAD = 16
SINE_BIN = 10
SINE_AMPLITUDE = 0.5


def stage2_for(g_target):
    return ideal.nominal_g() / g_target


def cases():
    high = stage2_for(G_START * (1 + MISMATCH))
    low = stage2_for(G_START * (1 - MISMATCH))
    table = []
    for label, stage2 in (("high", high), ("low", low)):
        for tag, offset in (("0", 0.0), ("+3s", OFFSET_3SIGMA), ("-3s", -OFFSET_3SIGMA)):
            table.append((f"{label}_offset{tag}", dict(stage2=stage2, offset=offset)))
    for span in SPAN:
        for sigmas in SPAN_OFFSETS:
            tag = "0" if sigmas == 0 else f"{sigmas:+g}s"
            table.append((f"span{100 * span:+.0f}%_offset{tag}",
                          dict(stage2=stage2_for(G_START * (1 + span)),
                               offset=sigmas * OFFSET_3SIGMA / 3)))
    table.append(("idle_x1+", dict(x1_start=X1_IDLE)))
    table.append(("idle_x1-", dict(x1_start=-X1_IDLE)))
    return table


def best_code(stages):
    """The code of the best SNDR with a sine, as spectrum.best_code finds it."""
    frames = SINE_FRAMES + SINE_LEAD
    n = np.arange(frames) - SINE_LEAD
    u = SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_BIN * n / SINE_FRAMES)
    v1, v2 = ideal.simulate(u, frames, **stages)
    discard = ideal.N_RATE * SINE_LEAD
    sndr = {}

    def measure(codes):
        for code in codes:
            if code not in sndr:
                y = combiner.combine(v1, v2, code)[discard:] / 128.0
                sndr[code] = spectrum.sndr_db(y, SINE_BIN)

    g_target = ideal.nominal_g() / stages.get("stage2", 1.0)
    centre = min(max(round(128 * g_target) - combiner.GMIN_Q7, 0), 255)
    low = max(centre - SEARCH_HALF_WIDTH, 0)
    high = min(centre + SEARCH_HALF_WIDTH, 255)
    measure(range(low, high + 1))
    for _ in range(256 // SEARCH_HALF_WIDTH):
        best = max(sorted(sndr), key=lambda code: sndr[code])
        if best == low and low > 0:
            low = max(low - SEARCH_HALF_WIDTH, 0)
        elif best == high and high < 255:
            high = min(high + SEARCH_HALF_WIDTH, 255)
        else:
            return best
        measure(range(low, high + 1))
    raise SystemExit("lms: the best-code search did not settle")


def start_frame(release):
    """The fs1 cycle whose first fall is tick 0.

    The first logic edge is the third fall from the release, and the frame
    edge needs a low CLK1 sample from a logic edge before it.
    """
    return -(-(release + 3) // 4)


def release_for(frame):
    """A release ahead of the first fall of frame, at phase frame mod 4."""
    return 4 * frame - 6 + frame % 4


@dataclass
class Run:
    case: str
    frame: int
    release: int
    optimum: int
    model: lms.Result

    @property
    def name(self):
        return f"{self.case}/frame{self.frame}"


class Logic:
    def __init__(self, workdir):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise SystemExit(f"lms: {tool} is not installed")
        self.workdir = workdir
        self.image = workdir / "lms_tb.vvp"
        self.lines = []
        subprocess.run(["iverilog", "-g2012", "-o", str(self.image), *map(str, SOURCES)],
                       check=True, capture_output=True, text=True)

    def add(self, name, v1, v2, release, code=0, load=False):
        """Write one run's bitstreams and queue it."""
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        bits = STREAM_WORDS[2 * (np.asarray(v2) > 0) + (np.asarray(v1) > 0)]
        (folder / "stream.mem").write_text("\n".join(bits) + "\n")
        self.lines.append(f"{folder} {len(v1)} {code} {int(load)} {release}")

    def run(self):
        """Every queued run in one vvp process; the rows of each by name."""
        listing = self.workdir / "runs.txt"
        listing.write_text("\n".join(self.lines) + "\n")
        run = subprocess.run(["vvp", "-n", str(self.image), f"+runs={listing}"],
                             cwd=self.workdir, capture_output=True, text=True,
                             timeout=60 * len(self.lines))
        if run.returncode != 0 or "lms_tb done" not in run.stdout:
            raise SystemExit(f"lms: the testbench failed\n{run.stdout[-2000:]}{run.stderr}")
        rows = {}
        for line in self.lines:
            folder, ticks = line.split()[:2]
            name = str(pathlib.Path(folder).relative_to(self.workdir))
            rows[name] = np.loadtxt(pathlib.Path(folder) / "lms.txt", dtype=int, ndmin=2)
            if rows[name].shape != (int(ticks), 5):
                raise SystemExit(f"lms: {name} logged {rows[name].shape}, "
                                 f"expected ({ticks}, 5)")
        self.lines = []
        return rows


def first_high(column):
    high = np.flatnonzero(column)
    return int(high[0]) if high.size else None


def dither_misses(rows, origin):
    """Falls whose DITH differs from the bit-true LFSR, up to the end of CAL.

    Cycle n is strobed between ticks 4n - 1 and 4n, and DITH may change only
    at ticks that are multiples of four. It holds the seed's bit before
    tick 0.
    """
    expected = (lms.dither_bits(lms.LAST_TICK // 4 + 2) > 0).astype(int)
    ticks = np.arange(lms.LAST_TICK)
    seed_bit = lms.LFSR_SEED >> (lms.LFSR_BITS - 1)
    misses = int(np.sum(rows[origin + ticks, 0] != expected[ticks // 4 + 1]))
    return misses + int(np.sum(rows[:origin, 0] != seed_bit))


def streams(stages, origin_frame):
    """Bitstreams of the ideal stages with the dither from tick 0 on.

    The dither cell holds VCM while CAL is low, which covers the cycle that
    is strobed before tick 0.
    """
    bits = lms.dither_bits(FRAMES)
    dither = np.concatenate([np.zeros(origin_frame + 1), bits[1:FRAMES - origin_frame]])
    return ideal.simulate(0.0, FRAMES, dither=dither, dither_step=DITHER_STEP, **stages)


def check_case(rows, run):
    """Every check of one run: (code, cycles, missed check names)."""
    release = run.release
    origin = 4 * run.frame
    started = first_high(rows[:, 1])
    done = first_high(rows[:, 2])
    edges = None if done is None else done - release + 1
    cycles = (len(rows) - release) // 4 + 1 if edges is None else -(-edges // 4)
    end = origin + lms.LAST_TICK
    code = int(rows[end if done is not None else -1, 4])
    update_ticks = lms.WAIT_TICKS + lms.DECIMATION * (lms.PRIME + 1 + np.arange(lms.UPDATES))
    checks = {
        "done": done is not None,
        "start": started == origin,
        "cal_ticks": done == end,
        "cycles": cycles <= CYCLE_LIMIT,
        "code": code == run.model.code,
        "optimum": abs(code - run.optimum) <= CODE_TOLERANCE,
        "trajectory": np.array_equal(rows[origin + update_ticks, 4], run.model.trajectory),
        "held": bool(np.all(rows[end:, 4] == code)),
        "dither": dither_misses(rows, origin) == 0,
        "ready": first_high(rows[:, 3]) == done,
        "cal_low_after": bool(np.all(rows[end:, 1] == 0)),
    }
    return code, cycles, [key for key, good in checks.items() if not good]


def load_release(phase):
    return RELEASE_FIRST + phase


def check_load(rows, phase):
    """G_LOAD_EN high: the code at once, no CAL, no dither, READY 16 cycles on."""
    release = load_release(phase)
    first_edge = release + 2
    ready_row = 4 * (start_frame(release) + 15)
    checks = {
        "code": bool(np.all(rows[first_edge:, 4] == LOAD_CODE)),
        "cal_low": bool(np.all(rows[:, 1] == 0)),
        "done": first_high(rows[:, 2]) == first_edge,
        "ready": first_high(rows[:, 3]) == ready_row,
        "dither_still": bool(np.all(rows[:, 0] == rows[0, 0])),
    }
    missed = [key for key, good in checks.items() if not good]
    print(f"load phase {phase}  g {int(rows[-1, 4]):3d}  "
          f"ready after {ready_row - release + 1} falls  "
          f"{'pass' if not missed else 'miss: ' + ' '.join(missed)}")
    return len(missed)


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if workdir:
        workdir = pathlib.Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
    else:
        workdir = pathlib.Path(tempfile.mkdtemp(prefix="lms_"))
    logic = Logic(workdir)

    # streams, the bit-true copy's code and the queue
    runs = []
    for name, stages in cases():
        optimum = best_code({key: value for key, value in stages.items() if key != "x1_start"})
        for frame in START_FRAMES:
            release = release_for(frame)
            v1, v2 = streams(stages, frame)
            origin = 4 * frame
            run = Run(name, frame, release, optimum, lms.calibrate(v1[origin:], v2[origin:]))
            logic.add(run.name, v1, v2, release)
            runs.append(run)
    for phase in LOAD_PHASES:
        release = load_release(phase)
        v1, v2 = ideal.simulate(0.1, 24 + start_frame(release) + 15)
        logic.add(f"load/phase{phase}", v1, v2, release, code=LOAD_CODE, load=True)
    rows = logic.run()

    # checks
    failures = 0
    worst = 0
    codes = {}
    listed = []
    failed = []
    for run in runs:
        code, cycles, missed = check_case(rows[run.name], run)
        codes.setdefault(run.case, []).append(code)
        worst = max(worst, cycles)
        if "optimum" in missed:
            missed.remove("optimum")
            listed.append((run, code))
        if missed:
            failures += len(missed)
            failed.append((run, code, missed))

    # spread of each case over the start frames
    frames = f"{START_FRAMES[0]}..{START_FRAMES[-1]}"
    print(f"{'case':24s}{'best':>6s}{'low':>6s}{'high':>6s}{'beyond':>8s}  code from frame {frames}")
    optimum = {run.case: run.optimum for run in runs}
    for case, landed in codes.items():
        landed = np.array(landed)
        beyond = int(np.sum(np.abs(landed - optimum[case]) > CODE_TOLERANCE))
        print(f"{case:24s}{optimum[case]:6d}{landed.min():6d}{landed.max():6d}{beyond:8d}  "
              + " ".join(f"{code:3d}" for code in landed))
    for run, code in listed:
        print(f"listed miss {run.name:32s} code {code:3d}  best {run.optimum:3d}  "
              f"off {code - run.optimum:+d}")
    for run, code, missed in failed:
        print(f"miss {run.name:32s} rtl {code:3d}  model {run.model.code:3d}: {' '.join(missed)}")
    for phase in LOAD_PHASES:
        failures += check_load(rows[f"load/phase{phase}"], phase)

    offsets = [abs(code - optimum[case]) for case, landed in codes.items() for code in landed]
    print(f"cal_ticks_model = {lms.CAL_TICKS}")
    print(f"start_frames = {len(START_FRAMES)}")
    print(f"runs = {len(runs)}")
    print(f"worst_code_offset = {max(offsets)}")
    print(f"failures = {failures}")
    print(f"listed_misses = {len(listed)}")
    print(f"cal_cycles = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
