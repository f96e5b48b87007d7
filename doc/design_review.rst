.. ---------------------------------------------------------------------------
.. design_review.rst : faults found in the plan and their fixes
.. ---------------------------------------------------------------------------

================================
antrate design review of the plan
================================

1. Findings
===========

The plan was worked through by hand and with behavioural loops before any
circuit existed. The table below keeps each fault that could be shown with a
failing case, how the plan was changed, and the bench or test that watches
it. Status is *now* where that bench or test is in the project and runs in
CI, and *later* where the part it needs is not built yet (the part is then
listed in ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by (status)
   * - R1
     - CAL asserted at every reset release, so a whole-circuit run with a
       loaded code converts a shorted input (error 30% FS).
     - High
     - CAL is asserted only when G_LOAD_EN is low at the release; a loaded
       code is used at once and CAL_DONE rises.
     - ``tests/test_rtl.py`` both release paths, ``rtl_reset`` and the
       ``lms`` bench's load case; ``top_dc`` drives CAL low through its pin
       with the code loaded (now).
   * - R2
     - A dither of a quarter step never breaks the zero-input limit cycle,
       so the LMS walks g to the floor (61 dB).
     - High
     - Dither of 0.3 V differential at cmp1's input, 0.22 V to 0.38 V at
       every corner.
     - Project rows ``dither_step_pos`` and ``dither_step_neg`` from
       ``dither_run`` (cmp1 through ``antrate_dither``) at every corner; the
       ``lms`` bench's cases from x1 = +-0.2 V at zero input; the planted
       fault ``dither_pair_length``, which leaves no step, ends the model's
       calibration at code 0 and is caught by ``sndr_peak`` (now).
   * - R3
     - Dither left on during conversion overranges both stages; a single
       dither pin tied off gives cmp2 a fixed offset.
     - High
     - Dither only while CAL is asserted; differential dither pair whose
       inputs share one net when off; Cs2/Cd2 = 0.9.
     - ``antrate_dither`` puts both dither inputs on VCM outside CAL, and
       ``dither_run`` prints the threshold with the pair off; the model
       clips each state at its amplifier's measured swing (now).
   * - R4
     - Any stage-1 offset fixes the sign of the filtered output, so a
       sign-sign LMS ends up to 25% off.
     - High
     - Decimate both signals with sinc2 or sharper, take first
       differences, then signs. The logic uses sinc3, because the zero of
       the sign product moved with the decimation phase under sinc2
       (``doc/failures/lms-sinc2-phase-bias.rst``).
     - ``lms`` bench cases at zero and at +-6.22 mV (three sigma) of
       stage-1 offset, from both signs of mismatch; the model takes the
       stage-1 offset from its stage-1 block bench (now).
   * - R5
     - No transistor figure sees stage 2, the hold or the combiner, because
       the 128-cycle mean is set by v1 alone.
     - High
     - ``win_rms_pct``, the rms error of a 16-cycle sliding sinc2 decode,
       held to 2% at the typical corner.
     - ``top_dc`` prints it (now); ``make hold-never-tracks`` runs a hold
       that never tracks once, recorded in section 2 (now).
   * - R6
     - Phase margin planned only while integrating; with the hold open the
       feedback factor nears one and the margin falls to 21 to 47 degrees.
     - High
     - Loop benches measure every load state and print the worst.
     - ``ota1_loop`` and ``ota2_loop`` (now, ota1 with the extracted core,
       ota2 from its schematic).
   * - R7
     - ota1 at 5 uS cannot slew the largest step in time, and an input pair
       at 0.9 V has no tail headroom at ss_cold.
     - High
     - ota1 tail at least 2 uA, ota2 at least 1 uA, summing nodes at VCMI
       from the bias cell.
     - ``int1_settle`` at u = -0.9 with v1 = +1 and ``core_settle`` (now,
       extracted core).
   * - R8
     - The stage-2 noise line and g were wrong (g near 2.7, not 2), and an
       8-bit code from zero could not reach it.
     - Medium
     - g = GMIN + code/128 with the nominal mid-range.
     - ``tests/test_rtl.py`` and ``tests/test_decode.py`` use the code map;
       the model's calibration ends at codes 118 to 125 over the four
       corners and eight samples of the CI run of commit 4bd3f8a, near
       mid-range (now).
   * - R9
     - CI time closes only at the stated per-run caps.
     - Medium
     - One whole-circuit run serves ``main_typical`` and ``dc_mean``;
       faults aim at short benches; the first whole-circuit run is timed.
     - Run times in the README's results (now).
   * - R10
     - A bias that never starts passes the start-up row, because its dead
       current is flat within 2% of itself at the end of the run.
     - High
     - The 2% band is taken around the live-state current, found in the
       same run after a kick into the core; an end current outside that
       band fails the bench.
     - ``bias_start`` at every corner, and the planted fault
       ``startup_open`` (now).
   * - R11
     - Stage 2 can die at a slow or fast corner while every row passes,
       because ``dc_mean`` barely sees it and ``main_typical`` is judged
       at the typical corner alone.
     - High
     - The project's own row ``win_rms_all`` holds ``win_rms_pct`` to 2% at
       every corner from the same runs.
     - ``top_dc`` at every corner (now).
   * - R12
     - Three sigma of the stage-1 offset, from four whole-circuit samples,
       reaches 1.5% to 1.8% FS against dc_mean's 2%.
     - High
     - The input pair, sinks and top sources of ota1 were enlarged until
       three sigma fell under 1% FS (8 mV).
     - ``benches/offset1.sp`` over 30 samples (``make offset-record``),
       recorded before and after in ``doc/stage1-offset.rst``, then
       ``dc_mean_mismatch``; ``lms`` cases at three sigma (now).
   * - R13
     - From the operating point the summing nodes float near 0 V, and the
       common modes recover only after about 17 fs1 cycles.
     - Medium
     - The CAL sequence waits 64 fs1 cycles before the LMS samples.
     - The ``lms`` bench's bitstreams and the model's calibration start
       from the power-up state (the R2 cases from x1 = +-0.2 V, the model
       from x1 at its swing), the logic waits 256 ticks before its first
       sample, and ``rtl_reset`` covers every register of the sequence
       (now).
   * - R14
     - No CI figure sees the clock generators' non-overlap.
     - Medium
     - Project row ``nonoverlap`` of at least 2 ns at every corner. Its
       first run found the early phases rising 0.13 ns to 0.41 ns after the
       other phase's late output, so the early phase now comes from a NAND
       of the NOR output and the end of the delay line.
     - ``nonoverlap`` at every corner (now).
   * - R15
     - CI's time depends on the host by a factor of three, and the
       whole-circuit runs are most of it.
     - Medium
     - The whole-circuit decks integrate with Gear and KLU. Device bypass
       was first accepted because the decision count stayed zero at the
       four corners, then dropped, because it made stage 1 gain about 0.2%
       a cycle and cost a sine run 17 dB
       (``doc/failures/sine-run-model-gap.rst``).
     - CPU ratios measured side by side with ``make run-time`` and the
       trapezoidal deck, and the sine runs with and without bypass,
       recorded in section 2 (now).
   * - R16
     - The supply current was taken while the loops recover.
     - Low
     - ``idd`` integrates cycles 20 to 28 and prints cycles 4 to 12 beside
       them.
     - ``idd`` (now).
   * - R17
     - The assembled core is never checked, so a swap across the seam
       between the leaves passes every bench.
     - High
     - ``antrate_core`` is drawn and checked in ``signoff/antrate_core.toml``
       (DRC, LVS, extraction, area, settling), and the leaves are simulated
       extracted in ``signoff/antrate.toml``.
     - ``signoff/antrate_core.toml`` and its planted fault
       ``core_seam_swap`` (now).
   * - R18
     - One seed is not one chip in two decks, because mismatch is drawn per
       instance in netlist order.
     - Medium
     - The model's mismatch samples are its own draws, and block benches
       hold every instance a sample needs in one deck.
     - The model's block benches hold cmp1 and cmp2 in one deck and print
       both offsets (``sndr_mismatch`` over 8 samples); ``top_dc`` takes
       the model's calibration with mismatch switched off in every sample
       (now).
   * - R19
     - A short LMS decimation leaves g biased by about 0.7 / M^2.
     - Medium
     - The LMS decimates over at least 16 fs1 cycles.
     - The ``lms`` bench holds the logic's code to the bit-true Python
       LMS and to within 3 codes of the best code of a -6 dBFS sine
       through the same stages, in every case (now).
   * - R20
     - The trapezoidal rule flips resolved comparator decisions, and a
       sine through the whole circuit decoded 25 dB to 35 dB.
     - High
     - Every transient bench that holds a comparator integrates with Gear,
       with the time step held to 10 ns in the whole-circuit decks, after
       the first sine run showed that Gear's long steps also let a latch
       change state (``doc/failures/whole-circuit-latch-step.rst``).
       ``top_dc`` counts the decisions of cmp1 and cmp2 that disagree with
       the sign of their input by more than 10 mV, as the project row
       ``decisions``, and the stage-1 steps off b1 (u - v1) by more than
       10 mV, as the project row ``stage1_steps``. A sine run saves the
       states of both stages and prints both counts.
     - ``decisions`` and ``stage1_steps`` at every corner (now);
       ``make sine-run``, recorded in section 2 (now).
   * - R21
     - The model referred ota1's sampled noise to the input through the
       summing-node parasitic, whose charge returns the next phase, which
       put ``sndr_peak`` about 3 dB low.
     - Medium
     - The noise is referred through the parasitic of the Cs1 top-plate
       node alone, taken from the extracted int1 at the run.
     - The ``model`` bench prints each noise term with that parasitic and
       the factor; ``tests/test_model.py`` holds the referral to a hand
       calculation for two parasitic values (now).
   * - R22
     - ``sndr_peak`` was the best of single records with one seed at every
       corner, about 2 dB above its neighbouring levels.
     - Medium
     - Each level's in-band noise is the mean of 8 seeded records, the
       peak is taken on the means, and corners and samples draw seeds of
       their own.
     - The ``model`` bench prints each level's mean and spread (now).
   * - R23
     - Flicker noise from 1 Hz was counted in a band whose first kept bin
       is at 62.5 Hz.
     - Low
     - The amplifiers' input noise is integrated from the lowest kept bin.
     - The ``model`` bench prints the integration limits beside the
       figure (now).
   * - R24
     - The residual of the stage-1 fit was dropped.
     - Medium
     - The stage-1 block bench runs 40 cycles, and a residual that stays
       enters the model as an error term.
     - The ``model`` bench prints the residual at the default tolerance,
       and ``make stage1-tolerances`` records it beside reltol 1e-5 (now).
   * - R25
     - The test tone put HD3 out of band, so no SNDR saw odd-order
       distortion.
     - Medium
     - The model's tone is at or below 400 Hz and the recorded sine run's
       at 375 Hz (bin 3 of 2048 fs1 cycles), with HD2 to HD5 printed.
     - The ``model`` bench and ``make sine-run`` with ``make
       model-vs-sine``, recorded in section 2 (now).
   * - R26
     - The logic drew more current than the analog side, and no figure
       showed it.
     - High
     - The registers that serve only CAL sit behind one clock gate
       (``sky130_fd_sc_hd__dlclkp``) with a registered enable, widths are
       trimmed, and the flow reports power from gate-level activity.
     - Project rows ``logic_current_convert``, ``logic_current_cal`` and
       ``logic_cell_area`` from the ``flow`` bench; the datasheet lists the
       whole IP's current (now).
   * - R27
     - The calibrated code depended on the reset's phase against CLK1.
     - Medium
     - The logic samples CLK1 on the falling edge of CLK2 and starts its
       tick count at a CLK1 rise.
     - The ``lms`` bench runs every case at each of the four reset phases
       (now).
   * - R28
     - The LMS ended 11 codes low at the top of its span.
     - Medium
     - The LMS was retuned over the span of +-35% about the start code.
     - ``lms`` bench cases at -35%, -30%, +30% and +35% (now).
   * - R29 to R33
     - The drawn core's routing is not mirrored, Cc and Cm are not
       common-centroid, the amplifier's inputs and the modulator inputs
       have unequal neighbours, and the core lacks tap rings and straps.
     - High
     - The core is redrawn with mirrored, shielded wiring and a
       common-mode row on the extracted core.
     - The redrawn core and its common-mode row (later, listed in
       ``signoff/pending``).
   * - R34
     - READY would have disowned the cycles that the DC row decodes.
     - Medium
     - READY never gates Y. It rises at CAL_DONE after a calibration and
       16 fs1 cycles after a reset with the code loaded.
     - ``rtl_reset`` and ``tests/test_rtl.py`` (now); the wake case comes
       with power-down (later).
   * - R35 to R38
     - Power-down current unbounded, CI time on the slowest host, the
       common-mode row below one run's scatter, and the macro's floorplan.
     - Medium
     - Fixed in the plan of the macro and the modes.
     - The macro and the modes (later, listed in ``signoff/pending``);
       the configurations run side by side from this landing (R36).
   * - R39
     - ``make main`` stopped on a fresh clone for want of the drawn
       leaves' GDS.
     - Medium
     - ``make main`` draws the layout before it simulates.
     - ``tests/test_make.py`` checks the order in a dry run of a clean
       tree (now).
   * - R40
     - CI would not finish within 120 minutes on a two-core machine; the
       XSPICE logic doubled the whole-circuit runs' time points.
     - High
     - Whole-circuit decks that convert with the code loaded hold no
       XSPICE device and take Y from the bit-true combiner; ``trtol`` is
       3, chosen by accuracy (``doc/failures/whole-circuit-trtol.rst``).
     - The decision and step rows at every corner, and the CI's CPU time
       stated with each landing (now).
   * - R41
     - The drawn core gives stage 1 a pole above one (a = 1.0006 at tt)
       and a fit residual of 1.55e-4 FS that the schematic has not, and
       the model dropped the pole.
     - High
     - The model carries the fitted pole less ota1's finite-gain leak
       (``doc/failures/model-stage1-pole.rst``), and the comparison with
       the sine run keeps the residual on. The redrawn core is judged by
       its own stage-1 fit.
     - ``tests/test_model.py`` holds the model's a to the fit, and ``make
       model-vs-sine`` compares with the residual on (now: 2.51 dB under
       the sine run of commit 8a213f7, section 2.3). The fit rows on
       the extracted ``antrate_core`` (a within 2e-4 of the schematic's,
       residual at most 3e-5 FS, b1_coupling at most 5e-4) come with the
       redrawn core (later, listed in ``signoff/pending``).
   * - R42
     - The calibrating logic current left out glitch power, because the
       gate-level run had no gate delays.
     - Medium
     - The activity comes from a timed run of the routed netlist with its
       SDF, and the comb registers the decimated samples at the boundary.
     - ``logic_current_convert`` and ``logic_current_cal`` from the timed
       run, with the share of placed delays printed by the ``flow`` bench
       (now).
   * - R43
     - kT/C was referred without the top-plate parasitic and at one MIM
       density.
     - Medium
     - 4kT (Cs + Ctop) / Cs^2 in both stages, with Cs at the density that
       the capacitor bench measures at the run's corner
       (``doc/failures/model-ktc-referral.rst``).
     - A hand calculation at two parasitics and two densities in
       ``tests/test_model.py`` (now).
   * - R44
     - Two checks could not fail: ``top_dc`` checked words it had built
       itself, and nothing compared the routed netlist's Y with the
       combiner.
     - Medium
     - The self-check is gone and ``top_dc`` prints ``loaded_code``. The
       gate-level run compares Y with the combiner's words.
     - Project row ``logic_word_mismatches`` (at most 0) from the ``flow``
       bench, and ``tests/test_words.py`` (now).
   * - R45
     - The LMS bench's four reset phases were two start frames.
     - Medium
     - Every case runs from 8 start frames, and the span cases also with
       0, 0.5, 1 and 3 sigma of stage-1 offset of each sign.
     - The ``lms`` bench prints each case's spread and lists every run
       beyond 3 codes as a miss (now).
   * - R46
     - The stretch row is missed, and most of ota1's noise is its current
       sources'.
     - Medium
     - The redrawn core without the residual first, then ota1's sources
       with a larger overdrive and area.
     - The quieter ota1 and the redrawn core (later).
   * - R47
     - CI's CPU time could not reach 10000 s with the levers named.
     - High
     - The model bench takes the stage-1 fit at the default tolerance
       alone, the comparator bench's window is shorter, and ``top_dc``
       and ``model`` share the block-bench figures of one corner.
     - CI's CPU time and a two-core run stated with each landing (now,
       section 2.2): 11259 s and 98.2 minutes on two cores in the CI run
       of commit 8a213f7, which leaves 741 s of the 1100 s that the
       redrawn core's rows need (listed in ``signoff/pending``).
   * - R48
     - A larger sink overdrive in ota1 would stop stage 1's common-mode
       switches at ss_cold.
     - Medium
     - Split sinks or transmission-gate common-mode switches in the
       quieter ota1.
     - Stage 1's common-mode settling at ss_cold and the swing rows
       (later).
   * - R49
     - Within 3 codes from every start frame is out of the sign-sign
       LMS's reach.
     - Medium
     - The calibration is judged by the SNDR that its worst landing costs.
     - Project row ``cal_loss`` (at most 0.5 dB, model, every corner) and
       the ``lms`` bench's listed misses (now).
   * - R50
     - ``dither_run`` strobes cmp1 from a pulse with 2 ns edges; strobed
       by ``antrate_clkgen`` in ``antrate_afe``, the step fails 0.22 V at
       ss_hot.
     - Low
     - The datasheet states both strobes.
     - None; the datasheet states it (sections 4 and 5).

