ota1 cascode bias diode outside the model bins
==============================================

What failed
-----------

The first draft of ``antrate_ota1`` did not simulate. ngspice stopped with
"could not find a valid modelname" on ``XMB2``, the weak nfet diode that sets
the nmos cascode gate ``VNC`` (w = 0.42 um, l = 25 um).

Cause
-----

The SKY130 nfet_01v8 models are binned, and no bin picked up that width
and length together, so the instance had no model.

Fix
---

``XMB2`` is now w = 0.5 um, l = 20 um, which lies inside a bin and gives
nearly the same ``VNC`` (0.82 V at tt, sinks at 0.18 V against 0.095 V of
saturation voltage).

Runs
----

The error and the VNC level are from a stand-alone operating-point deck of the schematic at tt, run by hand on 2026-12-23.
