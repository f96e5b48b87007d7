.. ---------------------------------------------------------------------------
.. datasheet.rst : antrate modulator IP datasheet
.. ---------------------------------------------------------------------------

=====================================================
antrate: multirate-cascade delta-sigma modulator IP
=====================================================

1. Description
==============

antrate is a second-order delta-sigma modulator for a low-power sensor
channel in SKY130 at 1.8 V. It is a 1-1 cascade of switched-capacitor
stages. Stage 1 samples at fs1 = 256 kHz, an oversampling ratio of 64 for a
2 kHz band, and stage 2 at fs2 = 4 fs1. A hold capacitor keeps the stage-1
integrator output, stage 2 reads it four times a fs1 cycle, and the logic
cancels stage 1's quantization error with g (1 - z^-4) at fs2, which equals
g (1 - z^-1) at fs1. Against a single-rate 1-1 cascade the stage-2
quantization noise falls by N^3 with N = 4 ("Multirate Sigma-Delta
Modulators", section III). The 8-bit g is set at start-up by a sign-sign
LMS with the input shorted, or loaded through pins.

2. Pins
=======

The IP's pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - Analog supply, 1.7 V to 1.9 V
   * - VDDD
     - supply
     - Logic supply, equal to VDDA
   * - INP, INN
     - in
     - Differential input, common mode at VCM, full scale 0.8 V
       differential
   * - VCM, VREFP, VREFN
     - in
     - References, 0.9 V, 1.3 V and 0.5 V, from the chip's reference buffer
   * - CLK1, CLK2
     - in
     - fs1 and fs2 clocks, rising edges aligned every fourth CLK2 edge;
       the logic samples CLK1 on the falling edge of CLK2 and starts its
       sequence at a CLK1 rise
   * - RST_N
     - in
     - Reset, active low; its release starts calibration unless G_LOAD_EN
       is high
   * - G_LOAD[7:0], G_LOAD_EN
     - in
     - A g code that bypasses the LMS, taken at the release of RST_N
   * - Y[11:0]
     - out
     - Combined word at fs2, two's complement, units of 1/128 FS
   * - V1, V2
     - out
     - Raw bitstreams of both stages
   * - G[7:0]
     - out
     - g code in use, g = (218 + G) / 128
   * - CAL_DONE
     - out
     - High once g is set, by the LMS or by G_LOAD
   * - READY
     - out
     - High once the output is usable: at CAL_DONE after a calibration,
       and 16 fs1 cycles after a reset with the code loaded. It never
       gates Y.

3. Operating conditions
=======================

The IP is specified over the conditions below; the sign-off corners are
their extremes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply VDDA (V)
     - 1.7
     - 1.8
     - 1.9
   * - Temperature (C)
     - -20
     - 27
     - 85
   * - fs1 (kHz)
     -
     - 256
     -
   * - Input, differential (FS = 0.8 V)
     - -0.9 FS
     -
     - 0.9 FS

The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C, high R and C),
ss_hot (1.7 V, 85 C, high R and C) and ff_hot (1.9 V, 85 C, low R and C).

4. Calibration
==============

At the release of RST_N with G_LOAD_EN low, the logic asserts CAL, which
shorts the stage-1 sampling inputs to VCM, and dithers cmp1 through
``antrate_dither``, which puts cmp1's second input pair on VREFP and VREFN
in the order of a 15-bit LFSR bit. The sequence
starts at the first CLK1 rise that the logic sees after the release, so the
LMS sees the same fs2 phase of every fs1 frame whatever the phase of the
reset. After 64 fs1 cycles for the integrators to recover from power-up,
the LMS passes the combined word and (1 - z^-4) V2 through the same sinc3
decimator of 32 fs1 cycles, takes first differences of both, and moves g by
the product of their signs. CAL is then released and CAL_DONE and READY
rise. With G_LOAD_EN high the loaded code is used at once, CAL stays low,
CAL_DONE rises, and READY follows 16 fs1 cycles later. The registers that
serve only the calibration sit behind one clock gate
(``sky130_fd_sc_hd__dlclkp``) that closes when CAL_DONE rises. The dither
step depends on the edge of cmp1's strobe. ``dither_run`` and the model's
comparator bench strobe cmp1 from a pulse with 2 ns edges. In
``dither_run`` the step through ``antrate_dither`` (schematic, 0.244 V at
ss_hot to 0.312 V at ss_cold in the CI runs of commits 296c58b and
8a213f7) lies within 4 mV of the step that the comparator bench measures
with the references applied straight to the dither pair. Strobed by
``antrate_clkgen`` at its loads in ``antrate_afe``, cmp1's step is
smaller, so the model's dither step is larger than the modulator's. The
sequence's constants are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Constant
     - Value
   * - Wait before the first sample
     - 64 fs1 cycles (256 fs2 ticks)
   * - Decimation
     - sinc3, 128 fs2 ticks (32 fs1 cycles)
   * - Decimated samples before the first update
     - 4
   * - Updates
     - 121: 16 of 8 codes, then 10 each of 4, 2, 1 and 1/2 code, and 65 of
       1/4 code
   * - Code accumulator
     - 8 bits and 2 fraction bits, saturating at 0 and 255
   * - Start code
     - 128
   * - Dither LFSR
     - x^15 + x^14 + 1, seed 0x2B6D, one step a fs1 cycle
   * - RST_N release to CAL_DONE
     - at most 16263 fs2 ticks (4066 fs1 cycles)

