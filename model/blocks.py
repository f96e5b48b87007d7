# ----------------------------------------------------------------------------
# blocks.py : block benches that set the modulator's parameters
# ----------------------------------------------------------------------------
import dataclasses
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

from model import design, modulator, spectrum
from model.modulator import Parameters

ROOT = pathlib.Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "benches" / "blocks"

FS_VOLTS = 0.8
FS1 = 256e3
T1 = 1.0 / FS1
BOLTZMANN = 1.380649e-23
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
STAGE1_CYCLES = 40
STAGE1_SEED = 5
STAGE1_FIRST = 1            # the fit starts at the second cycle
STAGE1_OPTIONS = "method=gear"
STAGE1_TIGHT_OPTIONS = "method=gear reltol=1e-5 klu"
STAGE1_TMAX = "100n"
RESIDUAL_T_MIN = 3.0        # a residual term is kept where its t statistic reaches this
POLE_ITERATIONS = 2
MIM_SMALL_UM = 4.6          # lone MIM units of the caps bench, square
MIM_LARGE_UM = 20.0
CMP_ITERATIONS = 9
CMP_TMAX = "100p"
AMP_SWEEP = (-1.0, 1.0, 0.02)
GAIN_FLOOR = 0.1            # swing ends where the gain falls to this share of mid-scale
FIT_FLOOR = 0.3             # the error polynomial is fitted where the gain stays above this
ERROR_DEGREE = 7

# noise band: from the lowest bin that the SNDR keeps to the band edge
NOISE_LOW_HZ = spectrum.lowest_kept_hz(modulator.RECORD_CYCLES)
NOISE_HIGH_HZ = spectrum.BAND_HZ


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
                               DC_FILE=dc_file.name, BAND_LOW=f"{NOISE_LOW_HZ:g}",
                               BAND_HIGH=f"{NOISE_HIGH_HZ:g}"))
    output = run_deck(workdir, "amps", text)
    figures = read_figures(output, ["ota1_out_noise_v", "ota1_in_noise_band_v",
                                    "ota2_out_noise_v", "ota2_in_noise_band_v",
                                    "noise_band_low_hz", "noise_band_high_hz"], "amps")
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
    text = render("caps", dict(includes, VDD=vdd, MIM_SMALL=MIM_SMALL_UM, MIM_LARGE=MIM_LARGE_UM))
    output = run_deck(workdir, "caps", text)
    names = ["b1_a", "b1_b", "b1_diff", "cs2_ci2_a", "cs2_ci2_b", "cs2_ci2_diff",
             "cd2_ci2_a", "cd2_ci2_b", "mim_small_f", "mim_large_f"]
    figures = read_figures(output, names, "caps")
    density, edge = design.mim_density(MIM_SMALL_UM, figures["mim_small_f"],
                                       MIM_LARGE_UM, figures["mim_large_f"])
    if not (1e-15 < density < 3e-15 and -1.0 < edge < 1.0):
        raise BenchError(f"caps: MIM density {density:.4g} F/um2 and edge {edge:.4g} um "
                         "are not the kit's")
    figures.update(mim_farad_per_um2=density, mim_dw_um=edge)
    return figures


# ---------------------------------------------------------------- top plates
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MIM = "sky130_fd_pr__cap_mim_m3_1"
SUMMING = ("sump", "sumn")


def _value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)\w*", text.lower())
    if not match:
        raise BenchError(f"capacitance {text} is not a number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def _cell_lines(netlist_text, cell):
    """Lines of one subcircuit, continuations joined, in lower case."""
    lines, inside = [], False
    for raw in netlist_text.lower().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
            continue
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0] == ".subckt":
            inside = tokens[1] == cell
            continue
        if tokens[0] == ".ends":
            inside = False
            continue
        if inside and not tokens[0].startswith("*"):
            lines.append(line)
    if not lines:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    return lines


