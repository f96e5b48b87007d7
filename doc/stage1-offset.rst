.. ---------------------------------------------------------------------------
.. stage1-offset.rst : stage-1 input-referred offset record
.. ---------------------------------------------------------------------------

=============================
antrate stage-1 offset record
=============================

1. Design
=========

The input-referred offset of stage 1 must stay under 1% FS (8 mV, with
FS = 0.8 V differential) at three sigma, half of the specification's limit
on the decoded DC mean. It is set by threshold mismatch in ota1. The input
pair refers its mismatch directly to the input, while the sinks and the top
sources refer theirs through the ratio of their transconductance to that of
the pair. Each of the three groups was given more gate area at nearly the
same aspect ratio per unit of current, so that its mismatch falls as one
over the square root of its area while its overdrive and headroom stay
where they were.

The sized devices of ``antrate_ota1`` are listed below (w and l in um).

.. list-table::
   :header-rows: 1
   :widths: 20 22 14 14 30

   * - Device
     - Model
     - Before
     - Now
     - Note
   * - XMI1, XMI2
     - pfet_01v8_lvt
     - 16 / 1
     - 48 / 2
     - 6 x area, still in weak inversion
   * - XMS1, XMS2
     - pfet_01v8
     - 8 / 2
     - 30 / 4
     - 1.5 uA at l = 4
   * - XMN1, XMN2
     - nfet_01v8
     - 8 / 4
     - 18 / 6
     - 3 uA
   * - XMR2
     - nfet_01v8
     - 2 / 4
     - 3 / 6
     - CMREF replica at the sinks' length
   * - XMT1, XMT2
     - pfet_01v8
     - 8 / 2
     - 12 / 2
     - tail 2 x 1.5 uA

The offset sizing itself kept the original currents (tail 2 x 1 uA, sinks
2 uA) with XMS at 20 / 4 and XMN at 12 / 6. The tail, sources and sinks
were then raised by half for the extracted core's settling, and that step
kept the lengths. Both states are recorded in section 3. The input pair
stays low-threshold and grew in area instead. Its longer channel also
raised ota1's DC loop gain at ff_hot from 71.0 dB to 73.6 dB in
``ota1_loop``.

2. Testbench
============

``benches/offset1.sp`` holds the stage-1 loop of ``int1_settle`` (bias
cell, both clock generators, ota1, int1, hold and cmp1 as load) with both
inputs tied to VCM through 1 kOhm. D1 and D1B come from the testbench and
alternate every fs1 cycle, starting at v1 = -1, and x1 starts at -0.2 V, so
it moves between -0.2 V and +0.2 V. The deck integrates with Gear for
5.5 fs1 cycles and reads x1 at the end of P1 of cycles 1, 3 and 5, where it
is static. With u = 0, two cycles add b1 (os - FS) + b1 (os + FS), so the
input-referred offset is

   os = (x1(k+2) - x1(k)) / (2 b1),  with b1 = Cs1 / Ci1 = 0.5

taken from cycles 3 to 5. The testbench prints ``offset_mv``,
``offset_pct`` (100 os / FS) and ``offset_drift_mv``, the difference from
the estimate of cycles 1 to 3. The drift stayed within 0.023 mV in every
sample, so the loops have recovered from the initial state before the
cycles that are read. At tt without mismatch the deck reads 0.000 mV, and
with INP held 2 mV below INN it reads -2.002 mV.

The deck holds every instance that stage 1's offset needs, because ngspice
draws mismatch per instance in netlist order. The configuration
``benches/offset.toml`` includes the locked limits and lists the cells as
schematics. It stands outside ``signoff/``, so CI never runs it. signoff
gives sample k the seed k (``--seed`` left at 0), so 30 samples use seeds
1 to 30. A sample reproduces outside signoff only with signoff's ngspice
start-up file (``ngbehavior=hsa``), because the same seed gives other draws
without it. The record is made by::

   signoff sim benches/offset.toml offset1 --corner tt --samples 30 -j 3

The extracted leaves are not used, because their device order, and so the
draw of each seed, differs from the schematic's.

3. Results
==========

The records below are from 30 samples at tt (seeds 1 to 30) on the
schematics. Three sigma is three times the sample standard deviation. The
present record runs the schematics without their estimated wire loads,
which the drawn leaves no longer carry.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - ota1
     - Mean (mV)
     - Sigma (mV)
     - 3 sigma (mV)
     - Mean (% FS)
     - Sigma (% FS)
     - 3 sigma (% FS)
   * - Before (tail 2 x 1 uA)
     - -0.07
     - 4.90
     - 14.69
     - -0.008
     - 0.612
     - 1.837
   * - Sized (tail 2 x 1 uA)
     - -0.11
     - 2.21
     - 6.63
     - -0.013
     - 0.276
     - 0.828
   * - Now (tail 2 x 1.5 uA)
     - -0.08
     - 2.07
     - 6.22
     - -0.009
     - 0.259
     - 0.777

Seed 28 gives the largest offset in all three records (-12.6 mV, -6.0 mV
and -5.5 mV). A sigma taken from 30 samples has a standard error of about
13%, and three sigma now sits 22% under 8 mV, somewhat less than two
standard errors.

