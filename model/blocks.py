# ----------------------------------------------------------------------------
# blocks.py : block benches that set the modulator's parameters
# ----------------------------------------------------------------------------
import math
import pathlib
import re
import subprocess

import numpy as np

from model import design
from model.modulator import Parameters

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches" / "blocks"

FS_VOLTS = 0.8
T1 = 1.0 / 256e3
BOLTZMANN = 1.380649e-23
OSR = 64
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# ---------------------------------------------------------------- estimates
# Summing-node parasitic over Ci: about 105 fF of extracted wiring and some
# 250 fF of weak-inversion gate on each stage-1 summing node, and the gates
# of ota2's pair on Ci2 = 100 fF.
SUM1_PARASITIC = 0.35
SUM2_PARASITIC = 0.5
# Feedback factor and load of each amplifier while it integrates, for .noise
BETA1 = 1.0 / (1.0 + 0.5 + SUM1_PARASITIC)
BETA2 = 1.0 / (1.0 + 0.45 + 0.5 + SUM2_PARASITIC)
LOAD1 = "0.85p"
LOAD2 = "80f"

# ---------------------------------------------------------------- settings
STAGE1_CYCLES = 10
STAGE1_SEED = 5
CMP_ITERATIONS = 9
CMP_TMAX = "100p"
AMP_SWEEP = (-1.0, 1.0, 0.02)
GAIN_FLOOR = 0.1            # swing ends where the gain falls to this share of mid-scale
FIT_FLOOR = 0.3             # the error polynomial is fitted where the gain stays above this
ERROR_DEGREE = 7


class BenchError(RuntimeError):
    """A block bench failed, or printed a figure that is missing or not a number."""


# ---------------------------------------------------------------- decks
def render(name, fields):
    text = (TEMPLATES / f"{name}.sp").read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        raise BenchError(f"{name}: template fields left open: {sorted(set(left))}")
    return text


def run_deck(workdir, name, text):
    """Run one deck with ngspice in workdir and return what it printed."""
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    fatal = [line for line in output.splitlines()
             if re.search(r"\berror\b", line, re.IGNORECASE) and "gmin" not in line.lower()]
    if fatal:
        raise BenchError(f"{name}: {fatal[0].strip()}")
    return result.stdout


