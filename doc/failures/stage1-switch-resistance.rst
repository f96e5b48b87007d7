Mid-rail switches too resistive at ss_cold
==========================================

What failed
-----------

The first int1 and hold used standard-threshold transmission gates
(nfet w = 1 um, pfet w = 2 um, l = 0.15 um). At ss, 1.7 V, -20 C a gate
measured 189 kOhm at 0.9 V against the 20 kOhm allowed. The input path of
int1 and both gates of the hold carry mid-rail signals.

Cause
-----

Near 0.9 V both devices of a gate sit close to threshold at 1.7 V and
-20 C in the slow corner, so neither conducts well.

Fix
---

Those gates use the low-threshold devices (nfet_01v8_lvt w = 1 um,
l = 0.15 um, pfet_01v8_lvt w = 2 um, l = 0.35 um), which measure at most
9.5 kOhm over 0.4 V to 1.4 V at the same corner. The reference switches
(0.5 V and 1.3 V, at most 4.5 kOhm) and the top-plate switches (near 0.5 V)
stay standard. The CMFB gates also stay standard, because each charges only
100 fF over a whole phase (about 20 ns at 189 kOhm).

Runs
----

Schematic figures from stand-alone sweeps of one transmission gate at the slow and cold corner, run by hand on 2026-12-23. They are not a project bench.
