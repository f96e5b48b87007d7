Clock generator non-overlap too short
=====================================

Failure
-------

The first cut of ``antrate_clkgen`` gave 1.5 ns to 1.8 ns of non-overlap
between P1 and P2 at tt, below the 5 ns needed at ff_hot.

Cause
-----

The two delay inverters in each phase had a 1.0 um channel, which adds only
about 0.6 ns each, so the NOR loop delay set the gap.

Fix
---

The delay inverters now have a 3 um channel. The gap is 8.0 ns to 8.8 ns at
tt, 6.6 ns at ff_hot and at most 10.9 ns at ss_cold, and the early phases lead
by 4.7 ns to 6.5 ns.

Runs
----

Schematic figures from ``benches/clkgen_check.sp``, run by hand at tt, ff_hot and ss_cold on 2026-12-23, with 150 fF (fs1) and 50 fF (fs2) on each output.
