ota2 gain short of 66 dB
========================

What failed
-----------

The first cut of ota2 gave 65.5 dB of differential gain at tt in
``benches/ota2_loop.sp``.

Cause
-----

The input pair (pfet_01v8_lvt, w=4 l=0.5) and the sinks (w=2 l=2 at 0.17 V
of drain voltage) loaded the fold nodes with about 0.76 uS, so the nmos side
of the output resistance was only about 180 MOhm.

Fix
---

The input pair was made w=16 l=1, the sinks l=4 and the nmos cascodes l=2.
The VNC diode was lengthened from l=12 to l=20, which gives the sinks 0.24 V.
The gain is now 74 dB at tt, ss_cold and ff_hot.

Runs
----

Schematic figures from ``benches/ota2_loop.sp`` under ``signoff sim`` at tt, ss_cold and ff_hot on 2026-12-23.
