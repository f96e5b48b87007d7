Comparator block bench stopped on a weak dither
===============================================

Failure
-------

With the planted fault ``dither_pair_length`` (cmp1's dither pair 5 um
long), the model's comparator bench stopped with "a threshold lies outside
its search window", so the model printed no SNDR and the fault would have
counted as a crash, not a catch.

Cause
-----

The bisection for cmp1's dithered threshold searched -0.45 V to -0.15 V
only, around the designed 0.3 V step. A pair that moves the threshold by
less than 0.15 V left the window.

Fix
---

The dithered threshold is searched from -0.75 V to 0.05 V, so that any step
from none to beyond the row's 0.38 V is measured. The fault then gives a
step under 1 mV, the model's calibration ends at code 0 and ``sndr_peak``
falls to 64.4 dB at tt.

Runs
----

``signoff sim signoff/antrate.toml model --corner tt`` on a patched copy,
before and after the wider window, and the fault run of the CI.
