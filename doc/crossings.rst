.. ---------------------------------------------------------------------------
.. crossings.rst : block benches at the range crossings
.. ---------------------------------------------------------------------------

============================================
antrate block benches at the range crossings
============================================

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

All figures below are from the schematic, run through ``signoff run
benches/crossings.toml`` on 2026-12-23 with mismatch off, on the final
circuits of commit 4be6440 with no local change. The run ended in a pass,
with 11 of 11 rows met. Since the first run (commit 5b93188),
``antrate_ota1`` was resized for offset and its currents were then raised
1.5 times (3 uA tail) for the settling of the extracted core. The wire loads
of ``antrate_ota1`` and ``antrate_int1`` were removed, and the two mends of
section 4 were made in the clock generator and the comparator. The MD5 sums
of the circuit files at that commit are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cell file
     - MD5
   * - antrate_afe.spice
     - ed27376a3c5095f3c829be5df400d178
   * - antrate_bias.spice
     - 9b108c081eb2ded4b4d8885639ba8925
   * - antrate_clkgen.spice
     - 3f50e71573add537341f454fa20add6d
   * - antrate_cmp.spice
     - 47833ed8ea126f9bc55bdaa874a01fff
   * - antrate_core.spice
     - c803236076323324815952f92503dfe5
   * - antrate_hold.spice
     - 7a6e8d1cd137c68a8f2f0759d86f2f3e
   * - antrate_int1.spice
     - 8b584489ce36a9f2d30ee48a30fc63b8
   * - antrate_int2.spice
     - 3a2b079ecc4f251f51eff6b6e5682edd
   * - antrate_ota1.spice
     - 061b2085569eb59932b87d2f3a0af3e2
   * - antrate_ota2.spice
     - fe944435c241ffa3ea792c0a7bd5b1de

The benches read the eight block cells. The sums of ``antrate_afe`` and
``antrate_core``, which are built from them, are given as well.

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
     - 0.898
     - 0.435
     - 0.502
     - 0.452
     - 0.796
   * - ota1_loop pm_deg
     - >= 55
     - 76.1
     - 71.6
     - 71.7
     - 74.4
     - 73.9
   * - ota1_loop cm_pm_deg
     - >= 55
     - 71.8
     - 72.5
     - 72.2
     - 73.3
     - 70.9
   * - ota1_loop dc_gain_db
     -
     - 73.0
     - 70.0
     - 70.5
     - 74.3
     - 70.3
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
     - 0.316
     - 0.296
     - 0.361
     - 0.269
     - 0.330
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
     - 9.467
     - 8.025
     - 5.500
     - 8.522
     - 6.738
   * - nonoverlap nov1_late_ns
     -
     - 9.94
     - 8.11
     - 5.65
     - 8.86
     - 6.87
   * - nonoverlap nonoverlap_max_ns
     -
     - 16.36
     - 13.84
     - 9.34
     - 14.89
     - 11.44
   * - nonoverlap lead1_min_ns
     -
     - 6.12
     - 5.53
     - 3.54
     - 5.78
     - 4.40
   * - int2_read r
     -
     - 0.897
     - 0.909
     - 0.898
     - 0.897
     - 0.898
   * - int2_read gain
     -
     - 0.452
     - 0.449
     - 0.450
     - 0.450
     - 0.451
   * - int2_read settle_err_pct
     - <= 1
     - 0.004
     - 0.015
     - 0.046
     - 0.005
     - 0.027

The dither step is the same for both signs at every crossing, because
mismatch is off.

3. Blocks
=========

Stage-1 integrator (ota1 with int1)
   It works at every crossing. The slowest settling is 0.898 us at
   ss_cold_lv. The lowest margins are 71.6 degrees (differential) at
   ff_hot_lv and 70.9 degrees (common mode) at ff_rc_high.

Stage-2 amplifier (ota2 with int2)
   It works at every crossing, with at least 64.9 degrees of differential
   margin at ff_hot_lv and 69.7 degrees of common-mode margin at
   ss_cold_lv. ``benches/ota2_loop.sp`` now takes the corner's supply, so
   it ran unchanged.

Bias
   It starts at every crossing within 10.3 us of the start of the 10 us
   ramp. Its current spans 0.75 uA to 1.30 uA, set mostly by the
   passives.

Comparator
   It decides at every crossing within 1.51 ns of the strobe with 1 mV at
   its input, and follows a 10 mV input that changes sign every cycle. The
   dither step spans 0.269 V at ss_rc_low to 0.361 V at ff_cold_hv, inside
   0.22 V to 0.38 V.

Clock generators
   Every pair of gates that must not conduct together keeps at least
   5.5 ns of non-overlap, at ff_cold_hv, and at most 16.4 ns at ss_cold_lv.
   The early phase of either generator falls at least 3.5 ns ahead of its
   late phase.

Stage-2 read (hold with int2)
   It works at every crossing. The settling error stays under 0.05% and
   the droop ratio between 0.897 and 0.909. This bench still feeds ota2
   from ideal bias sources.

4. Misses and mends
===================

The first run, on commit 5b93188, missed two rows. Both mends are now in
the circuits, and section 2 gives their figures.

The non-overlap row (at least 2 ns) was missed at every crossing, with
0.14 ns to 0.16 ns, as at the signed-off corners. The early phase of each
clock generator was driven from the NOR output, so it rose three gate
delays after the other phase's late output fell. A NAND of the NOR output
and the end of the delay line now lets the early phase rise with its late
phase and still fall ahead of it. This mend is in
``circuits/antrate_clkgen.spice``, and the non-overlap is now a row of
``signoff/antrate.toml`` at every signed-off corner.

The dither step was 0.398 V at ff_cold_hv, above its limit of 0.38 V. The
step grows with the fast process at low temperature and high supply, and
stays a fixed share of the reference span, so a narrower dither pair lowers
it at every corner alike. The dither pair of ``circuits/antrate_cmp.spice``
is now 0.50 um wide in place of 0.55 um. A copy of the comparator with that
pair gave 0.246 V at ss_hot and 0.253 V at ff_hot, so the step stays
inside its limits at the ends of the signed-off corners as well.

With Gear integration a StrongARM latch left near balance is held there
once the time step grows, because the method damps its regeneration. In
the first run, the current part of ``benches/cmp_check.sp`` (maximum step
20 ns) held the latch at mid-rail for the whole strobe at ff_cold_hv, where
it drew 28.8 uA. With the step held to 0.2 ns the latch toggled every cycle and
drew 0.035 uA. The threshold search had the same fault in a smaller way.
With its step held to 0.1 ns the hysteresis read -3.8 mV at ff_cold_hv,
and with 10 ps it read -0.006 mV. The bench now holds the step to 20 ps
in the search and 0.2 ns in the current run.