2. Recorded runs
================

The runs below were made outside CI, each once, by the named make
targets. Each names the netlist that it simulated: "extracted" means the
drawn ota1 and int1 with their extracted wiring capacitance and every other
cell from its schematic.

2.1 Whole circuit at 0.3 FS
---------------------------

``top_dc`` at tt with mismatch off, with the nominal g code (120) up to
commit 8fbf62c and the code of the model's calibration after it.

.. list-table::
   :header-rows: 1
   :widths: 28 26 10 12 12 12

   * - Run
     - Command, netlist
     - ``err_pct``
     - ``win_rms_pct``
     - Decisions
     - CPU time
   * - Whole circuit as designed, first cut
     - ``make main``, schematic, trapezoidal rule
     - 0.0017
     - 0.538
     - not counted
     - 1625 s
   * - Hold that never tracks (R5), first cut
     - ``make hold-never-tracks``, schematic, trapezoidal rule
     - 0.011
     - 2.853
     - not counted
     - 1769 s (wall)
   * - Whole circuit as designed
     - CI run of commit e787412, extracted, Gear with KLU and bypass
     - 0.0437
     - 0.564
     - 0
     - 794 s
   * - Whole circuit as designed
     - CI run of commit 8fbf62c, extracted, Gear with KLU and bypass, step
       held to 10 ns
     - 0.0674
     - 0.813
     - 0
     - 816 s
   * - Whole circuit as designed
     - CI run of commit 4bd3f8a, extracted, Gear with KLU and no bypass,
       step held to 10 ns, the model's code 121
     - 0.0273
     - 0.487
     - 0
     - 1004 s, block benches included
   * - Hold that never tracks (R5)
     - ``make hold-never-tracks`` on commit e787412 with this target's
       layout step added, extracted, Gear with KLU and bypass, no step
       limit
     - 0.0195
     - 2.825
     - 0
     - 631 s

