.. ---------------------------------------------------------------------------
.. crossings.rst : block benches at the range crossings
.. ---------------------------------------------------------------------------

=========================================
antrate block benches at the range crossings
=========================================

1. Runs
=======

The signed-off corners hold the slow process at the low supply and the fast
process at the high supply, each with passives that follow the
transistors. The specification also asks each block's shortest bench to be
run once at the crossings that its ranges allow. ``benches/crossings.toml``
holds those crossings and benches. It lies outside ``signoff/``, so CI does
not run it, and ``make crossings`` runs it on three cores.

The crossings are listed below. Every one sets the logic supply equal to
the analog supply.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 14 34

   * - Corner
     - Process
     - VDDA (V)
     - Temp (C)
     - R and C
     - Crossing
   * - ss_cold_lv
     - ss
     - 1.7
     - -20
     - high
     - slow and cold at the low supply (as the signed-off ss_cold)
   * - ff_hot_lv
     - ff
     - 1.7
     - 85
     - low
     - fast and hot at the low supply
   * - ff_cold_hv
     - ff
     - 1.9
     - -20
     - low
     - fast and cold at the high supply
   * - ss_rc_low
     - ss
     - 1.8
     - 27
     - low
     - slow transistors against fast passives
   * - ff_rc_high
     - ff
     - 1.8
     - 27
     - high
     - fast transistors against slow passives

All figures below are from the schematic, run through ``signoff run`` and
``signoff sim`` on 2026-12-23 with mismatch off. The circuits were those of
commit 5b93188 with no local change. ``antrate_ota1`` was being resized for
offset at the time, so ``int1_settle`` and ``ota1_loop`` must be run again on
its final sizes. ``benches/ota2_loop.sp`` ran from a copy, as noted in
section 3, and ``cmp_check`` was run again after the mend of section 4. The
MD5 sums of the cells that the runs read are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cell file
     - MD5
   * - antrate_bias.spice
     - 9b108c081eb2ded4b4d8885639ba8925
   * - antrate_clkgen.spice
     - 4412865f70d9c8dbfc1fb8f259c499a5
   * - antrate_cmp.spice
     - 12ea39ce94b91053a20c2ae60b46fcda
   * - antrate_hold.spice
     - 7a6e8d1cd137c68a8f2f0759d86f2f3e
   * - antrate_int1.spice
     - be14cc89fd0e1355b45e01b24eaff5ca
   * - antrate_int2.spice
     - 3a2b079ecc4f251f51eff6b6e5682edd
   * - antrate_ota1.spice
     - a4b160d64d3d3087a96c369461a80bc1
   * - antrate_ota2.spice
     - fe944435c241ffa3ea792c0a7bd5b1de

2. Results
==========

The figures of each bench at each crossing are given below. Limits are the
specification's, or the plan's where the specification gives none
(non-overlap, dither step, stage-2 settling).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - Limit
     - ss_cold_lv
     - ff_hot_lv
     - ff_cold_hv
     - ss_rc_low
     - ff_rc_high
   * - int1_settle settle_us
     - <= 1.6
     - 1.282
     - 0.610
     - 0.710
     - 0.635
     - 1.138
   * - ota1_loop pm_deg
     - >= 55
     - 80.9
     - 78.1
     - 78.2
     - 79.1
     - 80.4
   * - ota1_loop cm_pm_deg
     - >= 55
     - 64.1
     - 66.3
     - 66.2
     - 65.5
     - 64.8
   * - ota1_loop dc_gain_db
     -
     - 72.1
     - 70.6
     - 70.1
     - 73.2
     - 70.4
   * - ota2_loop pm_deg
     - >= 55
     - 74.5
     - 64.9
     - 65.9
     - 67.2
     - 68.4
   * - ota2_loop cm_pm_deg
     - >= 55
     - 69.7
     - 71.7
     - 72.3
     - 73.9
     - 69.8
   * - bias_start startup_us
     - <= 20
     - 10.32
     - 10.11
     - 10.17
     - 10.14
     - 10.25
   * - bias_start i_live_ua
     -
     - 0.748
     - 1.302
     - 1.007
     - 1.206
     - 0.853
   * - bias_start vcmi_v
     -
     - 0.515
     - 0.435
     - 0.485
     - 0.506
     - 0.448
   * - cmp_check dither_step_pos_v
     - 0.22 to 0.38
     - 0.353
     - 0.332
     - **0.398**
     - 0.305
     - 0.367
   * - cmp_check tdec_ns
     -
     - 1.51
     - 0.88
     - 0.83
     - 1.33
     - 0.84
   * - cmp_check idd_toggles
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - nonoverlap nonoverlap_min_ns
     - >= 2
     - **0.151**
     - **0.156**
     - **0.144**
     - **0.146**
     - **0.163**
   * - nonoverlap nov1_late_ns
     -
     - 9.86
     - 8.08
     - 5.64
     - 8.86
     - 6.86
   * - nonoverlap nonoverlap_max_ns
     -
     - 9.92
     - 8.19
     - 5.66
     - 8.87
     - 6.91
   * - nonoverlap lead1_min_ns
     -
     - 6.08
     - 5.50
     - 3.50
     - 5.75
     - 4.40
   * - int2_read r
     -
     - 0.897
     - 0.918
     - 0.898
     - 0.900
     - 0.897
   * - int2_read gain
     -
     - 0.452
     - 0.449
     - 0.450
     - 0.450
     - 0.451
   * - int2_read settle_err_pct
     - <= 1
     - 0.005
     - 0.021
     - 0.056
     - 0.020
     - 0.036