4. Contributors
===============

The kit scales each device's threshold mismatch by one over the square
root of w l mult, and ``mult`` acts on nothing else. A copy of each
sample's netlist with ``mult=1e12`` on every kit device outside one group
therefore keeps the draws of that group and silences the rest. For every
seed checked, the offsets of all groups added up to that of the full sample
within 0.03 mV. The table below gives the rms offset of each group over
seeds 1 to 10 (3 seeds where marked), with the kit's estimate from
sqrt(2) A_VT / sqrt(w l) times the ratio of the group's gm to the pair's at
tt (A_VT is 10.89 mV um for pfet_01v8_lvt, 5.856 mV um for pfet_01v8 and
3.356 mV um for nfet_01v8).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Group
     - Before (mV)
     - Estimate before
     - Sized (mV)
     - Now (mV)
     - Estimate now
   * - Input pair XMI1, XMI2
     - 3.86
     - 3.85
     - 1.58
     - 1.57
     - 1.57
   * - Sinks XMN1, XMN2
     - 1.93
     - 1.69
     - 1.18
     - 1.00
     - 0.89
   * - Top sources XMS1, XMS2
     - 1.86
     - 1.80
     - 0.83
     - 0.70
     - 0.68
   * - Cascodes XMC, XMD
     - 0.09
     -
     - 0.07 (3)
     -
     -
   * - int1 switches
     - 0.04
     -
     - 0.04 (3)
     -
     -
   * - int1 capacitors
     - 0.002
     -
     - 0.002 (3)
     -
     -
   * - ota1 bias and replica devices
     - 0.000 (3)
     -
     -
     -
     -
   * - Bias cell, clock generators, hold, cmp1
     - 0.000 (3)
     -
     -
     -
     -

The gm ratios at tt are 2.02 (sinks) and 0.87 (sources) before, and 1.96
and 0.90 now, with the pair at 17.0 uS before and 25.9 uS now. The
switches and capacitors matter little, because bottom-plate sampling
leaves only the top-plate switches' charge, and capacitor mismatch only
scales the two DAC steps, which cancel over two cycles. int1 was therefore
left as it was.

5. Loop and settling
====================

The figures below are from ``signoff/antrate.toml`` on the schematics,
before and after the offset sizing at the original currents. The
schematics still carried their estimated wire loads then.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Before
     - Sized
     - Limit
   * - ota1_loop ff_hot, differential PM (deg)
     - 78.0
     - 76.4
     - 55 or more
   * - ota1_loop ff_hot, common-mode PM (deg)
     - 66.1
     - 72.9
     - 55 or more
   * - int1_settle ss_cold (us)
     - 1.282
     - 1.281
     - 1.6 or less
   * - int1_settle tt (us)
     - 0.859
     - 0.865
     - 1.6 or less
   * - ota1 supply at tt (uA)
     - 5.98
     - 6.06
     -

With the present currents and without the wire loads, which the drawn
leaves no longer carry, the schematics give a differential PM of 71.4 deg
and a common-mode PM of 72.2 deg at ff_hot, and settle in 0.898 us at
ss_cold and 0.604 us at tt. The extracted core is not part of this
record.

6. The decoded DC mean under mismatch
=====================================

``dc_mean_mismatch`` runs ``top_dc`` at tt over signoff's four mismatch
samples (seeds 1 to 4) in ``signoff/antrate.toml``. The first cut's CI gave
0.265% to 0.852% FS, on the schematics with the trapezoidal rule. After the
sizing and the current step, the CI run of commit 8fbf62c (Gear with KLU
and bypass, the time step held to 10 ns, extracted ota1 and int1, the other
cells from their schematics) gave the figures below. The two runs differ in
the integration and in the drawn leaves as well as in ota1, so they compare
only roughly; the seed-by-seed draws differ too, because the extracted
leaves hold their devices in another order.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Sample
     - ``err_pct`` (% FS)
     - ``win_rms_pct`` (% FS)
     - Decisions off by more than 10 mV
   * - 1
     - 0.375
     - 0.647
     - 0
   * - 2
     - 0.363
     - 0.606
     - 0
   * - 3
     - 0.003
     - 0.576
     - 0
   * - 4
     - 0.084
     - 0.441
     - 2 (cmp1)

The CI run of commit e787412, without the step limit, gave 0.392%, 0.338%,
0.003% and 0.076%, with one decision off in sample 1 and three in sample 4.
In both samples every cmp1 decision of that run agrees with one threshold,
which lies between +10.5 mV and +12.6 mV in sample 1 and between -23.6 mV
and -15.6 mV in sample 4 (read from the states that the run saved): that is
cmp1's own offset under mismatch, not a flipped decision.

7. Runs
=======

Every figure of sections 2 to 5 is from the schematics and was run on
2026-12-23; section 6 names its own run. The before record and the before
column of section 5 are from commit 5b93188.
The sized and present records are from the working tree on top of it, with
ota1 as described in section 1. The contributor runs are copies of each
record's sample netlists, run by ngspice with signoff's start-up file.
No recorded swing-edge gain sweep of the resized ota1 was made.
