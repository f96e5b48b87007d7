# antrate

antrate is a second-order multirate-cascade (1-1) switched-capacitor
delta-sigma modulator IP for a low-power sensor channel in SKY130 at 1.8 V.
Stage 1 samples at fs1 = 256 kHz (an oversampling ratio of 64 for a 2 kHz
band) and stage 2 at fs2 = 4 fs1. A hold capacitor keeps the stage-1
integrator output, stage 2 reads it four times per fs1 cycle, and the logic
cancels stage 1's quantization error with g (1 - z^-4) at fs2. The 8-bit g
is set at start-up by a sign-sign LMS with the input shorted and cmp1
dithered, or loaded through pins (G_LOAD, G_LOAD_EN). The IP aims at 72 dB
peak SNDR in the 2 kHz band for less than 30 uA from the analog supply. Its
datasheet is `doc/datasheet.rst`.

## 1. Block diagram

The signal path, the clock generators and the logic are shown below.

```
 INP,INN --[CAL: short to VCM]--+
                                v
   +--------------------------------+  x1  +----------+  4 reads  +---------------------------+
   | antrate_int1 + antrate_ota1    |----->| antrate_ |---------->| antrate_int2 + antrate_ota2|
   | Cs1 0.5 pF, Ci1 1.0 pF  (fs1)  |  |   | hold Ch  |           | Cs2, Cd2, Ci2        (fs2) |
   +--------------------------------+  |   +----------+           +---------------------------+
          ^ DAC(v1)                    v                                 | x2          ^ DAC(v2)
          +----------- v1 ----- antrate_cmp (cmp1)            antrate_cmp (cmp2) ------+
                        antrate_dither -^ (DITH, during CAL)
   CLK1 -> antrate_clkgen -> stage-1 phases                              | v2
   CLK2 -> antrate_clkgen -> stage-2 phases                              |
   antrate_bias -> ota1, ota2, VCMI                                      |
                          v1 ---------------+----------------------------+
                                            v
      antrate_dig: Y = z^-6 v1 + g (1 - z^-4) v2 at fs2, g register, G_LOAD,
                   CAL sequence, dither LFSR, sign-sign LMS on sinc3-decimated differences
```

## 2. Results

The figures below were printed by the named benches in one `bash .ci/run`
on a fresh clone with an empty HOME (commit 4bd3f8a, 2026-12-24; `signoff
run` of `signoff/antrate.toml` and `signoff/antrate_core.toml`, both ending
in SIGNOFF PASS), with ngspice 45, Icarus Verilog 13, OpenROAD 26Q2 and the
kit's sky130A models, and with mismatch off unless a row says so. The
limits are the specification's. "Extracted" means that the stage-1 core,
`antrate_ota1` and `antrate_int1`, was simulated from its drawn layout with
the wiring capacitance that Magic extracted (no wire resistance), and every
other cell from its schematic. "Schematic" means that every cell was
simulated from its schematic. "Model" means the Python model of
`model/modulator.py` with parameters that its block benches measured at the
same corner and sample on the extracted netlist.

The main figures are listed below. Every row, with its source and run, is
in the datasheet (`doc/datasheet.rst`, section 5).

| Row | Limit | Figure | Source, bench |
|---|---|---|---|
| sndr_peak, worst corner | at least 72 dB | 80.21 dB at ff_hot, -0.5 dBFS | model, `model` |
| sndr_mismatch, worst of 8 samples | at least 72 dB | 79.52 dB (tt, sample 7) | model, `model` |
| q2_suppression | at least 15 dB | 17.00 dB | model with ideal stages, `model_ideal` |
| calibration_cycles | at most 4096 | 3969 at every corner | model with the bit-true LMS, `model` |
| model_agreement, worst corner | at most 1% FS | 0.0924% at ff_hot | model against extracted, `top_dc` |
| dc_mean, worst corner | at most 2% FS | 0.0438% at ff_hot | `top_dc`, extracted |
| settling, worst corner | at most 1.6 us | 1.132 us at ss_cold | `int1_settle`, extracted |
| supply_current | at most 30 uA | 13.30 uA | `idd`, extracted |
| lms_bench, lms_cycles | 0, at most 4096 | 0 failures, 3969 cycles | `lms`, Icarus |
| setup_slack, hold_slack | at least 0 ns | 289.36 ns, 0.132 ns | `flow`, OpenROAD |