The ``lms`` bench (Icarus) runs every case from 8 start frames (the frame
of the reset's release, with all four phases of the release within an fs1
cycle among them), and the four cases at -35%, -30%, +30% and +35% of the
start code's g also with 0, 0.5, 1 and 3 sigma of stage-1 offset of each
sign, 288 runs in all. A run that ends more than 3 codes from its case's
best code is printed as a listed miss. Without offset the sign-sign LMS
lands up to 14 codes from the best code at the top of the span
(``doc/failures/lms-span-lattice.rst``), so the calibration is judged by
what its worst landing costs. The model calibrates from 8 start frames at
every corner, and the ``cal_loss`` row holds the SNDR that the worst
landing loses at the peak level against the best code to 0.5 dB. The code
that the whole-circuit runs load is that of the first start frame.

5. Performance
==============

The figures below were printed by the named benches in one ``bash .ci/run``
on a fresh clone with an empty HOME (commit 8a213f7, 2026-12-25, on two
cores; ``signoff run`` of ``signoff/antrate.toml`` and
``signoff/antrate_core.toml``, both ending in SIGNOFF PASS), with mismatch off unless a row says so. The
limits are the specification's. "Extracted" means ota1 and int1 from their
drawn layout with the wiring capacitance that Magic extracted (no wire
resistance) and every other cell from its schematic, "schematic" every cell
from its schematic, and "model" the Python model with parameters that its
block benches measured on the extracted netlist at the same corner and
sample.