def read_figures(text, names, bench):
    """Figures printed as 'name = number'; each must appear once and be finite."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not values:
            raise BenchError(f"{bench}: figure {name} is missing")
        if len(values) > 1:
            raise BenchError(f"{bench}: figure {name} is printed {len(values)} times")
        if not re.fullmatch(NUMBER, values[0]):
            raise BenchError(f"{bench}: figure {name} = {values[0]} is not a number")
        value = float(values[0])
        if not math.isfinite(value):
            raise BenchError(f"{bench}: figure {name} is not finite")
        found[name] = value
    return found


# ---------------------------------------------------------------- amplifiers
def amplifiers(workdir, includes):
    dc_file = workdir / "amps_dc.txt"
    if dc_file.exists():
        dc_file.unlink()
    text = render("amps", dict(includes, BETA1=f"{BETA1:.4f}", BETA2=f"{BETA2:.4f}",
                               CL1=LOAD1, CL2=LOAD2, VT_START=AMP_SWEEP[0],
                               VT_STOP=AMP_SWEEP[1], VT_STEP=AMP_SWEEP[2],
                               DC_FILE=dc_file.name))
    output = run_deck(workdir, "amps", text)
    figures = read_figures(output, ["ota1_out_noise_v", "ota1_in_noise_band_v",
                                    "ota2_out_noise_v", "ota2_in_noise_band_v"], "amps")
    points = int(round((AMP_SWEEP[1] - AMP_SWEEP[0]) / AMP_SWEEP[2])) + 1
    if not dc_file.exists():
        raise BenchError("amps: the DC sweep wrote no data")
    data = np.loadtxt(dc_file, ndmin=2)
    if data.shape != (points, 8) or not np.all(np.isfinite(data)):
        raise BenchError(f"amps: the DC sweep holds {data.shape} values, expected ({points}, 8)")
    for index, name in ((1, "ota1"), (5, "ota2")):
        figures.update(transfer(data[:, index] / FS_VOLTS, data[:, index + 2] / FS_VOLTS, name))
    return figures


def transfer(swing, error, name):
    """Offset, swing and the error polynomial from a DC transfer, all in FS."""
    order = np.argsort(swing)
    swing, error = swing[order], error[order]
    offset = float(np.interp(0.0, swing, error))
    gain = np.gradient(swing) / np.gradient(error)
    middle = int(np.argmin(np.abs(swing)))
    gain_mid = gain[middle]
    if not gain_mid > 0:
        raise BenchError(f"amps: {name} has no positive gain at mid-scale")
    low = gain < GAIN_FLOOR * gain_mid
    upper = swing[middle:][low[middle:]]
    lower = swing[:middle][low[:middle]]
    if len(upper) == 0 or len(lower) == 0:
        raise BenchError(f"amps: the sweep of {name} never reaches the end of its swing")
    limit = min(upper[0], -lower[-1])
    working = (gain >= FIT_FLOOR * gain_mid) & (np.abs(swing) <= limit)
    coefficients = np.polyfit(swing[working], error[working] - offset, ERROR_DEGREE)[::-1]
    coefficients[0] = 0.0
    figures = {
        f"{name}_offset_fs": offset,
        f"{name}_swing_fs": float(limit),
        f"{name}_gain_mid_db": 20 * math.log10(gain_mid),
    }
    for level in (0.5, 0.9):
        edge = min(np.interp(level, swing, gain), np.interp(-level, swing, gain))
        figures[f"{name}_gain_{int(level * 10)}_db"] = 20 * math.log10(max(edge, 1e-3))
    for index, value in enumerate(coefficients):
        figures[f"{name}_error_{index}"] = float(value)
    return figures


# ---------------------------------------------------------------- capacitors
def capacitors(workdir, includes, vdd):
    text = render("caps", dict(includes, VDD=vdd))
    output = run_deck(workdir, "caps", text)
    names = ["b1_a", "b1_b", "b1_diff", "cs2_ci2_a", "cs2_ci2_b", "cs2_ci2_diff",
             "cd2_ci2_a", "cd2_ci2_b"]
    return read_figures(output, names, "caps")


# ---------------------------------------------------------------- comparators
def comparators(workdir, includes):
    text = render("comparators", dict(includes, ITERATIONS=CMP_ITERATIONS, TMAX=CMP_TMAX))
    output = run_deck(workdir, "comparators", text)
    figures = read_figures(output, ["cmp_window_edges", "cmp1_offset_v", "cmp2_offset_v",
                                    "dither_step_v"], "comparators")
    if figures["cmp_window_edges"] != 0:
        raise BenchError("comparators: a threshold lies outside its search window")
    return figures


# ---------------------------------------------------------------- stage 1
def stage1_pattern(cycles=STAGE1_CYCLES, seed=STAGE1_SEED):
    """Input and decisions of each cycle: decisions of an ideal loop on a random input."""
    rng = np.random.default_rng(seed)
    u = rng.uniform(-0.8, 0.8, cycles)
    state = 0.0
    v1 = np.empty(cycles)
    for n in range(cycles):
        v1[n] = 1.0 if state >= 0 else -1.0
        state += 0.5 * (u[n] - v1[n])
    return u, v1


def _steps(levels, moment, first):
    """PWL text that holds levels[n] from moment + n T1 on, 2 ns edges."""
    points = [(0.0, first)]
    for n, level in enumerate(levels):
        time = n * T1 + moment
        if time <= points[-1][0]:
            points[-1] = (points[-1][0], level)
            continue
        points += [(time, points[-1][1]), (time + 2e-9, level)]
    return " ".join(f"{time:.7e} {value:.6f}" for time, value in points)


def stage1(workdir, includes, vdd, options="method=gear", name="stage1"):
    u, v1 = stage1_pattern()
    cycles = len(u)
    # The input moves 3/4 into the cycle before the one that samples it.
    inp = _steps(0.9 + u * FS_VOLTS / 2, -0.25 * T1, 0.9 + u[0] * FS_VOLTS / 2)
    inn = _steps(0.9 - u * FS_VOLTS / 2, -0.25 * T1, 0.9 - u[0] * FS_VOLTS / 2)
    d1 = _steps(np.where(v1 > 0, vdd, 0.0), 10e-9, 0.0)
    d1b = _steps(np.where(v1 > 0, 0.0, vdd), 10e-9, vdd)
    measures = []
    for k in range(cycles + 1):
        moment = (k + 0.5) * T1 - 20e-9
        measures += [f"meas tran held{k} find x1 at={moment:.7e}",
                     f'echo "x1_{k} = $&held{k}"']
    text = render("stage1", dict(includes, OPTIONS=options, INP=inp, INN=inn, D1=d1,
                                 D1B=d1b, TSTOP=f"{(cycles + 0.5) * T1:.7e}",
                                 MEASURES="\n".join(measures)))
    output = run_deck(workdir, name, text)
    values = read_figures(output, [f"x1_{k}" for k in range(cycles + 1)], name)
    x1 = np.array([values[f"x1_{k}"] for k in range(cycles + 1)]) / FS_VOLTS

    # x1(n+1) = a x1(n) + b u(n) - c v1(n) + k, from the second cycle on
    state, following = x1[1:cycles], x1[2:]
    matrix = np.column_stack([state, u[1:], -v1[1:], np.ones(cycles - 1)])
    (a, b, c, k), *_ = np.linalg.lstsq(matrix, following, rcond=None)
    residual = following - matrix @ np.array([a, b, c, k])
    return {"stage1_fit_a": a, "stage1_fit_b": b, "stage1_fit_c": c, "stage1_fit_k_fs": k,
            "stage1_fit_rms_fs": float(np.sqrt(np.mean(residual**2)))}


# ---------------------------------------------------------------- stage 2
def stage2(workdir, includes):
    output = run_deck(workdir, "stage2", render("stage2", includes))
    names = ["r_1", "r_2", "r_3", "r_4", "gain", "dac_gain", "settle_err_pct",
             "track_err_pct", "missed_points"]
    figures = read_figures(output, names, "stage2")
    if figures["missed_points"] != 0:
        raise BenchError("stage2: a measurement missed its point")
    return figures


# ---------------------------------------------------------------- all
def measure(header_text, netlist_path, workdir, vdd=1.8, temp=27.0):
    """Run every block bench in workdir; return (Parameters, figures)."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "model_header.spice"
    header.write_text(header_text)
    includes = {"HEADER": header.resolve(), "NETLIST": pathlib.Path(netlist_path).resolve()}

    figures = {}
    figures.update(amplifiers(workdir, includes))
    figures.update(capacitors(workdir, includes, vdd))
    figures.update(comparators(workdir, includes))
    figures.update(stage2(workdir, includes))
    figures.update(stage1(workdir, includes, vdd))
    return parameters(figures, temp), figures


