Bias start-up branch stays on
=============================

Failure
-------

In the first cut of ``antrate_bias`` the start-up node ST sat at 0.58 V in the
running state, the injector kept pulling PB down, and the core ran at 0.37 uA
instead of 0.25 uA.

Cause
-----

The pull-up of ST was a stack of three 0.42 um by 10 um PMOS devices with
their gates on VSSA. It sourced about 0.4 uA, more than the detector XMS2 could
sink at the live NB level.

Fix
---

The gates of the pull-up stack are tied to VCMI. In the dead state VCMI is at
VSSA and the stack pulls ST up as before. Once the core runs, VCMI rises to
about 0.5 V, the stack nearly turns off, and XMS2 holds ST within 45 mV of
VSSA at tt, ss_cold and ff_hot.

Runs
----

Schematic figures from ``benches/bias_start.sp`` and a stand-alone operating-point deck of the cell, run by hand at tt, ss_cold and ff_hot on 2026-12-23.
