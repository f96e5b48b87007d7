# ----------------------------------------------------------------------------
# top_dc.py : whole modulator at a DC input, decoded
# ----------------------------------------------------------------------------
"""Run antrate_afe at 0.3 FS with the g code loaded and decode its word.

Started by signoff from the project's root with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP set. The model's
block benches run first and give the g code of the model's calibration.
With the code loaded the logic only combines, so the deck holds no logic:
CAL and DITH rest low through their pins' sources, and the word comes from
the bit-true combiner, which the Icarus tests hold to the RTL. Prints
err_pct, win_rms_pct, agree_pct (the model's decoded mean of the same
input against the circuit's) and the code.
"""

import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

from benches import block_figures
from model import blocks, combiner, decode, design, modulator, spectrum

ROOT = pathlib.Path(__file__).resolve().parent.parent

U_INPUT = 0.3
FS_VOLTS = 0.8
VCM_VOLTS = 0.9
T1 = 1.0 / 256e3
T2 = T1 / 4
CYCLES = decode.DISCARD_CYCLES + decode.MEAN_CYCLES
GRID = T2 / 8
SAMPLE_PHASE = 7        # grid points after a CLK2 rise: 3/8 T2 after the fall
WORDS = CYCLES * 4
STATE_PHASE = 3         # grid points after a CLK2 rise: both states static
PROBES = ["xafe.x1p", "xafe.x1n", "xafe.x2p", "xafe.x2n"]
# No device bypass: it let stage 1 gain about 0.2% a cycle and cost a sine
# run 17 dB; see doc/failures/sine-run-model-gap.rst. The time-step
# tolerance is tighter than ngspice's 7, which flipped a cmp2 decision at
# tt; see doc/failures/whole-circuit-trtol.rst.
OPTIONS = ".options method=gear klu trtol=3"
# Longest time step. With the default (the 122 ns grid) a step of about
# 110 ns ending at a clock edge let the comparators' SR latches settle in
# the other state while P2 was on; see doc/failures/whole-circuit-latch-step.rst.
# 20 ns held the decision and step rows at every corner and took 0.94 to
# 0.98 of the CPU time of 10 ns (design review, section 2.2).
TMAX = 20e-9


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"top_dc: {name} is not set; run it through signoff")
    return value


def netlist_text(path):
    """The cells signoff supplies, plus the analog top, which is no leaf."""
    text = pathlib.Path(path).read_text()
    if ".subckt antrate_afe" not in text.lower():
        text += "\n" + (ROOT / "circuits" / "antrate_afe.spice").read_text()
    return text


def dc_input(u):
    return f"""* input at {u} of full scale
vinps inps 0 {VCM_VOLTS + u * FS_VOLTS / 2}
rinp inps inp 1k
vinns inns 0 {VCM_VOLTS - u * FS_VOLTS / 2}
rinn inns inn 1k"""


def deck(header, cells, words_file, vdd, cycles=CYCLES, source=None, probes=(),
         options=""):
    saved = " ".join(["v(v1)", "v(v2)"] + [f"v({name})" for name in probes])
    tstop = cycles * T1 + T2
    return f"""* antrate whole circuit at a DC input
.include {header}
{cells}

* supplies and references, each through a source impedance
vdda vdda 0 {vdd}
vssa vssa 0 0
vcms vcms 0 {VCM_VOLTS}
rcm vcms vcm 1k
ccm vcm 0 20p
vrps vrps 0 1.3
rrp vrps vrefp 1k
crp vrefp 0 20p
vrns vrns 0 0.5
rrn vrns vrefn 1k
crn vrefn 0 20p

{source or dc_input(U_INPUT)}

* bench clocks, rising edges aligned at 0
vclk1 clk1s 0 pulse(0 {vdd} 0 2n 2n {T1 / 2 - 2e-9} {T1})
rclk1 clk1s clk1 100
vclk2 clk2s 0 pulse(0 {vdd} 0 2n 2n {T2 / 2 - 2e-9} {T2})
rclk2 clk2s clk2 100

xafe inp inn vcm vrefp vrefn clk1 clk2 cal dith v1 v2 vdda vssa antrate_afe

* CAL and DITH rest low with the code loaded. No XSPICE device sits in the
* deck, because ngspice cuts trtol to 1 for the whole circuit when one does.
vcal cals 0 0
rcal cals cal 100
vdith diths 0 0
rdith diths dith 100

.save {saved}
{options}
.tran {GRID} {tstop} 0 {TMAX}
.control
set num_threads=1
run
linearize
wrdata {words_file} {saved}
.endc
.end
"""