def top_plates(netlist_text, cell, farad_per_um2, dw_um):
    """Sampling capacitance and top-plate parasitic of each side of a cell, in farad.

    A top plate is a MIM plate that a switch ties to VCMI. Its own bottom
    plates and the summing node that its other switch joins it to carry no
    parasitic: the first is the capacitor itself, and the charge on the
    second returns the next phase. A coupling to the far summing node counts
    twice, because that node moves against this one by the same noise.
    MIM capacitance is taken at the density and edge growth of the corner.
    """
    lines = _cell_lines(netlist_text, cell)
    plates, switches, wires = {}, {}, []
    for line in lines:
        tokens = line.split()
        if MIM in tokens:
            width = re.search(r"\bw=(\S+)", line)
            length = re.search(r"\bl=(\S+)", line)
            if not width or not length:
                raise BenchError(f"{cell}: a MIM capacitor without w or l: {line}")
            value = design.mim_farad(float(width.group(1)), float(length.group(1)),
                                     farad_per_um2, dw_um)
            for one, other in ((tokens[1], tokens[2]), (tokens[2], tokens[1])):
                plates.setdefault(one, []).append((other, value))
        elif tokens[0].startswith("x") and "fet" in line and len(tokens) > 5:
            for one, other in ((tokens[1], tokens[3]), (tokens[3], tokens[1])):
                switches.setdefault(one, set()).add(other)
        elif tokens[0].startswith("c") and len(tokens) >= 4:
            wires.append((tokens[1], tokens[2], _value(tokens[3])))

    sides = []
    for node in sorted(plates):
        joined = switches.get(node, set())
        if "vcmi" not in joined:
            continue
        own = [net for net in SUMMING if net in joined]
        if len(own) != 1:
            raise BenchError(f"{cell}: top plate {node} joins no single summing node")
        far = [net for net in SUMMING if net != own[0]][0]
        bottoms = {other for other, _ in plates[node]}
        sampling = sum(value for _, value in plates[node])
        parasitic = 0.0
        for first, second, value in wires:
            if node not in (first, second):
                continue
            other = second if first == node else first
            if other in bottoms or other == own[0]:
                continue
            parasitic += 2 * value if other == far else value
        sides.append({"node": node, "sampling_f": sampling, "parasitic_f": parasitic})
    if len(sides) != 2:
        raise BenchError(f"{cell}: found {len(sides)} top plates tied to VCMI, expected 2")
    return sides


def parasitics(netlist_path, caps):
    """Top-plate figures of both stages, the mean of the two sides.

    caps holds the MIM density and edge growth that the caps bench measured
    at the run's corner.
    """
    if "mim_farad_per_um2" not in caps or "mim_dw_um" not in caps:
        raise BenchError("caps: no MIM density at the corner, so no top-plate figures")
    text = pathlib.Path(netlist_path).read_text()
    figures = {}
    for name, cell in (("cs1", "antrate_int1"), ("cs2", "antrate_int2")):
        sides = top_plates(text, cell, caps["mim_farad_per_um2"], caps["mim_dw_um"])
        figures[f"{name}_top_sampling_f"] = float(np.mean([side["sampling_f"] for side in sides]))
        figures[f"{name}_top_parasitic_f"] = float(np.mean([side["parasitic_f"] for side in sides]))
    return figures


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


def stage1(workdir, includes, vdd, options=STAGE1_OPTIONS, name="stage1",
           cycles=STAGE1_CYCLES, tmax=STAGE1_TMAX, prefix="stage1_fit"):
    u, v1 = stage1_pattern(cycles)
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
                                 D1B=d1b, TSTOP=f"{(cycles + 0.5) * T1:.7e}", TMAX=tmax,
                                 MEASURES="\n".join(measures)))
    output = run_deck(workdir, name, text)
    values = read_figures(output, [f"x1_{k}" for k in range(cycles + 1)], name)
    x1 = np.array([values[f"x1_{k}"] for k in range(cycles + 1)]) / FS_VOLTS
    return {f"{prefix}_{key}": value for key, value in stage1_fit(x1, u, v1).items()}