### The model

The model (`model/modulator.py`) steps both stages at the circuit's own
timing: stage 1 once a fs1 cycle and stage 2 four times, the hold read
with the measured droop of each read and its tracking error, each
amplifier's input error as a polynomial of its output swing, the capacitor
ratios of each side, the stage-1 offset, both comparators' offsets, cmp1's
dither step, each stage's settling error, the measured swing as a clip, and
kT/C plus amplifier noise as seeded white noise. The noise is an estimate
from `.noise` of each amplifier closed with its feedback factor, because
ngspice has no periodic noise analysis; it limits the SNDR at about 80 dB.
Its block benches (`benches/blocks/`) hold ota1 and ota2, cmp1 and cmp2,
and the capacitor arrays each in one deck, so that a mismatch sample draws
both of a pair in the same deck (cmp1 and cmp2 differ by 2 mV to 23 mV in
the 8 samples). One `model` run took 70 s to 83 s of CPU time for its
block benches and about 3 s more for calibration and sweep in the CI run
above, side by side with the rest of CI on an 8-core machine.

`top_dc` runs the same block benches with mismatch switched off, loads the
code of the model's calibration at its corner (121 or 122), and prints the
model's decoded mean of the same 0.3 FS input beside the circuit's. In the
mismatch samples the model's code and mean are those of the corner, and
the circuit's mean differs from them by 0.09% to 0.43% FS, its own offset.

The model was run on the input of the recorded transistor sine run (tt,
-6 dBFS, 1024 fs1 cycles after 16, the same combiner and analysis, model
noise off because the transient has none) by `make model-vs-sine`, with
the block benches of commit 4bd3f8a. Without noise the 1-bit cascade is
tonal, and one record's SNDR moves by several dB for a change of 1e-4 in a
stage gain, far below what a block bench resolves, so the model is also
given as the mean and range over thirteen stage-1 DAC gains within 3e-4 of
the measured one. The figures are listed below.

| Run | SNDR, code 120 | Best SNDR | Best code | v1 alone |
|---|---|---|---|---|
| Transistors, extracted, Gear and KLU (commit f953145, `make sine-run`) | 81.98 dB | 82.21 dB | 119 | 44.75 dB |
| Model, tt block benches on the same netlist | 85.95 dB | 85.96 dB | 121 | 46.23 dB |
| Model, mean (range) over the thirteen DAC gains | 83.90 dB (79.86 dB to 89.81 dB) | | | |
| Transistors, same run with device bypass (commit 8fbf62c) | 62.64 dB | 64.85 dB | 118 | 44.58 dB |

The transistors lie 1.92 dB under the model's mean and inside its range,
within the 3 dB that the model may leave unexplained. The 17 dB that the
first recorded run lost came from ngspice's device bypass, not from the
circuit: with `bypass=1` the stage-1 block bench fits x1(n+1) = a x1(n) +
... with a = 1.0014 to 1.0018 and twice the residual, against a = 1.00026
without it (`doc/failures/sine-run-model-gap.rst`). The whole-circuit
decks therefore integrate with Gear and KLU and without bypass from commit
ce25613 on.

### Run time

The whole-circuit decks integrate with Gear and KLU (`.options method=gear
klu`) with the time step held to 10 ns, and without device bypass, which
altered the integrator (see the model against the sine run above). In the
CI run above the eight `top_dc` runs took 984 s to 1060 s of CPU time each,
their block benches included, the twelve `model` runs 73 s to 87 s, and the
`flow` bench 580 s (341 s of wall time). The whole `bash .ci/run` took 27.6
minutes of wall time and 11252 s of CPU time (user and system) on an 8-core
machine, 1.95 times the 5770 s of the first complete CI, against 9969 s for
the CI run of commit b640034 with device bypass on the same machine. The
CI run of commit 8438d10, which changed only documents and a recorded-run
script, printed the same figures in 28.4 minutes and 11429 s (1.98 times
the first). Hosts
differ in speed by up to three times, so only ratios measured side by side
compare options. Side by side at tt (`make run-time` on commit d1963f3),
the deck without bypass took 974.3 s of CPU time and the one with it
761.2 s (1.28), block benches included.

