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
on a fresh clone with an empty HOME (commit 8a213f7, 2026-12-25, on two
cores; `signoff run` of `signoff/antrate.toml` and
`signoff/antrate_core.toml`, both ending in SIGNOFF PASS), with ngspice 45,
Icarus Verilog 13, OpenROAD 26Q2 and the kit's sky130A models, and with
mismatch off unless a row says so. The limits are the specification's.
"Extracted" means that the stage-1 core, `antrate_ota1` and `antrate_int1`,
was simulated from its drawn layout with the wiring capacitance that Magic
extracted (no wire resistance), and every other cell from its schematic.
"Schematic" means that every cell was simulated from its schematic. "Model"
means the Python model of `model/modulator.py` with parameters that its
block benches measured at the same corner and sample on the extracted
netlist.

The main figures are listed below. Every row, with its source and run, is
in the datasheet (`doc/datasheet.rst`, section 5).

| Row | Limit | Figure | Source, bench |
|---|---|---|---|
| sndr_peak, worst corner | at least 72 dB | 78.26 dB at ff_hot, -0.92 dBFS, mean of 8 records | model, `model` |
| sndr_mismatch, worst of 8 samples | at least 72 dB | 79.29 dB (tt, sample 7) | model, `model` |
| q2_suppression | at least 15 dB | 16.85 dB | model with ideal stages, `model_ideal` |
| calibration_cycles | at most 4096 | 4066 at every corner | model with the bit-true LMS, `model` |
| cal_loss (project row), worst corner | at most 0.5 dB | 0.199 dB at ff_hot (codes 115 to 123 over 8 start frames) | model with the bit-true LMS, `model` |
| model_agreement, worst corner | at most 1% FS | 0.0531% at ff_hot | model against extracted, `top_dc` |
| dc_mean, worst corner | at most 2% FS | 0.0522% at tt | `top_dc`, extracted |
| settling, worst corner | at most 1.6 us | 1.132 us at ss_cold | `int1_settle`, extracted |
| supply_current (analog) | at most 30 uA | 13.30 uA | `idd`, extracted |
| logic_current_convert, logic_current_cal | at most 3 uA, 15 uA | 2.333 uA, 14.052 uA | `flow`, activity of a timed gate-level run of the routed logic (its SDF at tt, every delay annotated), OpenSTA at tt_025C_1v80 |
| logic_word_mismatches (project row) | 0 | 0 of 1024 words converting and 2048 calibrating | `flow`, the routed netlist's Y against the combiner |
| logic_cell_area | at most 30000 um2 | 24762 um2 (die 57351 um2) | `flow`, OpenROAD |
| lms_bench, lms_cycles | 0, at most 4096 | 0 failures (17 listed misses of 288 runs), 4066 cycles | `lms`, Icarus |
| setup_slack, hold_slack | at least 0 ns | 287.92 ns, 0.131 ns | `flow`, OpenROAD |

The whole IP draws 15.63 uA at 1.8 V and 27 C while converting (13.30 uA
analog, 2.333 uA logic) and 27.35 uA while calibrating (the analog figure
is that of conversion, because `idd` runs with the code loaded). The
stretch row of 80 dB is met only at ss_cold (80.71 dB) and missed at tt
(79.49 dB), ss_hot (79.93 dB) and ff_hot (78.26 dB), now that the model
carries the drawn core's stage-1 pole and the kT/C of the top plate at the
corner's capacitor density; it stands in `signoff/pending`.

### The model

The model (`model/modulator.py`) steps both stages at the circuit's own
timing: stage 1 once a fs1 cycle and stage 2 four times, the hold read
with the measured droop of each read and its tracking error, each
amplifier's input error as a polynomial of its output swing, the capacitor
ratios of each side, the stage-1 offset and pole, both comparators'
offsets, cmp1's dither step, each stage's settling error, the stage-1 fit's
residual as white error, the measured swing as a clip, and kT/C plus
amplifier noise as seeded white noise. The stage-1 pole is the one that
makes the model's own stage-1 update reproduce the block bench's fitted a,
so that ota1's finite-gain leak, which the model adds apart, is not
counted twice (1.00073 at tt against a fitted 1.00061 on the extracted
core, `model` bench in the CI run above). kT/C is referred as 4kT (Cs +
Ctop) / Cs^2 with Cs at the MIM density that the capacitor bench measures
at the corner (2.00 fF/um2 at tt, 1.78 fF/um2 at ff_hot, same runs). The amplifier noise is an estimate from
`.noise` of each amplifier closed with its feedback factor, because
ngspice has no periodic noise analysis, referred to the input through the
same top plate, and the in-band noise is integrated from 62.5 Hz, the
lowest bin that the SNDR keeps, to 2 kHz. Each level of the sweep is the
mean in-band noise of 8 seeded records of 8192 fs1 cycles with the tone at
343.75 Hz (bin 11), so that HD3 and HD5 fall in band, and the peak is
taken on those means within the input range of 0.9 FS. Corners and samples
draw seeds of their own. The model calibrates from 8 start frames, keeps
the first frame's code, and prints the SNDR that the worst landing loses
at the peak level against the best code (`cal_loss`).