def parameters(figures, temp=27.0):
    """The modulator's parameters from the block figures."""
    b1 = figures["b1_diff"]
    cd2_over_ci2 = 0.5 * (figures["cd2_ci2_a"] + figures["cd2_ci2_b"])
    cs2_over_ci2 = figures["cs2_ci2_diff"]
    ota1 = tuple(figures[f"ota1_error_{index}"] for index in range(ERROR_DEGREE + 1))
    ota2 = tuple(figures[f"ota2_error_{index}"] for index in range(ERROR_DEGREE + 1))

    # Stage 1's fitted gains hold the finite-gain loss that the model applies
    # apart, so it is taken out before the rest counts as settling.
    finite_gain = 1.0 / (1.0 + (1.0 + b1 + SUM1_PARASITIC) * ota1[1])
    settle1_input = 1.0 - figures["stage1_fit_b"] / (b1 * finite_gain)
    settle1_dac = 1.0 - figures["stage1_fit_c"] / (b1 * finite_gain)
    stage1_offset = figures["stage1_fit_k_fs"] / figures["stage1_fit_b"]

    # noise, an estimate: kT/C of both phases and sides, and each amplifier's
    # .noise as sampled at the end of its integrating phase, referred to the
    # stage input through (Cs + Cp) / Cs, with its in-band part spread white
    kt = BOLTZMANN * (temp + 273.15)
    cs1 = design.CS1.farad
    cs2 = design.CS2.farad
    refer1 = (1.0 + SUM1_PARASITIC / b1) ** 2
    amp1 = ((figures["ota1_out_noise_v"] * BETA1) ** 2
            + OSR * figures["ota1_in_noise_band_v"] ** 2) * refer1
    noise1 = math.sqrt(4 * kt / cs1 + amp1) / FS_VOLTS
    refer2 = (1.0 + 1.0 / (cs2_over_ci2 / cd2_over_ci2)) ** 2
    amp2 = (figures["ota2_out_noise_v"] * BETA2) ** 2 * refer2
    noise2 = math.sqrt(4 * kt / cs2 + amp2) / FS_VOLTS * (cs2_over_ci2 / cd2_over_ci2)

    swing1 = figures["ota1_swing_fs"]
    swing2 = figures["ota2_swing_fs"]
    return Parameters(
        b1_side_a=figures["b1_a"],
        b1_side_b=figures["b1_b"],
        b1_coupling=b1 / (0.5 * (figures["b1_a"] + figures["b1_b"])) - 1.0,
        cs2_over_cd2=cs2_over_ci2 / cd2_over_ci2,
        cd2_over_ci2=cd2_over_ci2,
        r_reads=tuple(figures[f"r_{index}"] for index in range(1, 5)),
        track_error=figures["track_err_pct"] / 100.0,
        settle1_input=settle1_input,
        settle1_dac=settle1_dac,
        settle2_read=1.0 - figures["gain"] / cs2_over_ci2,
        settle2_dac=1.0 - figures["dac_gain"] / cd2_over_ci2,
        ota1_error=ota1,
        ota2_error=ota2,
        sum1_parasitic=SUM1_PARASITIC,
        sum2_parasitic=SUM2_PARASITIC,
        swing1_fs=swing1,
        swing2_fs=swing2,
        stage1_offset_fs=stage1_offset,
        cmp1_offset_fs=figures["cmp1_offset_v"] / FS_VOLTS,
        cmp2_offset_fs=figures["cmp2_offset_v"] / FS_VOLTS,
        dither_step_fs=figures["dither_step_v"] / FS_VOLTS,
        noise1_fs=noise1,
        noise2_fs=noise2,
        x1_start_fs=swing1,
        x2_start_fs=swing2,
    )