.. list-table::
   :header-rows: 1
   :widths: 18 14 30 14 24

   * - Row
     - Limit
     - Figure
     - Corners
     - Source, bench
   * - sndr_peak
     - at least 72 dB (stretch 80)
     - 78.26 dB (ff_hot) to 80.71 dB (ss_cold), each at -0.92 dBFS
       (0.9 FS), on the mean of 8 records a level
     - all four
     - model, ``model``
   * - sndr_mismatch
     - at least 72 dB
     - 79.29 dB to 79.99 dB
     - tt, 8 samples
     - model, ``model``
   * - calibration_cycles
     - at most 4096
     - 4066 (codes 117 to 124 from the first start frame at the
       corners, 119 to 124 in the samples)
     - all four
     - model with the bit-true LMS, ``model``
   * - cal_loss (project row)
     - at most 0.5 dB
     - 0.059 dB (tt) to 0.199 dB (ff_hot); codes 115 to 124 over the 8
       start frames at the corners
     - all four
     - model with the bit-true LMS, ``model``
   * - q2_suppression
     - at least 15 dB
     - 16.85 dB (N^3 gives 18.06 dB)
     - tt
     - model with ideal stages, ``model_ideal``
   * - model_agreement
     - at most 1% FS
     - 0.0110% (ss_hot) to 0.0531% (ff_hot)
     - all four
     - model against extracted, ``top_dc``
   * - dc_mean
     - at most 2% FS
     - 0.0174% (ss_cold) to 0.0522% (tt)
     - all four
     - ``top_dc``, extracted
   * - dc_mean_mismatch
     - at most 2% FS
     - 0.0030% to 0.3757%
     - tt, 4 samples
     - ``top_dc``, extracted
   * - main_typical
     - at most 2% FS
     - 0.5198%
     - tt
     - ``top_dc``, extracted
   * - win_rms_all (project row)
     - at most 2% FS
     - 0.5193% (ss_hot) to 0.5791% (ff_hot)
     - all four
     - ``top_dc``, extracted
   * - decisions (project row)
     - 0
     - 0
     - all four
     - ``top_dc``, extracted
   * - stage1_steps (project row)
     - 0
     - 0
     - all four
     - ``top_dc``, extracted
   * - settling
     - at most 1.6 us
     - 0.571 us (ff_hot) to 1.132 us (ss_cold)
     - all four
     - ``int1_settle``, extracted
   * - ota1_pm
     - at least 55 deg
     - 79.0 deg (ff_hot) to 81.0 deg
     - all four
     - ``ota1_loop``, extracted
   * - ota1_cm_pm
     - at least 55 deg
     - 78.2 deg (ss_cold) to 79.9 deg
     - all four
     - ``ota1_loop``, extracted
   * - ota2_pm
     - at least 55 deg
     - 64.3 deg (ff_hot) to 74.5 deg
     - all four
     - ``ota2_loop``, schematic
   * - ota2_cm_pm
     - at least 55 deg
     - 69.7 deg (ss_cold) to 71.8 deg
     - all four
     - ``ota2_loop``, schematic
   * - supply_current
     - at most 30 uA (stretch 20)
     - 13.30 uA (cycles 20 to 28; 13.33 uA over cycles 4 to 12)
     - tt
     - ``idd``, extracted
   * - bias_startup
     - at most 20 us
     - 10.12 us to 10.32 us (ss_cold)
     - all four
     - ``bias_start``, schematic
   * - nonoverlap (project row)
     - at least 2 ns
     - 6.28 ns (ff_hot) to 10.34 ns (ss_hot)
     - all four
     - ``nonoverlap``, schematic
   * - dither_step_pos, dither_step_neg (project rows)
     - 0.22 V to 0.38 V
     - 0.244 V (ss_hot) to 0.312 V (ss_cold), cmp1 strobed from a pulse
       with 2 ns edges; strobed by ``antrate_clkgen`` as in
       ``antrate_afe``, the step fails 0.22 V at ss_hot and sits on it at
       ff_hot
     - all four
     - ``dither_run``, schematic
   * - lms_bench
     - 0 failures
     - 0 (17 listed misses of 288 runs, in section 4)
     - logic
     - ``lms``, Icarus
   * - lms_cycles
     - at most 4096
     - 4066
     - logic
     - ``lms``, Icarus
   * - reset_test
     - 0 unknown bits
     - 0
     - logic
     - ``rtl_reset``, Icarus
   * - route_violations
     - 0
     - 0
     - sky130hd
     - ``flow``, OpenROAD
   * - setup_slack
     - at least 0 ns
     - 287.92 ns (slow; fast 290.85 ns)
     - sky130hd slow and fast
     - ``flow``, OpenROAD
   * - hold_slack
     - at least 0 ns
     - 0.131 ns (fast; slow 0.622 ns), after 0.1 ns of hold
       uncertainty
     - sky130hd slow and fast
     - ``flow``, OpenROAD
   * - logic_current_convert (project row)
     - at most 3 uA
     - 2.333 uA (4.200 uW at 1.8 V)
     - tt_025C_1v80
     - ``flow``, activity of a timed gate-level run of the routed logic
       (its SDF at tt, every delay annotated), OpenSTA
   * - logic_current_cal (project row)
     - at most 15 uA
     - 14.052 uA (25.293 uW at 1.8 V)
     - tt_025C_1v80
     - ``flow``, activity of a timed gate-level run of the routed logic
       (its SDF at tt, every delay annotated), OpenSTA
   * - logic_word_mismatches (project row)
     - 0
     - 0 of 1024 words converting and 2048 calibrating
     - tt_025C_1v80
     - ``flow``, the routed netlist's Y in the timed run against the
       bit-true combiner
   * - logic_cell_area (project row)
     - at most 30000 um2
     - 24762 um2 on a die of 57351 um2, 321 registers
     - layout
     - ``flow``, OpenROAD
   * - core_settling (``antrate_core``)
     - at most 1.6 us
     - 0.572 us (ff_hot) to 1.133 us (ss_cold)
     - all four
     - ``core_settle``, extracted core
   * - core area (goal)
     - at most 14400 um2
     - 13210 um2 (117.8 um by 112.2 um)
     - layout
     - Magic

