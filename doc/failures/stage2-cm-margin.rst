ota2 common-mode margin in the read phase
=========================================

What failed
-----------

The common-mode loop of ota2 had 55.2 deg of phase margin at ss_cold in the
read phase (P1_2). Cutting Cc and Cr from 25 fF to 15 fF only raised it to
59 deg.

Cause
-----

In P1_2 the summing nodes float, so the output common mode carries almost
no load. With the whole of each sink on CMC, the common-mode crossover
reached 13 MHz, close to the fold-node pole.

Fix
---

Each sink was split into two halves. One half is driven by CMC and the
other by CMREF, the replica that already sets the nominal CMC level. This
halves the loop gain and adds no bias current. The worst common-mode margin
is now 70 deg at ss_cold and 72 deg at tt.

Runs
----

Schematic figures from ``benches/ota2_loop.sp`` under ``signoff sim`` at ss_cold and tt on 2026-12-23.
