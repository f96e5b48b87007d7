# ----------------------------------------------------------------------------
# model_vs_sine.py : the model against the recorded transistor sine run
# ----------------------------------------------------------------------------
"""Run the model on the input of the recorded sine run and compare SNDRs.

The block benches run with the recorded run's own header and netlist (tt,
ota1 and int1 extracted), in build/model_vs_sine. The model runs without
amplifier noise and kT/C, as the transient had none. A third column runs
the model with the stage-1 update that a least-squares fit finds in the
recorded x1, which tells a stage-1 effect from a stage-2 one, and a fourth
adds what that fit leaves over, cycle by cycle. The stage-1 bench runs once
more with the recorded run's integration options. One gap is taken against
the model's mean over thirteen stage-1 DAC gains within 3e-4 of the
measured one, and another against the model with the stage-1 bench's white
residual on, as the mean of several seeds. --record sets the folder of the
recorded run.
"""

import argparse
import dataclasses
import pathlib
import re
import sys

import numpy as np

from benches import sine_run
from model import blocks, combiner, decode, spectrum
from model.modulator import simulate

ROOT = pathlib.Path(__file__).resolve().parent.parent
RECORD = ROOT / "build/signoff/records.sim.sine_run/spec/sine_run/tt"
WORKDIR = ROOT / "build/model_vs_sine"
SPREAD_STEPS = np.linspace(-3e-4, 3e-4, 13)
RESIDUAL_SEEDS = tuple(range(1, 9))


def figures(v1, v2, code, discard, signal_bin, cycles):
    y = combiner.combine(v1, v2, code)[discard:] / 128.0
    best, best_value = spectrum.best_code(v1, v2, signal_bin, discard)
    return {
        "sndr_db": spectrum.sndr_db(y, signal_bin),
        "sndr_best_db": best_value,
        "best_code": best,
        "sndr_v1_db": spectrum.sndr_db(np.asarray(v1[discard:], dtype=float), signal_bin),
        "harmonics": spectrum.harmonics(y, signal_bin, cycles),
    }


def mean_figures(runs):
    """Means of seeded runs' figures, harmonics over their powers, the commonest best code."""
    orders = runs[0]["harmonics"]
    return {
        "sndr_db": float(np.mean([run["sndr_db"] for run in runs])),
        "sndr_best_db": float(np.mean([run["sndr_best_db"] for run in runs])),
        "best_code": int(np.bincount([run["best_code"] for run in runs]).argmax()),
        "sndr_v1_db": float(np.mean([run["sndr_v1_db"] for run in runs])),
        "harmonics": {order: 10 * np.log10(np.mean([10 ** (run["harmonics"][order] / 10)
                                                    for run in runs])) for order in orders},
    }


def tone_bin(frequency, cycles):
    """The record's tone in bins of its kept cycles; it must be coherent."""
    periods = frequency * cycles * sine_run.T1
    signal_bin = int(round(periods))
    if signal_bin < 1 or abs(periods - signal_bin) > 1e-6:
        raise SystemExit(f"model_vs_sine: {frequency:.4f} Hz is not coherent in {cycles} cycles")
    return signal_bin


def recorded_integration(deck):
    """The options and step limit that the recorded run's own deck integrated with."""
    if not deck.exists():
        raise SystemExit(f"model_vs_sine: {deck} is missing; run make sine-run first")
    text = deck.read_text()
    options = re.search(r"(?im)^\.options\s+(.+)$", text)
    tran = re.search(r"(?im)^\.tran\s+\S+\s+\S+\s+\S+\s+(\S+)\s*$", text)
    if not options or not tran:
        raise SystemExit(f"model_vs_sine: no .options or step limit in {deck}")
    return options.group(1).strip(), tran.group(1)