The drawn cells pass DRC in Magic and KLayout, match their schematics in
netgen (``antrate_ota1`` 21 devices, ``antrate_int1`` 78, ``antrate_core`` 99),
and carry 533 fF, 914 fF and 1448 fF of extracted wiring capacitance.
Antenna and density rules were not run on the core. The planted faults
were caught in the same CI run: ``startup_open`` (the start-up injector's
drain on a mistyped net) by ``bias_start``, 40 us at every corner;
``core_seam_swap`` (the summing-node tracks crossed at the seam between the
drawn leaves) by LVS of ``antrate_core``; ``dither_pair_length`` (cmp1's
dither pair 5 um long instead of 0.5 um) by ``sndr_peak``, because the
dither step collapses (0.8 mV at tt, 5.5 mV at the slow corners and
11.7 mV at ff_hot, against 0.244 V to 0.312 V), the model's calibration
lands at codes 0 to 28 from the first start frame, and the SNDR falls to
64.76 dB (tt) to 66.96 dB (ss_hot), under the limit at every corner; and
``lms_sign_reversed`` (the LMS update's sign reversed) by ``lms_bench``,
with 576 failed checks.

The model takes each level's in-band noise as the mean of 8 seeded
records of 8192 fs1 cycles, with the tone at 343.75 Hz so that HD3 and HD5
fall in band, and the peak within the input range of 0.9 FS. It carries
the drawn core's stage-1 pole (1.00065 at ss_hot to 1.00084 at ff_hot,
which reproduce the fitted a of 1.00052 to 1.00073 less ota1's finite-gain
leak) and refers kT/C through the
top plate at the capacitor density of the corner (2.00 fF/um2 at tt, 2.23
fF/um2 at the slow corners, 1.78 fF/um2 at ff_hot). The single records of
the peak level spread over about 2 dB (78.39 dB to 80.54 dB at tt). The
stretch row of 80 dB is met only at ss_cold (80.71 dB) and missed at tt
(79.49 dB), ss_hot (79.93 dB) and ff_hot (78.26 dB); it stands in
``signoff/pending``. At the peak HD2 to HD5 lie at -90.45 dBc (HD5 at
ff_hot) or lower at the corners, and at -89.90 dBc (HD5, sample 7) or
lower in the samples.

The IP's whole current at 1.8 V and 27 C is the sum of the analog row and
the logic's rows, listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - State
     - Analog (uA)
     - Logic (uA)
     - Whole IP (uA)
   * - Converting
     - 13.30
     - 2.333
     - 15.63
   * - Calibrating
     - 13.30
     - 14.052
     - 27.35

The analog figure was measured converting with the code loaded. The
analog current while calibrating was not simulated, so the calibrating
row repeats it.

6. Curves
=========

The curves below were drawn by ``doc/plots.py`` (``make plots``) from the
run folders of the CI run of section 5.

SNDR against input level after the model's own calibration, at each
corner:

.. image:: sndr_level.png

Output spectrum of the model at tt, -0.92 dBFS, one record of 8192 fs1 cycles with a Hann
window:

.. image:: model_spectrum.png

The calibration's trajectory, the code after each of the 121 updates of
the bit-true LMS on the model's CAL bitstreams at each corner:

.. image:: calibration.png

The stage-1 integrator's largest step (u = -0.9 with v1 = +1) on the
extracted core at each corner, from ``int1_settle``:

.. image:: settling.png

The drawn stage-1 core (``make layout-plot``):

.. image:: core_layout.png

7. Run time
===========

In the CI run of section 5, with both configurations side by side on two
cores (``taskset -c 0,1``) of an 8-core machine that ran one recorded sine
run on a third core, one run of the ``model`` bench took 70 s to 93 s of
CPU time for its block benches and about 7 s more for the calibration and
the sweep, and the eight whole-circuit ``top_dc`` runs (no XSPICE device,
``trtol`` = 3, the step held to 20 ns) 839 s to 970 s each, reading the
block figures that the ``model`` run of their corner or sample kept. The
``flow`` bench took 565 s. The whole ``bash .ci/run`` took 98.2 minutes of
wall time and 11259 s of CPU time (user and system), under the 12000 s
that keeps it within about 104 minutes on two cores, but with 741 s left
for the rows of the redrawn core, which need about 1100 s; that shortfall
stands in ``signoff/pending``. A second ``bash .ci/run`` on a fresh clone
of commit d6fe857, which changed only documents, on all eight cores with
nothing else running, printed the same 34 figures in 24.2 minutes and
10057 s of CPU time. Hosts differ in speed by up to three times.