The hold that never tracks leaves the decoded mean within 0.02% FS, while
the short-window rms rises above its 2% limit, close to the 2.9% that ideal
stages give with stage 2 dead; the target ends in an error because that
copy misses ``main_typical`` and ``win_rms_all``, as it should. The CPU
times compare only within a row pair: the first cut's two runs shared one
machine, the CI run shared an 8-core machine with seven other whole-circuit
runs, and the last run had the machine nearly to itself beside one sine
run.

2.2 Run time of the integration options (R15)
---------------------------------------------

Each pair ran side by side at tt on one machine, with the extracted core,
before the time step was held to 10 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Deck
     - CPU time
     - Against
     - Ratio
   * - Gear with KLU and bypass, against the trapezoidal rule
     - 705.4 s
     - 918.9 s
     - 0.77
   * - Gear with KLU and bypass, against Gear alone (``make run-time`` of
       that time)
     - 585 s
     - 1026 s
     - 0.57
   * - Gear with KLU, against the same with bypass (``make run-time`` on
       commit d1963f3, step held to 10 ns, block benches included)
     - 974.3 s
     - 761.2 s
     - 1.28

Gear with KLU and bypass counted zero decisions off by more than 10 mV at
the four corners with the extracted core (CI runs of commits e787412 and
8fbf62c), and was the whole-circuit decks' option until the sine run of
section 2.3 showed that bypass alters the integrator; from commit ce25613
the decks use Gear with KLU alone, 1.28 times the CPU time of the deck
with bypass side by side, which decoded 0.0466% and 0.594% where the deck
without it decoded 0.0273% and 0.487% (``err_pct`` and ``win_rms_pct``).
The trapezoidal rule
is not accepted (R20). Holding the step to 10 ns cost little: the eight
whole-circuit runs took 799 s to 830 s of CPU time each in the CI run of
8fbf62c against 778 s to 817 s in that of e787412, on the same machine.
The whole CI run of 8fbf62c took 18 minutes of wall time and 7054 s of CPU
time on an 8-core machine, against 41 minutes and 19245 s for the first
cut's CI on another machine.

