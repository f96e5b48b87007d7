ota1 gain at the swing edges in hot corners
===========================================

What failed
-----------

The draft ``antrate_ota1`` lost gain at 0.9 V differential output (0.45 V
and 1.35 V a side). At ss, 1.7 V, 85 C it gave 62.4 dB there, and at ff,
1.9 V, 85 C 65.9 dB, against 66 dB over the swing. Mid-scale gain was
68 dB to 71 dB.

Cause
-----

Two things shared the blame. At 1.35 V and 1.7 V only 0.35 V is left for the
top source and its cascode, and the weak diode ``XMB6`` (l = 10 um) put
0.28 V on the source and 0.08 V on the cascode, which left saturation. On
the folding node the input pair (l = 0.5 um) had an output conductance of
0.74 uS, twice that of the sink, which capped the cascoded output
resistance near 100 MOhm.

Fix
---

``XMB6`` is l = 7 um (l = 4 um went too far and starved the top source),
and the input pair is l = 1 um at the same width, still in weak inversion
(17 uS at tt). The edge gain is now 68.1 dB to 69.9 dB at every corner,
from a DC sweep of the amplifier alone in the run folder.

Runs
----

Schematic figures from a stand-alone DC sweep of the amplifier at every corner, run by hand on 2026-12-23. That sweep is not a project bench, and no row reads it.
