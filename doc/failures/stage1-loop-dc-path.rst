ota1_loop operating point pulled to the rails
=============================================

What failed
-----------

The first version of ``benches/ota1_loop.sp`` gave no crossing in any load
state. Its operating point had both ota1 outputs at 1.8 V, CMC at 0.22 V and
the summing nodes at 0.12 V instead of 0.5 V.

Cause
-----

The summing nodes and CMC are held only by switched capacitors in the
clocked circuit, so the AC bench gave them DC paths through 1 TOhm
resistors (to VCMI, and from a VCVS copy of the common-mode law to CMC).
Gate and junction leakage of a few picoamperes through 1 TOhm moved those
nodes by hundreds of millivolts, and the amplifier railed.

Fix
---

The DC paths are 1e12 H inductors. They are shorts at the operating point
and open above a few hertz, so the loops stay broken in the AC sweep and the
operating point sits at VCMI and the common-mode rest point.

Runs
----

Schematic operating point from ``benches/ota1_loop.sp`` under ``signoff sim`` at tt on 2026-12-23.