def stage1_fit(x1, v1, u, first):
    """x1(n+1) = a x1(n) + b u(n) - c v1(n) + k over the recorded cycles."""
    state, following = x1[first:-1], x1[first + 1:]
    matrix = np.column_stack([state, u[first:-1], -v1[first:-1], np.ones(len(state))])
    (a, b, c, k), *_ = np.linalg.lstsq(matrix, following, rcond=None)
    return a, b, c, k


def main(folder=RECORD, workdir=WORKDIR):
    folder = pathlib.Path(folder)
    workdir = pathlib.Path(workdir)
    record_file = folder / "sine_run.npz"
    for needed in (record_file, folder / "header.spice", folder / "cells.spice"):
        if not needed.exists():
            raise SystemExit(f"model_vs_sine: {needed} is missing; run make sine-run first")
    record = np.load(record_file)
    cycles = int(record["cycles"])
    code = int(record["code"])
    amplitude = float(record["amplitude"])
    frequency = float(record["frequency"])
    signal_bin = tone_bin(frequency, cycles)
    total = decode.DISCARD_CYCLES + cycles
    discard = decode.DISCARD_CYCLES * 4
    if len(record["v1"]) != 4 * total:
        raise SystemExit(f"model_vs_sine: {len(record['v1'])} ticks for {total} cycles")
    u = sine_run.sampled_input(amplitude, frequency, total)

    try:
        params, bench = blocks.measure((folder / "header.spice").read_text(),
                                       folder / "cells.spice", workdir)
    except blocks.BenchError as error:
        raise SystemExit(f"model_vs_sine: {error}")
    params.noise1_fs = 0.0
    params.noise2_fs = 0.0
    params.x1_start_fs = 0.0
    params.x2_start_fs = 0.0
    residual_fs = params.stage1_residual_fs
    params.stage1_residual_fs = 0.0

    # the recorded run's own stage-1 update, in place of the benches' one
    a, b, c, k = stage1_fit(record["x1"][::4], record["v1"][::4].astype(float), u,
                            decode.DISCARD_CYCLES)
    fitted = dataclasses.replace(params)
    fitted.stage1_pole = a
    fitted.ota1_error = ()
    fitted.settle1_input = 1.0 - b / fitted.b1
    fitted.settle1_dac = 1.0 - c / fitted.b1
    fitted.stage1_offset_fs = k / b

    x1 = record["x1"][::4]
    v1 = record["v1"][::4].astype(float)
    residual = np.zeros(total)
    residual[:-1] = x1[1:] - (a * x1[:-1] + b * u[:-1] - c * v1[:-1] + k)
    residual[:decode.DISCARD_CYCLES] = 0.0

    options, tmax = recorded_integration(folder / "sine_run.sp")
    includes = {"HEADER": (workdir / "model_header.spice").resolve(),
                "NETLIST": (folder / "cells.spice").resolve()}
    recorded_options = blocks.stage1(workdir, includes, 1.8, options=options,
                                     name="stage1_recorded_options", tmax=tmax)

    tone = (signal_bin, cycles)
    seeded = []
    for seed in RESIDUAL_SEEDS:
        residual_on = dataclasses.replace(params, stage1_residual_fs=residual_fs, noise_seed=seed)
        seeded.append(figures(*simulate(u, total, residual_on), code, discard, *tone))
    columns = {
        "transistors": figures(record["v1"], record["v2"], code, discard, *tone),
        "model": figures(*simulate(u, total, params), code, discard, *tone),
        "model_recorded_stage1": figures(*simulate(u, total, fitted), code, discard, *tone),
        "model_recorded_residual": figures(*simulate(u, total, fitted, stage1_error=residual),
                                           code, discard, *tone),
        "model_bench_residual": mean_figures(seeded),
    }
    print(f"code = {code}")
    print(f"cycles = {cycles}")
    print(f"signal_bin = {signal_bin}")
    print(f"tone_hz = {frequency:.2f}")
    print(f"amplitude_fs = {amplitude:.4f}")
    print(f"recorded_stage1_a = {a:.5f}")
    print(f"recorded_stage1_b = {b:.5f}")
    print(f"recorded_stage1_c = {c:.5f}")
    print(f"recorded_stage1_k_fs = {k:.3e}")
    print(f"bench_stage1_a = {bench['stage1_fit_a']:.5f}")
    print(f"bench_stage1_b = {bench['stage1_fit_b']:.5f}")
    print(f"bench_stage1_c = {bench['stage1_fit_c']:.5f}")
    print(f"bench_stage1_k_fs = {bench['stage1_fit_k_fs']:.3e}")
    print(f"bench_stage1_white_fs = {residual_fs:.3e}")
    print(f"model_stage1_pole = {params.stage1_pole:.5f}")
    print(f"recorded_options = {options}")
    for key in ("a", "b", "c", "k_fs", "rms_fs"):
        print(f"bench_stage1_{key}_recorded_options = {recorded_options['stage1_fit_' + key]:.5g}")
    print(f"bench_stage1_rms_fs = {bench['stage1_fit_rms_fs']:.3e}")
    print(f"recorded_stage1_rms_fs = {np.sqrt(np.mean(residual[decode.DISCARD_CYCLES:-1] ** 2)):.3e}")
    # harmonics in dBc at the run's code
    orders = spectrum.HARMONICS
    print(f"{'':24s}{'sndr_db':>10s}{'best_db':>10s}{'best':>6s}{'v1_db':>10s}"
          + "".join(f"{f'hd{order}_dbc':>10s}" for order in orders))
    for name, values in columns.items():
        print(f"{name:24s}{values['sndr_db']:10.2f}{values['sndr_best_db']:10.2f}"
              f"{values['best_code']:6d}{values['sndr_v1_db']:10.2f}"
              + "".join(f"{values['harmonics'][order]:10.2f}" for order in orders))
    for name in ("transistors", "model"):
        print(f"{name}_sndr_db = {columns[name]['sndr_db']:.2f}")
        print(f"{name}_sndr_best_db = {columns[name]['sndr_best_db']:.2f}")
        print(f"{name}_best_code = {columns[name]['best_code']}")
        for order in orders:
            print(f"{name}_hd{order}_dbc = {columns[name]['harmonics'][order]:.2f}")
    # A noise-free 1-bit cascade is tonal, so one record's SNDR moves by
    # several dB for a gain change of 1e-4, far below what a bench resolves.
    # The model is therefore compared as the mean over small DAC-gain steps.
    spread = []
    for step in SPREAD_STEPS:
        nudged = dataclasses.replace(params, settle1_dac=params.settle1_dac + step)
        v1, v2 = simulate(u, total, nudged)
        spread.append(spectrum.sndr_db(combiner.combine(v1, v2, code)[discard:] / 128.0,
                                       signal_bin))
    print(f"model_spread_min_db = {min(spread):.2f}")
    print(f"model_spread_max_db = {max(spread):.2f}")
    print(f"model_spread_mean_db = {np.mean(spread):.2f}")
    gap = float(np.mean(spread)) - columns["transistors"]["sndr_db"]
    print(f"gap_db = {gap:.2f}")

    # the bench's white residual on, noise off, one record a seed
    values = [run["sndr_db"] for run in seeded]
    print(f"model_residual_seeds = {len(values)}")
    print(f"model_residual_mean_db = {np.mean(values):.2f}")
    print(f"model_residual_std_db = {np.std(values, ddof=1):.2f}")
    print(f"model_residual_min_db = {min(values):.2f}")
    print(f"model_residual_max_db = {max(values):.2f}")
    gap = float(np.mean(values)) - columns["transistors"]["sndr_db"]
    print(f"gap_residual_db = {gap:.2f}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="The model against the recorded sine run.")
    parser.add_argument("--record", default=RECORD, help="folder of the recorded sine run")
    parser.add_argument("--workdir", default=WORKDIR, help="folder of the block benches")
    arguments = parser.parse_args()
    sys.exit(main(arguments.record, arguments.workdir))