The model was run on the input of the recorded transistor sine run by
`make model-vs-sine`, with the tt block benches on the same netlist and
model noise off, because the transient has none. Without noise the 1-bit
cascade is tonal, and one record's SNDR moves by several dB for a change
of 1e-4 in a stage gain, so the model is given as the mean and range over
thirteen stage-1 DAC gains within 3e-4 of the measured one, and, with the
stage-1 bench's white residual on, as the mean and range of 8 seeds. The
figures are listed below (tone 375 Hz, -6 dBFS, 2048 fs1 cycles after 16;
the transistor run and the model of commit 8a213f7, 2026-12-25).

| Run | SNDR, code 121 | Best code | v1 alone | HD2, HD3, HD4, HD5 (dBc) |
|---|---|---|---|---|
| Transistors, extracted core, Gear and KLU, trtol 3, step held to 20 ns (`make sine-run`), 12653 s of CPU time | 79.01 dB | 120 (79.18 dB) | 45.47 dB | -89.4, -89.0, -85.7, -83.0 |
| Model, tt block benches, stage-1 pole carried, no residual | 78.21 dB | 121 | 45.07 dB | -87.2, -91.7, -86.1, -81.6 |
| Model, mean (range) over the thirteen DAC gains | 79.44 dB (76.10 dB to 82.29 dB) | | | |
| Model with the bench's residual on, mean (range) of 8 seeds | 76.50 dB (73.55 dB to 78.41 dB) | 122 | 45.27 dB | -83.7, -84.7, -83.2, -81.7 |
| Model with the stage-1 fit of the transistor run itself | 82.98 dB | 121 | 47.31 dB | -91.2, -91.7, -89.7, -88.2 |

No decision and no stage-1 step was off by more than 10 mV. The model
lies 0.43 dB over the transistors as the mean over the DAC gains, and
2.51 dB under them with the bench's residual on (standard deviation 1.72
dB over the seeds), both within the 3 dB that the model may leave
unexplained. The transistors lie above every seed's figure. The whole
circuit's x1 leaves a residual of 1.38e-5 FS about its own stage-1 fit
(a = 1.00054, b = 0.50133, c = 0.50138), where the stage-1 block bench
leaves 1.55e-4 FS about its fit (a = 1.00061, b = 0.50100, c = 0.50145),
so the bench's residual appears to overstate what the drawn core adds in
this run; why is not yet known. The redrawn core's stage-1 rows will show it again.
At commit 296c58b, with the step held to 10 ns and a model without the
stage-1 pole, the run on the same input decoded 79.70 dB with HD2 at -82.8 dBc, 4.17 dB
under that model's mean (`doc/design_review.rst`, section 2.3).

### Run time

The whole-circuit decks integrate with Gear and KLU at `trtol` = 3
(`.options method=gear klu trtol=3`), with the time step held to 20 ns and
without device bypass, and hold no XSPICE device: with the code loaded
the logic only combines, so CAL and DITH rest low through their pins'
sources and Y comes from the bit-true combiner, which the Icarus tests hold
to the RTL. An XSPICE device forces `trtol` = 1 on the whole circuit, and
ngspice's own 7 flipped one cmp2 decision at tt
(`doc/failures/whole-circuit-trtol.rst`). Side by side, the deck at
`trtol` = 3 took 0.80 to 0.84 of the CPU time of the deck at 1, and the
step held to 20 ns 0.94 to 0.98 of the time at 10 ns, with every decision
and stage-1 step kept at every corner (`doc/design_review.rst`, section
2.2). The model's block benches run once a corner or sample: `top_dc`
reads the figures that the `model` run of the same header and netlist kept
in `build/block_figures`.