def run_deck(deck_file, words_file, bench):
    """Run one whole-circuit deck in its folder and keep its log."""
    result = subprocess.run(["ngspice", "-b", str(deck_file)], cwd=deck_file.parent,
                            capture_output=True, text=True)
    (deck_file.parent / f"{bench}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not words_file.exists():
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise SystemExit(f"{bench}: the whole-circuit run failed")


def read_samples(path, columns, phase=SAMPLE_PHASE, words=WORDS):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise decode.DecodeError(f"{path} has {data.shape} values, expected {2 * columns} columns")
    times = data[:, 0]
    values = data[:, 1::2]
    index = np.arange(words) * 8 + phase
    if index[-1] >= len(times):
        raise decode.DecodeError(f"the run stopped at {times[-1]:.3e} s, short of {words} words")
    if not np.allclose(times[index], index * GRID, rtol=0, atol=GRID / 100):
        raise decode.DecodeError("the sample grid does not line up with CLK2")
    return values[index]


def bits_of(levels, vdd):
    """+-1 decisions from the comparators' output levels, one row a tick."""
    levels = np.asarray(levels, dtype=float)
    undecided = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if undecided.any():
        tick = int(np.argwhere(undecided)[0][0])
        raise decode.DecodeError(f"tick {tick} has a decision between logic levels")
    return np.where(levels > vdd / 2, 1, -1)


def logic_words(bitstreams, code):
    """Y as the logic's register holds it after the fall of each tick.

    The register takes the word of the bits up to the tick before, and holds
    zero from its reset until the first fall.
    """
    words = combiner.combine(bitstreams[:, 0], bitstreams[:, 1], code)
    return np.concatenate([[0], words[:-1]])


def write_diagnostics(path, bitstreams, code):
    """Bitstreams and the short-window error at other v1 delays, for review."""
    v1, v2 = bitstreams[:, 0], bitstreams[:, 1]
    lines = []
    for delay in range(combiner.DELAY_V1 - 2, combiner.DELAY_V1 + 3):
        rms = decode.figures(combiner.combine(v1, v2, code, delay=delay), U_INPUT)["win_rms_pct"]
        lines.append(f"short-window rms with a v1 delay of {delay}: {rms:.4f} %")
    lines.append("v1 " + "".join("1" if b > 0 else "0" for b in v1))
    lines.append("v2 " + "".join("1" if b > 0 else "0" for b in v2))
    path.write_text("\n".join(lines) + "\n")


def corner_header(text):
    """The header with mismatch switched off, for the model's calibration."""
    switched, count = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*\S+",
                              ".param MC_MM_SWITCH=0", text)
    if count != 1:
        raise SystemExit("top_dc: the header sets MC_MM_SWITCH other than once")
    return switched


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    workdir = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))

    # The model calibrates g with corner devices, also in a mismatch sample,
    # because a seed draws another chip in the block benches' decks.
    try:
        corner_text = corner_header(pathlib.Path(header).read_text())
        params, _, kept = block_figures.measure(corner_text, netlist, workdir / "blocks",
                                                vdd=vdd, temp=temp)
    except (blocks.BenchError, OSError) as error:
        raise SystemExit(f"top_dc: {error}")
    code, cal_cycles = modulator.calibrated_code(params)
    model_mean = modulator.decoded_mean(params, code, U_INPUT)

    words_file = workdir / "words.txt"
    deck_file = workdir / "top_dc.sp"
    deck_file.write_text(deck(header, netlist_text(netlist), words_file, vdd,
                              probes=PROBES, options=" ".join(sys.argv[1:]) or OPTIONS))

    wall = time.monotonic()
    run_deck(deck_file, words_file, "top_dc")

    columns = 2 + len(PROBES)
    bitstreams = bits_of(read_samples(words_file, columns)[:, :2], vdd)
    states = read_samples(words_file, columns, phase=STATE_PHASE)[:, 2:] / FS_VOLTS
    words = logic_words(bitstreams, code)
    write_diagnostics(workdir / "top_dc_diagnostics.txt", bitstreams, code)
    result_figures = decode.figures(words, U_INPUT)
    settled = slice(decode.DISCARD_CYCLES * 4, None)
    frames = np.arange(decode.DISCARD_CYCLES, CYCLES) * 4
    cmp1_wrong = spectrum.wrong_decisions(states[frames, 0] - states[frames, 1],
                                          bitstreams[frames, 0])
    cmp2_wrong = spectrum.wrong_decisions(states[settled, 2] - states[settled, 3],
                                          bitstreams[settled, 1])
    step_misses = spectrum.step_misses(states[frames, 0] - states[frames, 1],
                                       bitstreams[frames, 0], U_INPUT,
                                       design.ratios()["b1"])

    print(f"u_input = {U_INPUT}")
    print(f"mean_fs = {result_figures['mean']:.6f}")
    print(f"err_pct = {result_figures['err_pct']:.4f}")
    print(f"win_rms_pct = {result_figures['win_rms_pct']:.4f}")
    print(f"cmp1_wrong = {cmp1_wrong}")
    print(f"cmp2_wrong = {cmp2_wrong}")
    print(f"wrong_decisions = {cmp1_wrong + cmp2_wrong}")
    print(f"stage1_step_misses = {step_misses}")
    print(f"model_mean_fs = {model_mean:.6f}")
    print(f"agree_pct = {100.0 * abs(model_mean - result_figures['mean']):.4f}")
    print(f"model_cal_cycles = {cal_cycles}")
    print(f"loaded_code = {code}")
    print(f"g_value = {combiner.g_of_code(code):.5f}")
    print(f"sim_wall_s = {time.monotonic() - wall:.1f}")
    print(f"block_figures_kept = {int(kept)}")
    print(f"sim_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