The step limit and the time-step tolerance were measured again on
``top_dc`` (extracted ota1 and int1, the circuits of commit 1b0bca2, one
``signoff sim`` run a corner and setting). The runs of each group ran side
by side on one 8-core machine, with three to nine other single-thread jobs,
so CPU times compare only within a group. The CPU time includes the block
benches (about 60 s), and the stage-1 figures are a least-squares fit of
x1(n+1) = a x1(n) - c v1(n) + k on the run's own x1 over its 128 kept
cycles.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 14 20 10 10

   * - Corner, step limit, trtol
     - ``err_pct``
     - ``win_rms_pct``
     - Decisions, steps off
     - Fitted a, c
     - CPU time
     - Group
   * - tt, 10 ns, 3
     - 0.0356
     - 0.5017
     - 0, 0
     - 1.00054, 0.50129
     - 908 s
     - 1
   * - tt, 20 ns, 3
     - 0.0523
     - 0.5156
     - 0, 0
     - 1.00054, 0.50138
     - 873 s
     - 1
   * - tt, 30 ns, 3
     - 0.0517
     - 0.5104
     - 0, 0
     - 1.00053, 0.50139
     - 871 s
     - 1
   * - ss_cold, 10 ns, 3
     - 0.0294
     - 0.5799
     - 0, 0
     - 1.00043, 0.50110
     - 742 s
     - 2
   * - ss_cold, 20 ns, 3
     - 0.0174
     - 0.5447
     - 0, 0
     - 1.00041, 0.50113
     - 725 s
     - 2
   * - ss_hot, 20 ns, 3
     - 0.0432
     - 0.5193
     - 0, 0
     - 1.00047, 0.50123
     - 598 s
     - 2
   * - ff_hot, 10 ns, 3
     - 0.0342
     - 0.5945
     - 0, 0
     - 1.00070, 0.50157
     - 698 s
     - 2
   * - ff_hot, 20 ns, 3
     - 0.0346
     - 0.5828
     - 0, 0
     - 1.00065, 0.50164
     - 656 s
     - 2
   * - tt, 20 ns, 3
     - 0.0523
     - 0.5156
     - 0, 0
     - 1.00054, 0.50138
     - 780 s
     - 3
   * - tt, 20 ns, 4
     - 0.0523
     - 0.5465
     - 0, 0
     - 1.00053, 0.50138
     - 737 s
     - 3
   * - ss_cold, 20 ns, 4
     - 0.0375
     - 0.5197
     - 0, 0
     - 1.00041, 0.50113
     - 797 s
     - 3
   * - ss_hot, 20 ns, 4
     - 0.0356
     - 0.5447
     - 0, 0
     - 1.00047, 0.50123
     - 697 s
     - 3
   * - ff_hot, 20 ns, 4
     - 0.0375
     - 0.5498
     - 0, 0
     - 1.00065, 0.50164
     - 682 s
     - 3