### Recorded runs outside CI

These are run by make targets and recorded in `doc/`:

- `make offset-record`: stage-1 offset over 30 mismatch samples at tt
  (schematic), three sigma 6.22 mV (0.78% FS) against 14.69 mV before the
  sizing; in `doc/stage1-offset.rst`.
- `make crossings`: each block's shortest bench at the supply,
  temperature and passive crossings (schematic), every figure met; in
  `doc/crossings.rst`.
- `make run-time`: the whole-circuit deck with Gear and KLU against the
  same with device bypass, side by side.
- `make sine-run`: a -6 dBFS sine through the whole circuit at tt
  (extracted ota1 and int1, commit f953145, Gear and KLU), 1024 fs1
  cycles, decoded by the RTL's combiner: 81.98 dB with the nominal code 120
  and 82.21 dB with the best code, 119, against 79.0 dB and 82.0 dB
  (code 124) for ideal stages at the same tone; no decision and no stage-1
  step off by more than 10 mV. `make model-vs-sine` then runs the model on
  the same input (the table above). In the design review's recorded runs
  (`doc/design_review.rst`, section 2), with `make hold-never-tracks`.

The drawn core, made by `make layout-plot` from the GDS:

![drawn stage-1 core](doc/core_layout.png)

## 3. Use

Two commands set up a fresh machine and run the project. The first runs the
whole circuit at the typical corner and prints its decoded figures, the
second runs the tests and the sign-off.

```
make main
make test
```

Both install the Python packages of `requirements.txt` first, and the
klayout module for `$PYTHON_EXE` where it lacks one. `make main` runs the
model's block benches and calibration first and loads the code that they
give. The project needs these tools on the path: ngspice, Icarus Verilog
(`iverilog`, `vvp`), Magic, netgen and KLayout (for the drawn core's
checks), OpenROAD and Yosys with OpenROAD-flow-scripts at `$FLOW_HOME` (for
the logic's flow), and `signoff`, the project's sign-off command. `make
test` draws the core (`make layout`) before the sign-off. After it, `make
plots` draws the datasheet's curves from its run folders. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending`, which lists each row, cell
and planted fault that is not met or not built yet, with its reason. CI runs
`.ci/run`, which calls `make test` and prints that list at the end.

## 4. Layout of the project

The folders are listed below.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a file, the nine leaf cells, the analog top `antrate_afe` and the assembled stage-1 core `antrate_core` |
| `layout/` | `core.py`, which draws `antrate_ota1`, `antrate_int1` and `antrate_core` into `build/gds/`, and `plot.py`, which makes the picture of the core |
| `rtl/` | the logic `antrate_dig.sv` (combiner, g register, CAL sequence, dither LFSR, LMS) and its d_cosim wrapper |
| `flow/` | `run.sh`, the logic through the stock OpenROAD flow on sky130_fd_sc_hd, with its configuration, constraints and timing readout |
| `benches/` | ngspice decks and command benches, the model's block benches in `blocks/`, and the LMS bench; `cmp_check`, `clkgen_check` and `int2_read` are block benches run by hand, and `records.toml`, `offset.toml` and `crossings.toml` are configurations of recorded runs, all outside CI |
| `model/` | the modulator model and its block-bench reader, the bit-true LMS, the ideal-stage model, decoding, SNDR and the bit-true combiner |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, with inputs the project writes and the planted faults' patches in `tests/cases/` |
| `doc/` | the datasheet with its curves and their script `plots.py`, the design review table, the offset and crossings records, and design failure notes (`doc/failures/`) |
