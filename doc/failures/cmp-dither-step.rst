Comparator dither step too small
================================

Failure
-------

With the dither pair driven from VREFP and VREFN (0.8 V differential), the
draft comparator moved its threshold by only 0.115 V at tt, against the
0.22 V to 0.38 V that the dither needs at every corner.

Cause
-----

The dither pair was a narrow long-channel device (0.42 um by 1.0 um) against
a main pair of 2.0 um by 0.5 um, so its share of the tail current stayed small
even when fully steered.

Fix
---

The dither pair now uses the main pair's length with a width of 0.55 um. With
equal lengths the two pairs track over process and temperature, and the step
stays within the band at all four corners (see ``benches/cmp_check.sp``).

Runs
----

Schematic figures from ``benches/cmp_check.sp``, run by hand at all four corners on 2026-12-23, with mismatch off.