The step count is set by the logic edges and not by the step limit, so
20 ns took 0.94 to 0.98 of the CPU time of 10 ns, and 30 ns no less than
20 ns. The decks hold the step to 20 ns, which kept every decision and
stage-1 step and moved the fit by less than 1e-4. A ``trtol`` of 4 also
held at every corner and took 0.945 of the time of 3 at tt. It was not
taken, because a rare flip of a latch decision, which ngspice's own 7
showed, cannot be ruled out by one run a corner and would fail CI. It
would save about 400 s of the 7385 s that the eight ``top_dc`` runs took
in the CI run of commit 8a213f7, about the 359 s that CI lacks for the
redrawn core's rows; the shorter stage-1 pattern that a small residual on
the redrawn core allows is the lever kept for them.

Two shorter block benches were tried on the figures that they feed, at
tt, ss_cold, ss_hot and ff_hot with mismatch off and in mismatch samples 3
and 5 at tt. The comparator bench's window, with the clock at 75 ns and
the input step at 35 ns (``tran 0.1n 110n``), gave the same thresholds and
dither steps at the four corners and in sample 5, and moved sample 3's
cmp1 offset from 5.08 mV to 5.27 mV (one step of the threshold search), in
0.65 of the CPU time; it was taken. A half-length reset moved thresholds
by up to 1.5 mV and was not taken. The stage-2 bench with its step limit
at 5 ns or 10 ns in place of 2 ns moved the hold's read ratios and
tracking error by about 1.3% (0.897 against 0.912 at ff_hot) for about 4 s
a run, and was not taken. ``top_dc`` and the ``model`` bench also share
the block benches' figures of one corner through ``build/block_figures``,
keyed on the header (less the seed where no mismatch is drawn), the
subcircuits that the block decks place, the supply, the temperature and
the sources of the model and the block decks. Two runs of the ``model``
bench at tt, the second reading the first's figures, printed the same
figures.

