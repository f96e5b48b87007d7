# antrate

antrate is a second-order multirate-cascade (1-1) switched-capacitor
delta-sigma modulator IP for a low-power sensor channel in SKY130 at 1.8 V.
Stage 1 samples at fs1 = 256 kHz (an oversampling ratio of 64 for a 2 kHz
band) and stage 2 at fs2 = 4 fs1. A hold capacitor keeps the stage-1
integrator output, stage 2 reads it four times per fs1 cycle, and the logic
cancels stage 1's quantization error with g (1 - z^-4) at fs2. The 8-bit g
is loaded through pins (G_LOAD, G_LOAD_EN); the sign-sign LMS that will set
it at start-up is not built yet. The IP aims at
72 dB peak SNDR in the 2 kHz band for less than 30 uA from the analog supply.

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
   CLK1 -> antrate_clkgen -> stage-1 phases                              | v2
   CLK2 -> antrate_clkgen -> stage-2 phases                              |
   antrate_bias -> ota1, ota2, VCMI                                      |
                          v1 ---------------+----------------------------+
                                            v
               antrate_dig: Y = z^-6 v1 + g (1 - z^-4) v2 at fs2, g register, G_LOAD
```

## 2. Results

The figures below were printed by the named benches in one `bash .ci/run`
on a fresh clone with an empty HOME (commit 8fbf62c, 2026-12-23; `signoff
run` of `signoff/antrate.toml` and `signoff/antrate_core.toml`), with
ngspice 45 and the kit's sky130A models, and with mismatch off unless a row
says so. The limits are the specification's. "Extracted" means that the
stage-1 core, `antrate_ota1` and `antrate_int1`, was simulated from its
drawn layout with the wiring capacitance that Magic extracted (no wire
resistance), and every other cell from its schematic. "Schematic" means that
every cell was simulated from its schematic.

| Row | Limit | Figure | Corners | Bench, netlist |
|---|---|---|---|---|
| dc_mean | at most 2% FS | 0.0285% (ff_hot) to 0.0701% (ss_cold) | all four | `top_dc`, extracted |
| dc_mean_mismatch | at most 2% FS | 0.0029% to 0.375% | tt, 4 samples | `top_dc`, extracted |
| main_typical | at most 2% FS | 0.813% | tt | `top_dc`, extracted |
| win_rms_all (project row) | at most 2% FS | 0.441% (ff_hot) to 0.813% (tt); 0.441% to 0.647% over the 4 samples | all four | `top_dc`, extracted |
| decisions (project row) | 0 | 0 | all four | `top_dc`, extracted |
| stage1_steps (project row) | 0 | 0 (0 in the 4 samples too) | all four | `top_dc`, extracted |
| settling | at most 1.6 us | 0.571 us (ff_hot) to 1.132 us (ss_cold) | all four | `int1_settle`, extracted |
| ota1_pm | at least 55 deg | 79.0 deg (ff_hot) to 81.0 deg | all four | `ota1_loop`, extracted |
| ota1_cm_pm | at least 55 deg | 78.2 deg (ss_cold) to 79.9 deg | all four | `ota1_loop`, extracted |
| ota2_pm | at least 55 deg | 64.3 deg (ff_hot) to 74.5 deg | all four | `ota2_loop`, schematic |
| ota2_cm_pm | at least 55 deg | 69.7 deg (ss_cold) to 71.8 deg | all four | `ota2_loop`, schematic |
| supply_current | at most 30 uA (stretch 20) | 13.31 uA (cycles 20 to 28; 13.29 uA over cycles 4 to 12) | tt | `idd`, extracted |
| bias_startup | at most 20 us | 10.12 us to 10.32 us (ss_cold) | all four | `bias_start`, schematic |
| nonoverlap (project row) | at least 2 ns | 6.28 ns (ff_hot) to 10.34 ns (ss_hot); longest 11.2 ns to 18.6 ns | all four | `nonoverlap`, schematic |
| reset_test | 0 unknown bits | 0 | logic | `rtl_reset`, Icarus |
| core_settling (`antrate_core`) | at most 1.6 us | 0.572 us (ff_hot) to 1.133 us (ss_cold) | all four | `core_settle`, extracted core |
| core area (goal) | at most 14400 um2 | 13210 um2 (117.8 um by 112.2 um) | | Magic |

The drawn cells pass DRC in Magic and KLayout, match their schematics in
netgen (`antrate_ota1` 21 devices, `antrate_int1` 78, `antrate_core` 99),
and carry 533 fF, 914 fF and 1448 fF of extracted wiring capacitance.
Antenna and density rules were not run. The planted faults were caught:
`startup_open` (the start-up injector's drain on a mistyped net) by
`bias_start`, with the bias dead at every corner, and `core_seam_swap` (the
summing-node tracks crossed at the seam between the drawn leaves) by LVS of
`antrate_core`.

The decision count judges each comparator decision against the sign of its
input at the strobe, with a margin of 10 mV for the comparator's offset.
The stage-1 step count judges each fs1 cycle's step of x1 against
b1 (u - v1), with the same margin; it sees a latch that changes state
between strobes, which the decision count cannot (see
`doc/failures/whole-circuit-latch-step.rst`). In the mismatch samples,
which the decision row does not judge, sample 4 gave two decisions of cmp1
off by more than 10 mV. In the CI run before the time-step limit (commit
e787412) sample 4 gave three and sample 1 one, and in both every decision
of cmp1 lay on the side of one threshold, between +10.5 mV and +12.6 mV in
sample 1 and between -23.6 mV and -15.6 mV in sample 4: cmp1's own offset
under mismatch. The comparators' offset under mismatch has no bench of its
own yet; it is an input of the model.

The rows of the model (SNDR, calibration cycles, stage-2 noise drop, model
agreement), of the LMS and of the logic's flow are not measured yet and
stand in `signoff/pending`. The whole-circuit runs load the nominal g code
120 (g = 2.641) from the capacitor ratios and the hold droop, not yet the
code of the model's calibration.

### Run time

The whole-circuit decks integrate with Gear, KLU and device bypass
(`.options method=gear klu bypass=1`) with the time step held to 10 ns.
Before the step limit, run side by side at tt on one machine with the
extracted core, the trapezoidal deck took 918.9 s of CPU time and the Gear,
KLU and bypass deck 705.4 s (0.77); Gear alone took 1026 s against 585 s
for it (0.57), on a heavily loaded machine. In the CI run above the eight
whole-circuit runs took 799 s to 830 s of CPU time each, side by side on an
8-core machine, against 778 s to 817 s for the same runs without the step
limit in a CI run of commit e787412 on the same machine. The whole
`bash .ci/run` took 18 minutes of wall time and 7054 s of CPU time (user
and system), against 41 minutes and 19245 s for the first cut's CI on
another machine with the trapezoidal decks. Hosts differ in speed by up to
three times, so only the ratios measured side by side compare the options.

### Recorded runs outside CI

These are run by make targets and recorded in `doc/`:

- `make offset-record`: stage-1 offset over 30 mismatch samples at tt
  (schematic), three sigma 6.22 mV (0.78% FS) against 14.69 mV before the
  sizing; in `doc/stage1-offset.rst`.
- `make crossings`: each block's shortest bench at the supply,
  temperature and passive crossings (schematic), every figure met; in
  `doc/crossings.rst`.
- `make run-time`: Gear alone against Gear with KLU and bypass, side by
  side.
- `make sine-run`: a -6 dBFS sine through the whole circuit at tt
  (extracted ota1 and int1, commit 8fbf62c), 1024 fs1 cycles, decoded by
  the RTL's combiner: 62.6 dB with the nominal code 120 and 64.9 dB with
  the best code, 118, against 79.0 dB and 82.0 dB (code 124) for ideal
  stages at the same tone; no decision and no stage-1 step off by more than
  10 mV. In the design review's recorded runs (`doc/design_review.rst`,
  section 2), with `make hold-never-tracks`.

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
klayout module for `$PYTHON_EXE` where it lacks one. The project needs
these tools on the path: ngspice, Icarus Verilog (`iverilog`, `vvp`), Magic,
netgen and KLayout (for the drawn core's checks), and `signoff`, the
project's sign-off command. `make test` draws the core (`make layout`)
before the sign-off. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending`, which lists each row, cell
and planted fault that is not met or not built yet, with its reason. CI runs
`.ci/run`, which calls `make test` and prints that list at the end.

## 4. Layout of the project

The folders are listed below.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a file, the eight leaf cells, the analog top `antrate_afe` and the assembled stage-1 core `antrate_core` |
| `layout/` | `core.py`, which draws `antrate_ota1`, `antrate_int1` and `antrate_core` into `build/gds/`, and `plot.py`, which makes the README's picture |
| `rtl/` | the logic `antrate_dig.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks and command benches; `cmp_check`, `clkgen_check` and `int2_read` are block benches run by hand, and `records.toml`, `offset.toml` and `crossings.toml` are configurations of recorded runs, all outside CI |
| `model/` | decoding, the bit-true combiner and the ideal-stage model |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, with inputs the project writes in `tests/cases/` |
| `doc/` | design review table, the offset and crossings records, the layout picture and design failure notes (`doc/failures/`) |