In the CI run above the configurations ran side by side on two cores
(`taskset -c 0,1`), while one recorded sine run used a third core of the
8-core machine. The sixteen `model` runs (the twelve rows and the four of
the planted fault `dither_pair_length`) took 70 s to 93 s of CPU time each
for their block benches and about 7 s more, the eight `top_dc` runs 839 s
to 970 s each for the whole circuit, with the block figures read, and the
`flow` bench 565 s. The whole `bash .ci/run` took 98.2 minutes of wall
time and 11259 s of CPU time (11185 s user, 73 s system): under 12000 s,
but with 741 s left for the rows that the redrawn core will add, which
need about 1100 s, so it stands in `signoff/pending`. A second `bash
.ci/run` on a fresh clone of commit d6fe857, which changed only documents,
on all eight cores with nothing else running, printed the same 34 figures
in 24.2 minutes and 10057 s of CPU time. Hosts differ in speed
by up to three times, so only ratios measured side by side compare
options.

### Recorded runs outside CI

These are run by make targets and recorded in `doc/`:

- `make offset-record`: stage-1 offset over 30 mismatch samples at tt
  (schematic), three sigma 6.22 mV (0.78% FS) against 14.69 mV before the
  sizing; in `doc/stage1-offset.rst`.
- `make crossings`: each block's shortest bench at the supply,
  temperature and passive crossings (schematic), every figure met; in
  `doc/crossings.rst`.
- `make stage1-tolerances`: the stage-1 block bench's fit at the default
  tolerance and at reltol 1e-5 side by side at tt, on the extracted core
  and on the schematic. On the extracted core a, b and c agree within
  1.1e-5 and the white rest within 0.32%, so every model run takes the
  default tolerance alone; on the schematic a moves by 2.1e-5 and the rest
  falls from 1.13e-5 FS to 1.53e-6 FS, so the schematic's rest at the
  default tolerance is numerical; in `doc/failures/stage1-fit-residual.rst`.
- `make run-time`: the whole-circuit deck with Gear and KLU at ngspice's
  own trtol against the same with device bypass, side by side.
- `make sine-run`: a -6 dBFS sine at 375 Hz through the whole circuit at
  tt (extracted ota1 and int1, the circuits and deck of commit 8a213f7,
  Gear and KLU at trtol 3, the step held to 20 ns), 2048 fs1 cycles after
  16, decoded by the bit-true combiner at fs2: 79.01 dB at code 121, the
  code of the model's calibration in `top_dc` at tt, and 79.18 dB at the
  best code, 120; HD2 to HD5 at -89.4, -89.0, -85.7 and -83.0 dBc; no
  decision and no stage-1 step off by more than 10 mV; 12653 s of CPU
  time. `make model-vs-sine` then runs the model on the same input (the
  table above). Earlier sine runs are in the design review's recorded runs
  (`doc/design_review.rst`, section 2), with `make hold-never-tracks`.
- `signoff sim benches/records.toml top_dc_trtol1`: the whole-circuit
  deck at trtol 1 (which an XSPICE device forces) beside `top_dc` at its
  own trtol 3 at the four corners, in
  `doc/failures/whole-circuit-trtol.rst`.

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
klayout module for `$PYTHON_EXE` where it lacks one. `make main` draws the
stage-1 core, because the whole circuit simulates its drawn leaves, then
runs the `top_dc` bench at tt: the model's block benches and calibration,
then 144 fs1 cycles of the whole circuit at 0.3 FS with that code, decoded.
It prints nothing until the end. In a fresh clone of commit 8a213f7 with
an empty HOME it took 16.8 minutes of wall time and 1010 s of CPU time
(ngspice on one thread), and printed the figures of the CI run's tt corner (0.0522%
and 0.5198% FS, code 121). The project needs these tools on the path: ngspice, Icarus Verilog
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
| `rtl/` | the logic `antrate_dig.sv` (combiner, g register, CAL sequence aligned to CLK1, dither LFSR, LMS, READY, the clock gate of the CAL-only registers) and its d_cosim wrapper |
| `flow/` | `run.sh`, the logic through the stock OpenROAD flow on sky130_fd_sc_hd, with its configuration, constraints and timing readout, and the gate-level simulation of the routed netlist (`activity_tb.sv`, `stimulus.py`) whose activity `power.tcl` reads for the logic's power |
| `benches/` | ngspice decks and command benches, the model's block benches in `blocks/`, and the LMS bench; `cmp_check`, `clkgen_check` and `int2_read` are block benches run by hand, and `records.toml`, `offset.toml` and `crossings.toml` are configurations of recorded runs, all outside CI |
| `model/` | the modulator model and its block-bench reader, the bit-true LMS, the ideal-stage model, decoding, SNDR and the bit-true combiner |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, with inputs the project writes and the planted faults' patches in `tests/cases/` |
| `doc/` | the datasheet with its curves and their script `plots.py`, the design review table, the offset and crossings records, and design failure notes (`doc/failures/`) |
