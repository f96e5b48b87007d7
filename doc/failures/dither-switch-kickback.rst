Dither step short through minimum switches
==========================================

Failure
-------

With ``antrate_dither`` built from minimum transmission gates
(nfet 0.42 um, pfet 0.84 um), ``benches/dither_run.sp`` measured a
threshold shift of 0.283 V a sign at tt. ``benches/cmp_check.sp``, which
drives the same dither levels (0.8 V differential) from ideal sources
through 1 kOhm, measured 0.304 V at tt.

Cause
-----

The static levels at cmp1's dither inputs were exact (0.800 V). The strobe
kicks the dither gates through the pair's gate-drain capacitance while the
latch decides, and minimum switches let DITHP and DITHN move with it.

Fix
---

The four reference switches are 2 um (nfet) and 4 um (pfet). The step is
then 0.302 V a sign at tt. The VCM switches stay minimum, because with the
dither off both sides see the same kick.

Runs
----

``signoff sim`` of ``dither_run`` at tt with each cell, and of
``cmp_check`` at tt, with mismatch off.
