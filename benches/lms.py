# ----------------------------------------------------------------------------
# lms.py : calibration of the logic against the bit-true copy
# ----------------------------------------------------------------------------
"""Run the logic's CAL sequence in Icarus on bitstreams of the ideal stages.

Prints a line a case, failures (checks missed) and cal_cycles (the worst
case). Exits non-zero only when the bench itself cannot run.
"""

import os
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np

from model import combiner, ideal, lms, spectrum

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "antrate_dig.sv", ROOT / "benches" / "lms_tb.sv"]

FS_VOLTS = 0.8
OFFSET_3SIGMA = 6.22e-3 / FS_VOLTS      # stage 1, input-referred
DITHER_STEP = 0.3 / FS_VOLTS
X1_IDLE = 0.2 / FS_VOLTS
MISMATCH = 0.27                         # optimum g off the start code's g
CODE_TOLERANCE = 3
FRAMES = lms.CAL_CYCLES + 8
G_START = combiner.g_of_code(lms.CODE_START)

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
    table.append(("idle_x1+", dict(x1_start=X1_IDLE)))
    table.append(("idle_x1-", dict(x1_start=-X1_IDLE)))
    return table


def best_code(stages):
    frames = SINE_FRAMES + SINE_LEAD
    n = np.arange(frames) - SINE_LEAD
    u = SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_BIN * n / SINE_FRAMES)
    v1, v2 = ideal.simulate(u, frames, **stages)
    return spectrum.best_code(v1, v2, SINE_BIN, ideal.N_RATE * SINE_LEAD)[0]


class Logic:
    def __init__(self, workdir):
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise SystemExit(f"lms: {tool} is not installed")
        self.workdir = workdir
        self.image = workdir / "lms_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(self.image), *map(str, SOURCES)],
                       check=True, capture_output=True, text=True)

    def run(self, name, v1, v2, code=0, load=False):
        folder = self.workdir / name
        folder.mkdir(exist_ok=True)
        ticks = len(v1)
        bits = [f"{int(b2 > 0)}{int(b1 > 0)}" for b1, b2 in zip(v1, v2)]
        (folder / "stream.mem").write_text("\n".join(bits) + "\n")
        run = subprocess.run(["vvp", "-n", str(self.image), f"+ticks={ticks}",
                              f"+code={code}", f"+load={int(load)}"],
                             cwd=folder, capture_output=True, text=True, timeout=600)
        if run.returncode != 0 or "lms_tb done" not in run.stdout:
            raise SystemExit(f"lms: the testbench failed on {name}\n{run.stdout}{run.stderr}")
        rows = np.loadtxt(folder / "lms.txt", dtype=int, ndmin=2)
        if rows.shape != (ticks, 4):
            raise SystemExit(f"lms: {name} logged {rows.shape}, expected ({ticks}, 4)")
        return rows


def dither_misses(rows):
    """Ticks whose DITH differs from the bit-true LFSR, up to the end of CAL.

    Cycle n is strobed between ticks 4n - 1 and 4n, and DITH may change only
    at ticks that are multiples of four.
    """
    expected = (lms.dither_bits(lms.LAST_TICK // 4 + 2) > 0).astype(int)
    ticks = np.arange(lms.LAST_TICK)
    return int(np.sum(rows[ticks, 0] != expected[ticks // 4 + 1]))


def done_tick(rows):
    """Edges from the release of RST_N to the one that raises CAL_DONE.

    A sequence that never ends counts as one edge past the record.
    """
    rising = np.flatnonzero(rows[:, 2])
    last = rising[0] if rising.size else len(rows)
    return int(last) + lms.SYNC_TICKS + 1


def check_case(logic, name, stages):
    dither = lms.dither_bits(FRAMES)
    v1, v2 = ideal.simulate(0.0, FRAMES, dither=dither, dither_step=DITHER_STEP, **stages)
    model = lms.calibrate(v1, v2)
    rows = logic.run(name, v1, v2)
    optimum = best_code({key: value for key, value in stages.items() if key != "x1_start"})

    edges = done_tick(rows)
    final = int(rows[-1, 3])
    update_ticks = lms.WAIT_TICKS + lms.DECIMATION * (lms.PRIME + 1 + np.arange(lms.UPDATES))
    trajectory = rows[update_ticks, 3]
    checks = {
        "code": final == model.code,
        "optimum": abs(final - optimum) <= CODE_TOLERANCE,
        "trajectory": np.array_equal(trajectory, model.trajectory),
        "dither": dither_misses(rows) == 0,
        "cal_ticks": edges == lms.CAL_TICKS,
        "cal_low_after": bool(rows[-1, 1] == 0),
    }
    missed = [key for key, good in checks.items() if not good]
    print(f"case {name:16s} rtl {final:3d}  model {model.code:3d}  optimum {optimum:3d}  "
          f"cal_ticks {edges}  {'pass' if not missed else 'miss: ' + ' '.join(missed)}")
    return len(missed), edges


def check_load(logic):
    """G_LOAD_EN high: the code at once, no CAL, no dither."""
    v1, v2 = ideal.simulate(0.1, 64)
    rows = logic.run("load", v1, v2, code=77, load=True)
    checks = {
        "code": bool(np.all(rows[:, 3] == 77)),
        "cal_low": bool(np.all(rows[:, 1] == 0)),
        "done_high": bool(np.all(rows[:, 2] == 1)),
        "dither_still": bool(np.all(rows[:, 0] == rows[0, 0])),
    }
    missed = [key for key, good in checks.items() if not good]
    print(f"case {'load':16s} g {int(rows[-1, 3]):3d}  "
          f"{'pass' if not missed else 'miss: ' + ' '.join(missed)}")
    return len(missed)


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if workdir:
        workdir = pathlib.Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
    else:
        workdir = pathlib.Path(tempfile.mkdtemp(prefix="lms_"))
    logic = Logic(workdir)

    failures = 0
    worst = 0
    for name, stages in cases():
        missed, edges = check_case(logic, name, stages)
        failures += missed
        worst = max(worst, edges)
    failures += check_load(logic)

    print(f"cal_ticks_model = {lms.CAL_TICKS}")
    print(f"failures = {failures}")
    print(f"cal_cycles = {-(-worst // 4)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
