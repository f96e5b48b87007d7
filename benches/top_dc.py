# ----------------------------------------------------------------------------
# top_dc.py : whole modulator at a DC input, decoded
# ----------------------------------------------------------------------------
"""Run antrate_afe with the logic in d_cosim at 0.3 FS and decode its word.

Started by signoff from the project's root with SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_VDDD
set. The model's block benches run first, and the logic loads the g code of
the model's calibration. Prints err_pct, win_rms_pct, agree_pct (the
model's decoded mean of the same input against the circuit's) and the code.
"""

import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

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
# run 17 dB; see doc/failures/sine-run-model-gap.rst.
OPTIONS = ".options method=gear klu"
# Longest time step. With the default (the 122 ns grid) a step of about
# 110 ns ending at a clock edge let the comparators' SR latches settle in
# the other state while P2 was on; see doc/failures/whole-circuit-latch-step.rst.
TMAX = 10e-9
LOGIC_SOURCES = ["antrate_dig.sv", "antrate_dig_cosim.sv"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"top_dc: {name} is not set; run it through signoff")
    return value


def compile_logic(workdir):
    target = workdir / "antrate_dig_cosim.vvp"
    sources = [str(ROOT / "rtl" / name) for name in LOGIC_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-o", str(target), *sources],
                   check=True, capture_output=True, text=True)
    return target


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


def deck(header, cells, logic, words_file, vdd, vddd, code, cycles=CYCLES,
         source=None, probes=(), options=""):
    bits_in = " ".join(["gen"] + [f"gl{i}" for i in range(7, -1, -1)]
                       + ["dv2", "dv1", "drst", "dclk"])
    out_y = [f"y{i}" for i in range(11, -1, -1)]
    out_g = [f"q{i}" for i in range(7, -1, -1)]
    outs = ["dt", "cd", "cl"] + out_g + out_y
    analog_outs = ["a" + name for name in outs]
    load_levels = "\n".join(
        f"vgl{i} gls{i} 0 {vddd if (code >> i) & 1 else 0}" for i in range(8))
    load_nodes = " ".join(f"gls{i}" for i in range(7, -1, -1))
    load_digital = " ".join(f"gl{i}" for i in range(7, -1, -1))
    saved = " ".join(f"v({name})" for name in analog_outs[3:] + ["acl", "v1", "v2"]
                     + list(probes))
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

* logic in Icarus, g loaded at the release of reset
vrst rsts 0 pwl(0 0 {T2} 0 {T2 + 2e-9} {vddd})
vgen gens 0 {vddd}
{load_levels}
ain [gens {load_nodes} v2 v1 rsts clk2] [gen {load_digital} dv2 dv1 drst dclk] tologic
.model tologic adc_bridge in_low={vdd / 2} in_high={vdd / 2}
alogic [{bits_in}] [{" ".join(outs)}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{logic}"]
aout [{" ".join(outs)}] [{" ".join(analog_outs)}] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
* CAL drives the input short of stage 1 and DITH the dither cell through
* logic-level edges
rcal acl cal 100
rdith adt dith 100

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


def write_diagnostics(path, words, bitstreams, code):
    """Bitstreams, the Python combiner's words and other delays, for review.

    The word read after the fall of tick k carries the bits up to tick k - 1.
    """
    v1, v2 = bitstreams[:, 0], bitstreams[:, 1]
    settled = decode.DISCARD_CYCLES * 4
    expected = combiner.combine(v1, v2, code)
    lines = [f"logic words unlike the Python combiner: "
             f"{int(np.sum(words[settled:] != expected[settled - 1:-1]))}"]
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
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))

    temp = float(environment("SIGNOFF_TEMP"))

    # The model calibrates g with corner devices, also in a mismatch sample,
    # because a seed draws another chip in the block benches' decks.
    try:
        params, _ = blocks.measure(corner_header(pathlib.Path(header).read_text()),
                                   netlist, workdir / "blocks", vdd=vdd, temp=temp)
    except (blocks.BenchError, OSError) as error:
        raise SystemExit(f"top_dc: {error}")
    code, cal_cycles = modulator.calibrated_code(params)
    model_mean = modulator.decoded_mean(params, code, U_INPUT)

    logic = compile_logic(workdir)
    words_file = workdir / "words.txt"
    deck_file = workdir / "top_dc.sp"
    deck_file.write_text(deck(header, netlist_text(netlist), logic, words_file,
                              vdd, vddd, code, probes=PROBES,
                              options=" ".join(sys.argv[1:]) or OPTIONS))

    wall = time.monotonic()
    run_deck(deck_file, words_file, "top_dc")

    columns = 8 + 12 + 3 + len(PROBES)
    samples = read_samples(words_file, columns)
    states = read_samples(words_file, columns, phase=STATE_PHASE)[:, 23:] / FS_VOLTS
    g_bits = (samples[:, :8] >= vddd / 2).astype(int)
    g_read = int(g_bits[-1] @ (2 ** np.arange(7, -1, -1)))
    words = decode.words_from_bits(samples[:, 8:20], vddd)
    cal_high = int(np.any(samples[:, 20] > vddd / 2))
    if g_read != code:
        raise SystemExit(f"top_dc: the logic holds g code {g_read}, not the loaded {code}")

    decode.check_words(words[decode.DISCARD_CYCLES * 4:], g_read)
    bitstreams = np.where(samples[:, 21:23] > vdd / 2, 1, -1)
    write_diagnostics(workdir / "top_dc_diagnostics.txt", words, bitstreams, g_read)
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
    print(f"g_code = {g_read}")
    print(f"g_value = {combiner.g_of_code(g_read):.5f}")
    print(f"cal_asserted = {cal_high}")
    print(f"sim_wall_s = {time.monotonic() - wall:.1f}")
    print(f"sim_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    main()
