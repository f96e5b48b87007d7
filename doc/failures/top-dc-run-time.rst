top_dc ran past its time-out and a looser tolerance gave wrong decisions
========================================================================

What failed
-----------

The first whole-circuit run of ``top_dc`` at the typical corner, started
together with its four mismatch samples, had not finished after 20 minutes
and was stopped by signoff. A 2-cycle piece of the same deck took 16 s of
transient time alone, about 8 s per fs1 cycle, so 144 cycles need about
19 minutes, against the 8 minutes that the plan allows a whole-circuit run.

Raising ``reltol`` to 5e-3 brought the run to 12 minutes, but it decoded
an error of 3.4% FS and a short-window rms of 11.7% FS. With ``reltol`` at
1e-2 a 20-cycle piece showed the trapezoidal rule ringing on the clock
phases and on cmp1's latch nodes, and cmp1 flipping after it had resolved,
so v1 disagreed with the sign of x1 in several cycles. Raising ``chgtol``
to 1e-13 or 1e-12 gave 5 to 40 wrong decisions in 20 cycles, and Gear
integration was no faster at equal accuracy.

Cause
-----

About 110 time points follow each CLK2 edge, with steps of 10 ps to 30 ps
through the clock generators' and comparators' gate transitions, so the
step count is set by the logic edges and not by the quiet settling between
them. Any tolerance loose enough to skip them lets the small latch nodes
ring.

Fix
---

The deck keeps ngspice's default tolerances, with no maximum step. The
bench's time-out is 30 minutes, and the configuration triples every
time-out (patience 3), because eight whole-circuit runs side by side took
2265 s to 2455 s each in CI. With the default tolerances a 20-cycle piece
gave no decision that disagreed with the sign of its integrator, in either
stage. The run time misses the plan's 8 minutes. It is recorded in the
README's results and stands in the pending list.

Runs
----

Schematic runs of ``top_dc`` under ``signoff sim`` at tt on 2026-12-23, and 2-cycle and 20-cycle pieces of its deck run by hand with ngspice 45.