The dither step is the same for both signs at every crossing, because
mismatch is off.

3. Blocks
=========

Stage-1 integrator (ota1 with int1)
   It works at every crossing. The slowest settling is 1.28 us at
   ss_cold_lv and the lowest margins are 78.1 degrees (differential) and
   64.1 degrees (common mode).

Stage-2 amplifier (ota2 with int2)
   It works at every crossing, with at least 64.9 degrees of margin at
   ff_hot_lv. ``benches/ota2_loop.sp`` sets its own 1.8 V supply after the
   corner's, so these runs used a copy without that line.

Bias
   It starts at every crossing within 10.3 us of the start of the 10 us
   ramp. Its current spans 0.75 uA to 1.30 uA, the widest spread of any
   block, because the passives set it.

Comparator
   It decides at every crossing within 1.5 ns of the strobe with 1 mV at
   its input, and follows a 10 mV input that changes sign every cycle. The
   dither step misses its upper limit at ff_cold_hv (0.398 V against
   0.38 V). The first run also left the latch unresolved in the current part
   of ``benches/cmp_check.sp`` at ff_cold_hv, which was a numerical fault of
   the bench and is mended there (section 4).

Clock generators
   The late phases keep 5.6 ns to 9.9 ns of non-overlap, but each early
   phase rises only 0.14 ns to 0.41 ns after the late phase of the other
   phase has fallen, at every crossing as at the signed-off corners. The
   row of at least 2 ns is missed everywhere.

Stage-2 read (hold with int2)
   It works at every crossing. The settling error stays under 0.06% and
   the droop ratio between 0.897 and 0.918. This bench still feeds ota2
   from ideal bias sources.

4. Misses and mends
===================

The early phase of each clock generator is driven from the NOR output, so
it rises three gate delays after the other phase's late output falls. A
NAND of the NOR output and the end of the delay line lets the early phase
rise with its late phase and still fall ahead of it. A copy of the
generator with that change gave the figures below in the same bench.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12

   * - Figure (mended generator)
     - ss_cold_lv
     - ff_hot_lv
     - ff_cold_hv
     - ss_rc_low
     - ff_rc_high
   * - nonoverlap_min_ns
     - 9.47
     - 8.02
     - 5.50
     - 8.54
     - 6.74
   * - nonoverlap_max_ns
     - 16.40
     - 13.83
     - 9.34
     - 14.84
     - 11.44
   * - lead1_min_ns
     - 6.12
     - 5.53
     - 3.54
     - 5.79
     - 4.40

The dither step grows with the fast process at low temperature and high
supply. It stays a fixed share of the reference span, so a narrower dither
pair lowers it at every corner alike. A copy of the comparator with the
dither pair at 0.50 um in place of 0.55 um gave the steps below, inside
0.22 V to 0.38 V at the two ends of both corner sets. This mend is not made
in ``circuits/antrate_cmp.spice``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (dither pair 0.50 um)
     - ff_cold_hv
     - ss_rc_low
     - ss_hot
     - ff_hot
   * - dither_step_pos_v
     - 0.361
     - 0.269
     - 0.246
     - 0.253

With Gear integration a StrongARM latch left near balance is held there
once the time step grows, because the method damps its regeneration. In
``benches/cmp_check.sp`` the current run (maximum step 20 ns) held the
latch at mid-rail for the whole strobe at ff_cold_hv, where it drew
28.8 uA. With the step held to 0.2 ns the latch toggled every cycle and
drew 0.035 uA. The threshold search had the same fault in a smaller way.
With its step held to 0.1 ns the hysteresis read -3.8 mV at ff_cold_hv,
and with 10 ps it read -0.006 mV. The bench now holds the step to 20 ps
in the search and 0.2 ns in the current run.