def stage1_fit(x1, u, v1, first=STAGE1_FIRST, t_min=RESIDUAL_T_MIN, terms=None):
    """x1(n+1) = a x1(n) + b u(n) - c v1(n) + k, and what it leaves.

    x1 holds one more value than u and v1. Terms in (u - v1)^2 and (u - v1)^3
    join the fit where their t statistic reaches t_min, or exactly those
    named in terms; the rest is white, its rms taken over the degrees of
    freedom left.
    """
    x1 = np.asarray(x1, dtype=float)
    u = np.asarray(u, dtype=float)
    v1 = np.asarray(v1, dtype=float)
    cycles = len(u)
    state, following = x1[first:cycles], x1[first + 1:cycles + 1]
    linear = np.column_stack([state, u[first:], -v1[first:], np.ones(cycles - first)])
    coefficients, *_ = np.linalg.lstsq(linear, following, rcond=None)
    rms = float(np.sqrt(np.mean((following - linear @ coefficients) ** 2)))

    step = u[first:] - v1[first:]
    extra = {"square": step**2, "cube": step**3}
    kept = list(extra) if terms is None else list(terms)
    while True:
        matrix = np.column_stack([linear] + [extra[name] for name in kept])
        solution, *_ = np.linalg.lstsq(matrix, following, rcond=None)
        rest = following - matrix @ solution
        freedom = len(following) - matrix.shape[1]
        if freedom <= 0:
            raise BenchError(f"stage1: {len(following)} steps leave no freedom for the fit")
        sigma = float(np.sqrt(rest @ rest / freedom))
        if not kept or terms is not None:
            break
        errors = sigma * np.sqrt(np.diag(np.linalg.pinv(matrix.T @ matrix)))
        t_values = np.abs(solution[4:]) / np.maximum(errors[4:], 1e-300)
        weakest = int(np.argmin(t_values))
        if t_values[weakest] >= t_min:
            break
        kept.pop(weakest)
    terms = dict(zip(kept, solution[4:]))
    figures = {"a": float(solution[0]), "b": float(solution[1]), "c": float(solution[2]),
               "k_fs": float(solution[3]), "rms_fs": rms,
               "square": float(terms.get("square", 0.0)), "cube": float(terms.get("cube", 0.0)),
               "white_fs": sigma}
    return figures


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

    caps = capacitors(workdir, includes, vdd)
    figures = parasitics(netlist_path, caps)
    figures.update(amplifiers(workdir, includes))
    figures.update(caps)
    figures.update(comparators(workdir, includes))
    figures.update(stage2(workdir, includes))
    figures.update(stage1(workdir, includes, vdd))
    return parameters(figures, temp), figures


def noise_terms(figures, temp=27.0):
    """Sampled noise of each stage, rms in FS at its input, with its parts.

    kT/C counts both phases and sides: the whole top-plate node samples
    kT (Cs + Ctop) and Cs alone refers it to the stage input, with Cs at the
    corner's MIM density. Each amplifier's .noise is taken as sampled at the
    end of its integrating phase and referred to the stage input through the
    same top plate, with its part in the SNDR's band spread white over
    fs1 / 2.
    """
    kt = BOLTZMANN * (temp + 273.15)
    spread = (FS1 / 2) / (figures["noise_band_high_hz"] - figures["noise_band_low_hz"])

    cs1 = figures["cs1_top_sampling_f"]
    top1 = cs1 + figures["cs1_top_parasitic_f"]
    refer1 = (top1 / cs1) ** 2
    ktc1 = 4 * kt * top1 / cs1**2
    sampled1 = (figures["ota1_out_noise_v"] * BETA1) ** 2 * refer1
    band1 = spread * figures["ota1_in_noise_band_v"] ** 2 * refer1

    # stage 2 holds Cs2 and Cd2 on one top plate and is read at Cs2 / Cd2
    cs2_over_cd2 = figures["cs2_ci2_diff"] / (0.5 * (figures["cd2_ci2_a"] + figures["cd2_ci2_b"]))
    cs2 = figures["cs2_top_sampling_f"] * cs2_over_cd2 / (1.0 + cs2_over_cd2)
    top2 = figures["cs2_top_sampling_f"] + figures["cs2_top_parasitic_f"]
    refer2 = (top2 / cs2) ** 2
    ktc2 = 4 * kt * top2 / cs2**2
    sampled2 = (figures["ota2_out_noise_v"] * BETA2) ** 2 * refer2

    return {
        "noise1_refer": refer1,
        "noise1_ktc_fs": math.sqrt(ktc1) / FS_VOLTS,
        "noise1_amp_sampled_fs": math.sqrt(sampled1) / FS_VOLTS,
        "noise1_amp_band_fs": math.sqrt(band1) / FS_VOLTS,
        "noise1_fs": math.sqrt(ktc1 + sampled1 + band1) / FS_VOLTS,
        "noise2_refer": refer2,
        "noise2_ktc_fs": math.sqrt(ktc2) / FS_VOLTS * cs2_over_cd2,
        "noise2_amp_sampled_fs": math.sqrt(sampled2) / FS_VOLTS * cs2_over_cd2,
        "noise2_fs": math.sqrt(ktc2 + sampled2) / FS_VOLTS * cs2_over_cd2,
    }