2.3 Sine through the whole circuit (R20)
----------------------------------------

``make sine-run``: a -6 dBFS sine at 750 Hz (3 periods in 1024 fs1
cycles, after 16 discarded) through the whole circuit at tt, extracted ota1
and int1, the nominal g code 120 loaded, decoded by the RTL's combiner at
fs2 with a Hann window over the 2 kHz band.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Run
     - SNDR, code 120 (dB)
     - Best SNDR (dB)
     - Best code
     - v1 alone (dB)
     - Decisions off
     - Stage-1 steps off
   * - Commit e787412, no step limit
     - 42.01
     - 42.06
     - 75
     - 41.73
     - 1 and 25
     - 30
   * - Commit 8fbf62c, step held to 10 ns
     - 62.64
     - 64.85
     - 118
     - 44.58
     - 0 and 0
     - 0
   * - Commit f953145, step held to 10 ns, no device bypass
     - 81.98
     - 82.21
     - 119
     - 44.75
     - 0 and 0
     - 0
   * - Model on the same input, ``make model-vs-sine`` (block benches
       of commit 4bd3f8a); mean over thirteen stage-1 DAC gains within
       3e-4 in brackets
     - 85.95 (83.90)
     - 85.96
     - 121
     - 46.23
     -
     -
   * - Ideal stages, ``python3 -m benches.sine_run --ideal``
     - 79.02
     - 81.99
     - 124
     -
     -
     -

