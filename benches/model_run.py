# ----------------------------------------------------------------------------
# model_run.py : block benches, calibration and SNDR sweep of the model
# ----------------------------------------------------------------------------
"""Started by signoff as a command bench at one corner and sample.

The block benches run first, through the corner's header and netlist, one
ngspice process at a time. The model then calibrates g with the logic's LMS
and sweeps a coherent sine over the levels of model.modulator.SWEEP_DBFS.
Writes model_sweep.json, model_spectrum.npz and model_calibration.json in
SIGNOFF_DIR for the datasheet's plots.
"""

import json
import os
import pathlib
import resource
import sys
import time

import numpy as np

from model import blocks, combiner, modulator, spectrum


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set; run it through signoff")
    return value


def main():
    header = pathlib.Path(environment("SIGNOFF_HEADER"))
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST"))
    workdir = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)

    # ---------------------------------------------------------- block benches
    wall = time.monotonic()
    try:
        params, figures = blocks.measure(header.read_text(), netlist, workdir / "blocks",
                                         vdd=vdd, temp=temp)
    except (blocks.BenchError, OSError) as error:
        raise SystemExit(f"model: {error}")
    params.noise_seed = seed
    bench_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    # ---------------------------------------------------------- calibration
    result = modulator.calibration(params)
    code = int(result.code)

    # ---------------------------------------------------------- sweep
    sndr, words = modulator.sweep(params, code)
    peak = int(np.argmax(sndr))
    levels = modulator.SWEEP_DBFS

    # ---------------------------------------------------------- figures
    print(f"sndr_peak_db = {sndr[peak]:.2f}")
    print(f"sndr_peak_level_dbfs = {levels[peak]:.1f}")
    print(f"cal_cycles = {int(result.cycles)}")
    print(f"cal_code = {code}")
    print(f"cal_g = {combiner.g_of_code(code):.5f}")
    for level, value in zip(levels, sndr):
        name = (f"m{abs(level):g}" if level < 0 else f"{level:g}").replace(".", "p")
        print(f"sweep_{name}_dbfs_sndr_db = {value:.2f}")
    names = set()
    for name, value in params.numbers():
        names.add(name)
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        if name not in names:
            print(f"{name} = {value:.6g}")

    # ---------------------------------------------------------- plots
    record = words[peak] / 128.0
    window = np.hanning(len(record) + 1)[:len(record)]
    power = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
    power /= np.max(power)
    frequency = np.arange(len(power)) * spectrum.FS2 / len(record)
    np.savez(workdir / "model_spectrum.npz", frequency_hz=frequency,
             power_db=10 * np.log10(np.maximum(power, 1e-30)), level_dbfs=levels[peak],
             code=code, signal_bin=modulator.SIGNAL_BIN)
    (workdir / "model_sweep.json").write_text(json.dumps({
        "level_dbfs": list(levels), "sndr_db": [round(float(value), 3) for value in sndr],
        "code": code, "cycles": modulator.RECORD_CYCLES}, indent=1) + "\n")
    (workdir / "model_calibration.json").write_text(json.dumps({
        "code": code, "cycles": int(result.cycles),
        "trajectory": [int(value) for value in result.trajectory]}, indent=1) + "\n")

    missing = [name for name in ("model_spectrum.npz", "model_sweep.json",
                                 "model_calibration.json") if not (workdir / name).exists()]
    if missing or not np.all(np.isfinite(sndr)):
        raise SystemExit(f"model: figures or files missing: {missing}")
    print(f"bench_cpu_s = {bench_cpu:.1f}")
    print(f"model_wall_s = {time.monotonic() - wall:.1f}")


if __name__ == "__main__":
    sys.exit(main())
