int2_read started from a false operating point
==============================================

What failed
-----------

The first run of ``benches/int2_read.sp`` gave droop ratios from 0.87 to
0.95 and settling errors of 2% to 6%.

Cause
-----

CMC and the summing nodes of int2 have no DC path. The operating point left
CMC near 0 V and both ota2 outputs at VDDA, and the switched-capacitor CMFB
was still pulling the output common mode down through all four reads. A
second error came from taking the settled x2 on the falling edge of P1_2,
where the reset of cmp2 kicks its inputs.

Fix
---

The bench now sets CMC, the outputs and the summing nodes to their nominal
levels with ``.ic``. It also takes x2 10 ns before the clock edge that ends
each P1_2. In a 20-cycle piece of the whole-circuit deck (``top_dc`` at
tt, from its own operating point) the output common mode of stage 2 sat at
0.873 V from the second cycle on, 27 mV under VCM, while that of stage 1
started railed and came back within 35 mV of VCM after 10 fs1 cycles,
inside the 16 cycles that the decode discards.

Runs
----

Schematic figures from ``benches/int2_read.sp``, run by hand at tt on 2026-12-23.
