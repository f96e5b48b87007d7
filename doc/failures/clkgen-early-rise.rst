Early phase rises with no non-overlap
=====================================

Failure
-------

Under its real switch loads, each clock generator turns the early phase of
the next phase on only 0.13 ns to 0.41 ns after the late phase of the ending
phase has turned off, at every corner. The shortest gap is P1 (or P1B, its
pmos gate) against P2E, and P2 against P1E. The late pair P1 and P2 keeps
6.3 ns to 10.7 ns.

Cause
-----

P2E is the NOR output N2 through two inverters, and the NOR is fed by the
late P1. P2E therefore rises three gate delays after P1 falls, while the
delay line that makes P2 late also delays its rising edge. For a short time
the bottom plate of Cs1 is still on the input while its top plate joins the
summing node, so bottom-plate sampling is lost. The same holds for Cs2 and
the hold in stage 2.

Fix
---

Each early phase is driven from a NAND of the NOR output and the end of the
delay line (D1C, D2C). The early phase then falls at once, as before, and
rises only with its late phase. In a patched copy of the generator the
shortest gap is 7.5 ns at tt and 6.3 ns at ff_hot, and the early phase
still falls 4.4 ns to 7.3 ns ahead of the late one.

Runs
----

Schematic figures from ``benches/nonoverlap.sp`` through ``signoff sim`` at
tt, ss_cold, ss_hot and ff_hot, on the committed generator and on the
patched copy.
