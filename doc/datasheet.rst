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
     - fs1 and fs2 clocks, rising edges aligned every fourth CLK2 edge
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
in the order of a 15-bit LFSR bit (0.3 V at cmp1's input). After 64 fs1
cycles for the integrators to recover from power-up, the LMS passes the
combined word and (1 - z^-4) V2 through the same sinc3 decimator of 16 fs1
cycles, takes first differences of both, and moves g by the product of
their signs. The step halves every 32 updates. CAL is then released and
CAL_DONE rises. With G_LOAD_EN high the loaded code is used at once and CAL
stays low. The dither step through ``antrate_dither`` (``dither_run``,
schematic, 0.244 V at ss_hot to 0.312 V at ss_cold) lies within 4 mV of the step that
the model's comparator bench measures with the references applied straight
to the dither pair, at every corner, in the CI run of section 5. The
sequence's constants are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Constant
     - Value
   * - Wait before the first sample
     - 64 fs1 cycles (256 fs2 ticks)
   * - Decimation
     - sinc3, 64 fs2 ticks (16 fs1 cycles)
   * - Decimated samples before the first update
     - 4
   * - Updates
     - 240, step 8 codes halving every 32 updates to 1/8 code
   * - Code accumulator
     - 8 bits and 4 fraction bits, saturating at 0 and 255
   * - Start code
     - 128
   * - Dither LFSR
     - x^15 + x^14 + 1, seed 0x2B6D, one step a fs1 cycle
   * - RST_N release to CAL_DONE
     - 15875 fs2 ticks (3969 fs1 cycles)

5. Performance
==============

The figures below were printed by the named benches in one ``bash .ci/run``
on a fresh clone with an empty HOME (commit 4bd3f8a, 2026-12-24; ``signoff
run`` of ``signoff/antrate.toml`` and ``signoff/antrate_core.toml``, both
ending in SIGNOFF PASS), with mismatch off unless a row says so. The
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
     - 80.21 dB (ff_hot) to 81.70 dB (ss_cold), each at -0.5 dBFS
     - all four
     - model, ``model``
   * - sndr_mismatch
     - at least 72 dB
     - 79.52 dB to 81.21 dB
     - tt, 8 samples
     - model, ``model``
   * - calibration_cycles
     - at most 4096
     - 3969 (codes 121 and 122 at the corners, 118 to 125 in the
       samples)
     - all four
     - model with the bit-true LMS, ``model``
   * - q2_suppression
     - at least 15 dB
     - 17.00 dB (N^3 gives 18.06 dB)
     - tt
     - model with ideal stages, ``model_ideal``
   * - model_agreement
     - at most 1% FS
     - 0.0350% (ss_cold) to 0.0924% (ff_hot)
     - all four
     - model against extracted, ``top_dc``
   * - dc_mean
     - at most 2% FS
     - 0.0273% (tt) to 0.0438% (ff_hot)
     - all four
     - ``top_dc``, extracted
   * - dc_mean_mismatch
     - at most 2% FS
     - 0.0050% to 0.3838%
     - tt, 4 samples
     - ``top_dc``, extracted
   * - main_typical
     - at most 2% FS
     - 0.4872%
     - tt
     - ``top_dc``, extracted
   * - win_rms_all (project row)
     - at most 2% FS
     - 0.4872% (tt) to 0.5799% (ss_cold)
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
     - 0.244 V (ss_hot) to 0.312 V (ss_cold)
     - all four
     - ``dither_run``, schematic
   * - lms_bench
     - 0 failures
     - 0
     - logic
     - ``lms``, Icarus
   * - lms_cycles
     - at most 4096
     - 3969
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
     - 289.36 ns (slow; fast 291.37 ns)
     - sky130hd slow and fast
     - ``flow``, OpenROAD
   * - hold_slack
     - at least 0 ns
     - 0.132 ns (fast; slow 0.621 ns), after 0.1 ns of hold
       uncertainty
     - sky130hd slow and fast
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
Antenna and density rules were not run on the core. The planted faults were
caught: ``startup_open`` (the start-up injector's drain on a mistyped net) by
``bias_start``; ``core_seam_swap`` (the summing-node tracks crossed at the seam
between the drawn leaves) by LVS of ``antrate_core``; ``dither_pair_length``
(cmp1's dither pair 5 um long instead of 0.5 um) by ``sndr_peak``, because
the step falls below 1 mV, the model's calibration walks g to code 0 and
the SNDR falls to 64.41 dB at tt and 67.44 dB at most at the other corners; and ``lms_sign_reversed`` (the LMS update's
sign reversed) by ``lms_bench``, with 24 failed checks.

The stretch row of the SNDR is met at every corner only at -0.5 dBFS. The
sweep's single 8192-cycle records scatter by about 2 dB between
neighbouring levels (79.06 dB at -1 dBFS, 81.48 dB at -0.5 dBFS and
79.74 dB at 0 dBFS at tt), so the stretch margin is within that scatter,
while the 72 dB limit holds at every level from -6 dBFS up, at every corner
and sample.

6. Curves
=========

The curves below were drawn by ``doc/plots.py`` (``make plots``) from the
run folders of the CI run of section 5.

SNDR against input level after the model's own calibration, at each
corner:

.. image:: sndr_level.png

Output spectrum of the model at tt, -0.5 dBFS, 8192 fs1 cycles with a Hann
window:

.. image:: model_spectrum.png

The calibration's trajectory, the code after each of the 240 updates of
the bit-true LMS on the model's CAL bitstreams at each corner:

.. image:: calibration.png

The stage-1 integrator's largest step (u = -0.9 with v1 = +1) on the
extracted core at each corner, from ``int1_settle``:

.. image:: settling.png

The drawn stage-1 core (``make layout-plot``):

.. image:: core_layout.png

7. Run time
===========

In the CI run of section 5, one run of the ``model`` bench took 70 s to
83 s of CPU time for its block benches and about 3 s more for the
calibration and the sweep, at each of the 4 corners and 8 samples. The
eight whole-circuit ``top_dc`` runs took 984 s to 1060 s of CPU time each,
their block benches included, and the ``flow`` bench 580 s. The whole
``bash .ci/run`` took 27.6 minutes of wall time and 11252 s of CPU time
(user and system) on an 8-core machine. Hosts differ in speed by up to
three times.
