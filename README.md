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

All figures below come from the schematics (no layout is drawn yet), with
ngspice 45 and the kit's sky130A models. They were printed by the named
benches in one `bash .ci/run` on a fresh clone (`signoff run
signoff/antrate.toml`, 2026-12-23), with mismatch off unless a row says so.
The limits are the specification's.

| Row | Limit | Figure | Corners | Bench |
|---|---|---|---|---|
| dc_mean | at most 2% FS | 0.0017% (tt) to 0.0212% (ss_cold) | all four | `top_dc`, schematic |
| dc_mean_mismatch | at most 2% FS | 0.265% to 0.852% | tt, 4 samples | `top_dc`, schematic |
| main_typical | at most 2% FS | 0.538% | tt | `top_dc`, schematic |
| win_rms_all (project row) | at most 2% FS | 0.480% (ff_hot) to 0.587% (ss_hot); 0.578% to 1.051% over the 4 samples | all four | `top_dc`, schematic |
| settling | at most 1.6 us | 0.579 us (ff_hot) to 1.282 us (ss_cold) | all four | `int1_settle`, schematic |
| ota1_pm | at least 55 deg | 78.0 deg (ff_hot) to 80.9 deg | all four | `ota1_loop`, schematic |
| ota1_cm_pm | at least 55 deg | 64.1 deg (ss_hot) to 66.1 deg | all four | `ota1_loop`, schematic |
| ota2_pm | at least 55 deg | 64.3 deg (ff_hot) to 74.5 deg | all four | `ota2_loop`, schematic |
| ota2_cm_pm | at least 55 deg | 69.7 deg (ss_cold) to 71.8 deg | all four | `ota2_loop`, schematic |
| supply_current | at most 30 uA (stretch 20) | 12.9 uA | tt | `idd`, schematic |
| bias_startup | at most 20 us | 10.12 us to 10.32 us (ss_cold) | all four | `bias_start`, schematic |
| reset_test | 0 unknown bits | 0 | logic | `rtl_reset`, Icarus |

The planted fault `startup_open` (the start-up injector's drain on a
mistyped net) was caught by `bias_start`, which printed 40 us with the bias
dead at every corner. The rows of the model (SNDR, calibration cycles,
stage-2 noise drop, model agreement), of the LMS and of the logic's flow are
not measured yet and stand in `signoff/pending`. The settling and
phase-margin rows are judged on the extracted core once it is drawn, and
until then their figures are the schematic's. The whole-circuit runs load
the nominal g code 120 (g = 2.641) from the capacitor ratios and the hold
droop, not yet the code of the model's calibration.

The first whole-circuit run (`make main`, `top_dc` at tt) took 1643 s of
wall time and 1625 s of CPU time while one other whole-circuit run shared
the machine, against the 8 minutes that the plan allows a run. In CI the
eight whole-circuit runs (four corners, four mismatch samples) ran side by
side and took 2265 s to 2455 s each. The whole `bash .ci/run`, pytest and
`signoff run signoff/antrate.toml`, took 41 minutes of wall time and
19245 s (5.3 hours) of CPU time.

## 3. Use

Two commands set up a fresh machine and run the project. The first runs the
whole circuit at the typical corner and prints its decoded figures, the
second runs the tests and the sign-off.

```
make main
make test
```

Both install the Python packages of `requirements.txt` first. The project
needs these tools on the path: ngspice, Icarus Verilog (`iverilog`, `vvp`)
and `signoff`, the project's sign-off command. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item stands in `signoff/pending`, which lists each row, cell
and planted fault that is not met or not built yet, with its reason. CI runs
`.ci/run`, which calls `make test` and prints that list at the end.

## 4. Layout of the project

The folders are listed below.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a file, the eight leaf cells and the analog top `antrate_afe` |
| `rtl/` | the logic `antrate_dig.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks and command benches; `cmp_check`, `clkgen_check` and `int2_read` are block benches run by hand, outside CI |
| `model/` | decoding, the bit-true combiner and the ideal-stage model |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, with inputs the project writes in `tests/cases/` |
| `doc/` | design review table and design failure notes |
