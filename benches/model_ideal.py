# ----------------------------------------------------------------------------
# model_ideal.py : stage-2 noise drop of the multirate cascade, ideal stages
# ----------------------------------------------------------------------------
"""Compare the in-band stage-2 quantization noise of this multirate cascade
with that of a single-rate 1-1 cascade built from the same ideal stages.

The technique ("Multirate Sigma-Delta Modulators", section III) places it
N^3 lower, 18 dB for N = 4. Both cascades cancel E1 with the exact g, so
what is left in the band is the shaped stage-2 quantization noise. Started
by signoff as a command bench; no device parameter enters, and the
capacitor ratios are read from the drawn sizes in SIGNOFF_NETLIST.
"""

import json
import math
import os
import pathlib

import re

import numpy as np

from model import combiner, decode, design, ideal, modulator, spectrum

LEVEL_DBFS = -6.0
CYCLES = modulator.RECORD_CYCLES
SIGNAL_BIN = modulator.SIGNAL_BIN
SINGLE_DELAYS = range(0, 4)

# (cell, plate, plate) of one side of each capacitor, as the netlist names them
CAPACITORS = {
    "cs1": ("antrate_int1", "ta", "ba"),
    "ci1": ("antrate_int1", "sumn", "outp"),
    "ch": ("antrate_hold", "hp", "vssa"),
    "cs2": ("antrate_int2", "topp", "bsp"),
    "cd2": ("antrate_int2", "topp", "bdp"),
    "ci2": ("antrate_int2", "sumn", "outp"),
}


def drawn_ratios(netlist_text):
    """Capacitor ratios from the MIM units of the netlist, at their drawn sizes."""
    area = dict.fromkeys(CAPACITORS, 0.0)
    cell = None
    for line in netlist_text.splitlines():
        opening = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if opening:
            cell = opening.group(1).lower()
            continue
        if "cap_mim_m3_1" not in line.lower():
            continue
        tokens = line.lower().split()
        width = re.search(r"\bw=([0-9.e+-]+)", line.lower())
        length = re.search(r"\bl=([0-9.e+-]+)", line.lower())
        if not width or not length:
            raise SystemExit(f"model_ideal: no w or l in {line.strip()}")
        for name, (owner, top, bottom) in CAPACITORS.items():
            if cell == owner and {tokens[1], tokens[2]} == {top, bottom}:
                area[name] += ((float(width.group(1)) + design.MIM_DW_UM)
                               * (float(length.group(1)) + design.MIM_DW_UM))
    missing = [name for name, value in area.items() if value == 0.0]
    if missing:
        raise SystemExit(f"model_ideal: no capacitor found for {missing}")
    return {
        "b1": area["cs1"] / area["ci1"],
        "cs2_over_cd2": area["cs2"] / area["cd2"],
        "r": area["ch"] / (area["ch"] + area["cs2"]),
        "cd2_over_ci2": area["cd2"] / area["ci2"],
    }


def band_noise(y, rate):
    """Noise power in the band, FS^2, Hann window, tone and DC bins left out."""
    y = np.asarray(y, dtype=float)
    length = len(y)
    window = np.hanning(length + 1)[:length]
    power = np.abs(np.fft.rfft((y - y.mean()) * window)) ** 2
    band_bins = int(np.floor(spectrum.BAND_HZ * length / rate))
    in_band = np.arange(spectrum.DC_BINS, band_bins + 1)
    signal = np.arange(SIGNAL_BIN - spectrum.SIGNAL_HALF_WIDTH,
                       SIGNAL_BIN + spectrum.SIGNAL_HALF_WIDTH + 1)
    noise_bins = np.setdiff1d(in_band, signal)
    total = power[noise_bins].sum() * len(in_band) / len(noise_bins)
    return 2.0 * total / (length * np.sum(window**2))


def single_rate(u, ratios):
    """A 1-1 cascade with both stages at fs1; stage 2 reads x1 once a cycle."""
    frames = len(u)
    read = ratios["cs2_over_cd2"] * (2 * ratios["r"] + ratios["r"] ** 2 + ratios["r"] ** 3) / 4
    v1 = np.empty(frames)
    v2 = np.empty(frames)
    x1 = 0.0
    x2 = 0.0
    for n in range(frames):
        v1[n] = 1.0 if x1 >= 0 else -1.0
        v2[n] = 1.0 if x2 >= 0 else -1.0
        x2 = x2 + ratios["cd2_over_ci2"] * (read * x1 - v2[n])
        x1 = x1 + ratios["b1"] * (u[n] - v1[n])
    return v1, v2


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not netlist or not workdir:
        raise SystemExit("model_ideal: SIGNOFF_NETLIST and SIGNOFF_DIR must be set; run it through signoff")
    workdir = pathlib.Path(workdir)
    ratios = drawn_ratios(pathlib.Path(netlist).read_text())
    g = ideal.nominal_g(ratios["b1"], ratios["cs2_over_cd2"], ratios["r"])
    u, frequency = modulator.tone(10 ** (LEVEL_DBFS / 20), CYCLES, SIGNAL_BIN)
    discard = decode.DISCARD_CYCLES

    # multirate, as the circuit combines it at fs2
    v1, v2 = ideal.simulate(u, len(u), b1=ratios["b1"], cs2_over_cd2=ratios["cs2_over_cd2"],
                            r=ratios["r"], cd2_over_ci2=ratios["cd2_over_ci2"])
    delay = combiner.DELAY_V1
    y = np.roll(v1, delay) + g * (v2 - np.roll(v2, 4))
    multirate = band_noise(y[discard * 4:], spectrum.FS2)

    # single rate at fs1, with the delay that cancels E1 best
    s1, s2 = single_rate(u, ratios)
    single = min(band_noise((np.roll(s1, shift) + g * (s2 - np.roll(s2, 1)))[discard:],
                            spectrum.FS1) for shift in SINGLE_DELAYS)

    drop = 10 * math.log10(single / multirate)
    print(f"level_dbfs = {LEVEL_DBFS}")
    print(f"tone_hz = {frequency:.2f}")
    for name, value in ratios.items():
        print(f"drawn_{name} = {value:.5f}")
    print(f"g_exact = {g:.5f}")
    print(f"q2_multirate_dbfs = {10 * math.log10(multirate):.2f}")
    print(f"q2_single_rate_dbfs = {10 * math.log10(single):.2f}")
    print(f"q2_drop_db = {drop:.2f}")
    print(f"q2_drop_theory_db = {30 * math.log10(ideal.N_RATE):.2f}")
    (workdir / "model_ideal.json").write_text(json.dumps({
        "level_dbfs": LEVEL_DBFS, "q2_multirate_fs2": multirate, "q2_single_rate_fs2": single,
        "q2_drop_db": drop}, indent=1) + "\n")


if __name__ == "__main__":
    main()
