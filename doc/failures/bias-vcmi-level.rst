VCMI above its target
=====================

Failure
-------

The first VCMI branch, a diode-connected nfet_01v8 (2 um by 2 um) under a
48 kOhm res_high_po segment at 0.5 uA, gave 0.66 V at tt against about 0.5 V.

Cause
-----

The standard-threshold diode needs about 0.62 V of gate voltage at 0.5 uA.

Fix
---

The diode is now an nfet_01v8_lvt of 4 um by 2 um. VCMI is 0.48 V at tt,
0.52 V at ss_cold and 0.44 V at ff_hot.

Runs
----

Schematic figures from ``benches/bias_start.sp`` (``vcmi_v``), under ``signoff sim`` at tt, ss_cold and ff_hot on 2026-12-23. The CI run of the same day printed the same levels.