def parameters(figures, temp=27.0):
    """The modulator's parameters from the block figures."""
    b1 = figures["b1_diff"]
    cd2_over_ci2 = 0.5 * (figures["cd2_ci2_a"] + figures["cd2_ci2_b"])
    cs2_over_ci2 = figures["cs2_ci2_diff"]
    ota1 = tuple(figures[f"ota1_error_{index}"] for index in range(ERROR_DEGREE + 1))
    ota2 = tuple(figures[f"ota2_error_{index}"] for index in range(ERROR_DEGREE + 1))
    fit = "stage1_fit"

    # Stage 1's fitted gains hold the finite-gain loss that the model applies
    # apart, so it is taken out before the rest counts as settling.
    finite_gain = 1.0 / (1.0 + (1.0 + b1 + SUM1_PARASITIC) * ota1[1])
    settle1_input = 1.0 - figures[f"{fit}_b"] / (b1 * finite_gain)
    settle1_dac = 1.0 - figures[f"{fit}_c"] / (b1 * finite_gain)
    stage1_offset = figures[f"{fit}_k_fs"] / figures[f"{fit}_b"]
    noise = noise_terms(figures, temp)

    swing1 = figures["ota1_swing_fs"]
    swing2 = figures["ota2_swing_fs"]
    params = Parameters(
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
        stage1_residual_square=figures[f"{fit}_square"],
        stage1_residual_cube=figures[f"{fit}_cube"],
        stage1_residual_fs=figures[f"{fit}_white_fs"],
        cmp1_offset_fs=figures["cmp1_offset_v"] / FS_VOLTS,
        cmp2_offset_fs=figures["cmp2_offset_v"] / FS_VOLTS,
        dither_step_fs=figures["dither_step_v"] / FS_VOLTS,
        noise1_fs=noise["noise1_fs"],
        noise2_fs=noise["noise2_fs"],
        x1_start_fs=swing1,
        x2_start_fs=swing2,
    )
    params.stage1_pole = carried_pole(params, figures[f"{fit}_a"])
    return params


def carried_pole(params, fitted_a, cycles=STAGE1_CYCLES):
    """The stage-1 pole that gives the model's own update the bench's fitted a.

    The model's stage 1 is stepped on the bench's input and decisions and
    fitted as the bench is, so that the leak which ota1's error polynomial
    adds over that swing stays out of the pole.
    """
    u, v1 = stage1_pattern(cycles)
    trial = dataclasses.replace(params, stage1_pole=fitted_a)
    terms = [name for name in ("square", "cube") if getattr(params, f"stage1_residual_{name}")]
    for _ in range(POLE_ITERATIONS):
        x1 = modulator.stage1_states(trial, u, v1)
        trial.stage1_pole += fitted_a - stage1_fit(x1, u, v1, terms=terms)["a"]
    return trial.stage1_pole


# ---------------------------------------------------------------- tolerance record
def tolerance_record():
    """The stage-1 bench at the default tolerance and at reltol 1e-5, side by side.

    Started by signoff as a command bench of benches/records.toml. The model
    takes the fit at the default tolerance alone.
    """
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"blocks: {', '.join(missing)} not set; run it through signoff")
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "blocks"
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "model_header.spice"
    header.write_text(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text())
    includes = {"HEADER": header.resolve(),
                "NETLIST": pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()}
    vdd = float(os.environ["SIGNOFF_VDD"])

    fits, seconds = {}, {}
    for prefix, options in (("stage1_fit", STAGE1_OPTIONS),
                            ("stage1_tight_fit", STAGE1_TIGHT_OPTIONS)):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            fits.update(stage1(workdir, includes, vdd, options=options,
                               name=prefix.replace("_fit", ""), prefix=prefix))
        except BenchError as error:
            raise SystemExit(f"blocks: {error}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds[prefix] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    for name, value in fits.items():
        print(f"{name} = {value:.7g}")
    for key in ("a", "b", "c", "k_fs"):
        difference = fits[f"stage1_tight_fit_{key}"] - fits[f"stage1_fit_{key}"]
        print(f"stage1_tolerance_{key}_diff = {difference:.3e}")
    print(f"stage1_tolerance_white_ratio = "
          f"{fits['stage1_tight_fit_white_fs'] / fits['stage1_fit_white_fs']:.4f}")
    for prefix, value in seconds.items():
        print(f"{prefix}_cpu_s = {value:.1f}")


if __name__ == "__main__":
    sys.exit(tolerance_record())