A second series followed the review of the built design (R25): the tone
at 375 Hz (bin 3 of 2048 fs1 cycles, after 16 discarded), so that HD3 and
HD5 fall in band, the deck without XSPICE at ``trtol`` = 3
(``doc/failures/whole-circuit-trtol.rst``), and the word from the bit-true
combiner at the model's calibrated code.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Run
     - SNDR, code 121 (dB)
     - Best code
     - v1 alone (dB)
     - Decisions, steps off
     - HD2, HD3, HD4, HD5 (dBc)
   * - Circuits and deck of commit 296c58b, code 121 from the model of
       commit 235069d, ``make sine-run``, 11794 s of CPU time
     - 79.70
     - 121
     - 49.75
     - 0 and 0, 0
     - -82.8, -89.4, -93.0, -87.7
   * - Model on the same input, ``make model-vs-sine``; mean and range over
       thirteen stage-1 DAC gains in brackets
     - 87.33 (83.87, 78.30 to 87.45)
     - 121
     - 45.96
     -
     - -106.7, -99.2, -94.1, -90.2
   * - Model with the stage-1 fit of the transistor run itself
     - 82.25
     - 121
     - 48.09
     -
     - -89.2, -89.2, -92.0, -87.7

The transistors lie 4.17 dB under the model's mean, more than the 3 dB
that the model may leave unexplained. The model with the transistor run's
own stage-1 fit closes the gap to 2.55 dB, and the transistors' HD2 is the
largest difference that remains. Its cause was not found in that
landing.

