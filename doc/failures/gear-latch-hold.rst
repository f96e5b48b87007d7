Gear holds a StrongARM latch between the rails
==============================================

Failure
-------

At ff, -20 C and 1.9 V, the current part of ``benches/cmp_check.sp`` left
both latch outputs at 0.915 V and 0.917 V for the whole 1.95 us strobe, with
10 mV at the input. The comparator never toggled and drew 28.8 uA against
0.035 uA. In ``benches/idd.sp`` at tt, cmp2 sat between the rails for one
or two whole strobes (476 ns to 957 ns in the last eight fs1 cycles).

Cause
-----

The latch is held numerically, not by the circuit. Gear's formula damps a
growing mode once the time step is a few times the mode's time constant, and
a latch near balance changes slowly enough for the step to grow that far.
The same run with the step held to 0.2 ns toggled every cycle. In the
threshold search a 0.1 ns step gave a hysteresis of -3.8 mV at the same
corner and a 10 ps step -0.006 mV.

Fix
---

``benches/cmp_check.sp`` holds the step to 20 ps in the threshold search
and 0.2 ns in the current run, and its figures at the corners were taken
again. The whole-circuit decks cannot afford such a step: ``benches/idd.sp``
stopped at 13 fs1 cycles with "timestep too small" when held to 0.2 ns. That
bench therefore prints how long each latch spent with both outputs low
(``latch1_mid_ns``, ``latch2_mid_ns``), and a long figure there means that
``idd_ua`` carries up to about 1 uA of latch current that the circuit does
not draw.

Runs
----

Schematic figures from ``benches/cmp_check.sp`` and ``benches/idd.sp`` at
ff_cold_hv and tt through ``signoff sim``, and from copies of their decks
with other step limits.
