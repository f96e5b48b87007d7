# ----------------------------------------------------------------------------
# model_run.py : block benches, calibration and SNDR sweep of the model
# ----------------------------------------------------------------------------
"""Started by signoff as a command bench at one corner and sample.

The block benches run first, through the corner's header and netlist, one
ngspice process at a time, the stage-1 bench at the default tolerance alone
(the stage1_tolerances run of benches/records.toml compares it with
reltol 1e-5). The model then calibrates g with the logic's LMS from several
start frames, keeps the first frame's code and sweeps a coherent sine over
the levels of model.modulator.SWEEP_DBFS, each level as the mean noise power
of several records. The peak is taken within the input range, and the
landing of every start frame is judged by its SNDR there. Writes
model_sweep.json, model_spectrum.npz and model_calibration.json in
SIGNOFF_DIR for the datasheet's plots.
"""

import json
import os
import pathlib
import resource
import sys
import time

import numpy as np

from benches import block_figures
from model import blocks, combiner, modulator, spectrum


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set; run it through signoff")
    return value


def level_name(level):
    return (f"m{abs(level):g}" if level < 0 else f"{level:g}").replace(".", "p")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime, children.ru_utime + children.ru_stime


def main():
    header = pathlib.Path(environment("SIGNOFF_HEADER"))
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST"))
    workdir = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    sample = os.environ.get("SIGNOFF_SEED", "")

    # ---------------------------------------------------------- block benches
    wall = time.monotonic()
    try:
        params, figures, kept = block_figures.measure(header.read_text(), netlist,
                                                      workdir / "blocks", vdd=vdd, temp=temp)
    except (blocks.BenchError, OSError) as error:
        raise SystemExit(f"model: {error}")
    params.noise_seed = modulator.run_seed(corner, sample)
    _, bench_cpu = cpu_seconds()

    # ---------------------------------------------------------- calibration
    results = modulator.calibration(params)
    result = results[0]
    code = int(result.code)
    landed = [int(start.code) for start in results]

    # ---------------------------------------------------------- sweep
    sweep = modulator.sweep(params, code)
    peak = sweep.peak()
    levels = sweep.levels_dbfs
    records = sweep.words[peak] / 128.0
    ratios = [spectrum.harmonics(record, sweep.signal_bin, sweep.cycles) for record in records]
    harmonics = {order: 10 * np.log10(np.mean([10 ** (ratio[order] / 10) for ratio in ratios]))
                 for order in spectrum.HARMONICS}
    best_code, best_sndr = sweep.best_code(peak)
    worst_sndr, worst_code = min((sweep.sndr_at(peak, landing), landing)
                                 for landing in sorted(set(landed)))

    # what noise alone puts in a harmonic's main lobe, for scale
    lobe = 2 * spectrum.SIGNAL_HALF_WIDTH + 1
    band_bins = int(spectrum.BAND_HZ * sweep.cycles / modulator.FS1) + 1 - spectrum.DC_BINS
    floor = 10 * np.log10(np.mean([noise / signal for signal, noise in (
        spectrum.band_powers(record, sweep.signal_bin) for record in records)]) * lobe / band_bins)

    # ---------------------------------------------------------- figures
    print(f"sndr_peak_db = {sweep.sndr_db[peak]:.2f}")
    print(f"sndr_peak_level_dbfs = {levels[peak]:.2f}")
    print(f"input_range_fs = {modulator.INPUT_RANGE_FS:g}")
    print(f"cal_cycles = {int(result.cycles)}")
    print(f"cal_code = {code}")
    print(f"cal_g = {combiner.g_of_code(code):.5f}")
    print(f"peak_best_code = {best_code}")
    print(f"peak_best_sndr_db = {best_sndr:.2f}")
    print(f"cal_code_offset = {code - best_code}")
    # every start frame's landing against the best code at the peak level
    print(f"cal_start_frames = {len(landed)}")
    for frame, landing in enumerate(landed):
        print(f"cal_code_frame{frame} = {landing}")
    print(f"cal_code_low = {min(landed)}")
    print(f"cal_code_high = {max(landed)}")
    print(f"cal_worst_code = {worst_code}")
    print(f"cal_worst_offset = {max(abs(landing - best_code) for landing in landed)}")
    print(f"cal_loss_db = {best_sndr - worst_sndr:.3f}")
    print(f"noise_seed = {params.noise_seed}")
    print(f"sweep_records = {sweep.words.shape[1]}")
    print(f"sweep_record_cycles = {sweep.cycles}")
    print(f"tone_hz = {sweep.signal_bin * modulator.FS1 / sweep.cycles:.2f}")
    print(f"{'level_dbfs':>12s}{'mean_db':>10s}{'min_db':>10s}{'max_db':>10s}")
    for index, level in enumerate(levels):
        print(f"{level:12.2f}{sweep.sndr_db[index]:10.2f}"
              f"{sweep.sndr_min_db[index]:10.2f}{sweep.sndr_max_db[index]:10.2f}")
    for index, level in enumerate(levels):
        name = level_name(level)
        print(f"sweep_{name}_dbfs_sndr_db = {sweep.sndr_db[index]:.2f}")
        print(f"sweep_{name}_dbfs_sndr_min_db = {sweep.sndr_min_db[index]:.2f}")
        print(f"sweep_{name}_dbfs_sndr_max_db = {sweep.sndr_max_db[index]:.2f}")
    # harmonics in dBc at the peak level, main-lobe power of the mean of the records
    for order, level in harmonics.items():
        print(f"peak_hd{order}_dbc = {level:.2f}")
    print(f"peak_hd_noise_floor_dbc = {floor:.2f}")
    printed = {"noise_seed"}
    for name, value in [*blocks.noise_terms(figures, temp).items(), *params.numbers(),
                        *figures.items()]:
        if name not in printed:
            printed.add(name)
            print(f"{name} = {value:.6g}")

    # ---------------------------------------------------------- plots
    power = np.mean([spectrum.power_spectrum(record) for record in records], axis=0)
    power /= np.max(power)
    frequency = np.arange(len(power)) * spectrum.FS2 / records.shape[1]
    np.savez(workdir / "model_spectrum.npz", frequency_hz=frequency,
             power_db=10 * np.log10(np.maximum(power, 1e-30)), level_dbfs=levels[peak],
             code=code, signal_bin=sweep.signal_bin, records=records.shape[0],
             harmonics_dbc=np.array([harmonics[order] for order in spectrum.HARMONICS]))
    (workdir / "model_sweep.json").write_text(json.dumps({
        "level_dbfs": list(levels),
        "sndr_db": [round(float(value), 3) for value in sweep.sndr_db],
        "sndr_min_db": [round(float(value), 3) for value in sweep.sndr_min_db],
        "sndr_max_db": [round(float(value), 3) for value in sweep.sndr_max_db],
        "peak_level_dbfs": levels[peak], "code": code, "cycles": sweep.cycles,
        "records": int(sweep.words.shape[1]), "signal_bin": sweep.signal_bin,
        "noise_seed": params.noise_seed}, indent=1) + "\n")
    (workdir / "model_calibration.json").write_text(json.dumps({
        "code": code, "cycles": int(result.cycles), "start_frame_codes": landed,
        "trajectory": [int(value) for value in result.trajectory]}, indent=1) + "\n")

    missing = [name for name in ("model_spectrum.npz", "model_sweep.json",
                                 "model_calibration.json") if not (workdir / name).exists()]
    if missing or not np.all(np.isfinite(sweep.record_sndr_db)):
        raise SystemExit(f"model: figures or files missing: {missing}")
    model_cpu, _ = cpu_seconds()
    print(f"bench_cpu_s = {bench_cpu:.1f}")
    print(f"block_figures_kept = {int(kept)}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"model_wall_s = {time.monotonic() - wall:.1f}")


if __name__ == "__main__":
    sys.exit(main())