The run was made again after the fourth review (R41, R43), on the circuits
and deck of commit 8a213f7 with the whole-circuit step held to 20 ns, and
``make model-vs-sine`` compared it with a model that carries the stage-1
pole and, in one column, the stage-1 bench's white residual as the mean of
8 seeds.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Run
     - SNDR, code 121 (dB)
     - Best code
     - v1 alone (dB)
     - Decisions, steps off
     - HD2, HD3, HD4, HD5 (dBc)
   * - Circuits and deck of commit 8a213f7, code 121 from the model's
       calibration as ``top_dc`` loads it, ``make sine-run``, 12653 s of
       CPU time
     - 79.01
     - 120 (79.18)
     - 45.47
     - 0 and 0, 0
     - -89.4, -89.0, -85.7, -83.0
   * - Model on the same input, pole carried, no residual; mean and range
       over thirteen stage-1 DAC gains in brackets
     - 78.21 (79.44, 76.10 to 82.29)
     - 121
     - 45.07
     -
     - -87.2, -91.7, -86.1, -81.6
   * - Model with the stage-1 bench's residual on, mean and range of 8
       seeds
     - 76.50 (73.55 to 78.41)
     - 122
     - 45.27
     -
     - -83.7, -84.7, -83.2, -81.7
   * - Model with the stage-1 fit of the transistor run itself
     - 82.98
     - 121
     - 47.31
     -
     - -91.2, -91.7, -89.7, -88.2

The model's mean over the DAC gains lies 0.43 dB over the transistors, and
the model with the residual on 2.51 dB under them, both within 3 dB, so the
gap no longer stands in ``signoff/pending``. The HD2 of -82.8 dBc of the
run at 10 ns is -89.4 dBc here. The whole circuit's x1 leaves 1.38e-5 FS
about its own stage-1 fit where the block bench leaves 1.55e-4 FS about
its fit, so the bench's residual appears to overstate what the drawn core
adds in this run; the cause is not known yet, and the redrawn core's fit rows
(R41) will show it again.

The first run lost part of a DAC step in 30 cycles to latches that changed
state between strobes (``doc/failures/whole-circuit-latch-step.rst``); with
the step held to 10 ns no decision and no stage-1 step was off by more than
10 mV, but the circuit still decoded 17 dB under the ideal stages. The model
with its block benches at tt on the same netlist found the stage-1 update
close to lossless (a = 1.00026) where the recorded run fitted a = 1.00225,
and the stage-1 block bench reproduced the recorded run's figure only with
ngspice's device bypass (``doc/failures/sine-run-model-gap.rst``). Taken
again without bypass, the same circuit decodes 81.98 dB at code 120, 1.92 dB
under the model's mean and inside its range of 79.86 dB to 89.81 dB over
thirteen stage-1 DAC gains within 3e-4 (a noise-free record is tonal, so a
single one moves by several dB for such a change), and about 3 dB over the
ideal stages at that code, whose optimum lies at code 124. The runs took 5339 s (with bypass, commit
8fbf62c) and 6260 s (without, commit f953145) of CPU time on differently
loaded machines.

2.4 Other records
-----------------

- Stage-1 offset over 30 mismatch samples (``make offset-record``), before
  and after the sizing, with its contributors: ``doc/stage1-offset.rst``.
- Crossings of supply, temperature and passives (``make crossings``):
  ``doc/crossings.rst``.
- Design failures, each with its cause and fix: ``doc/failures/``.
