Stage-1 fit residual dropped from the model
===========================================

Failure
-------

The stage-1 block bench fitted 9 steps with 4 unknowns and printed a
residual of 1.5e-4 FS a step at tt, which no part of the model used.

Cause
-----

It was not known whether the residual was numerical or the circuit's, and
9 steps could not tell.

Fix
---

The bench runs 40 cycles. Terms in (u - v1)^2 and (u - v1)^3 join the fit
where their t statistic reaches 3, and what is left enters x1's update as
white noise with the rms of the fit's degrees of freedom. Every model run
takes the fit at the default tolerance alone. The ``stage1_tolerances``
bench of ``benches/records.toml``, which CI does not run, fits the same
bench at the default tolerance and at reltol 1e-5 side by side.

Runs
----

The table below is from ``signoff sim benches/records.toml
stage1_tolerances --corner tt --samples 0`` on the extracted stage-1 core
(ota1 and int1 extracted, the other cells as schematics), and from the same
command with ``--schematic``. Each difference is the fit at reltol 1e-5
less the one at the default tolerance.

================  ==========  ==========  ==========  ==========
Figure            Extracted   Difference  Schematic   Difference
================  ==========  ==========  ==========  ==========
a                 1.000607    -1.075e-5   0.999901    -2.081e-5
b                 0.5009968   -2.16e-6    0.4997939   -9.4e-7
c                 0.5014497   -1.27e-6    0.4997938   -9.5e-7
k (FS)            -2.917e-4   3.10e-6     -3.84e-6    3.87e-6
rms (FS)          1.545e-4    4.9e-7      1.070e-5    -9.25e-6
white rest (FS)   1.631e-4    +0.32 %     1.129e-5    -86.5 %
================  ==========  ==========  ==========  ==========

On the extracted core the two tolerances agree within 1.1e-5 in a and
0.32 % in the white rest, so the rest is the circuit's. Neither term in
u - v1 reaches a t of 3, and the model carries 1.63e-4 FS of white error in
x1 (model bench at tt). A term in x1^3 would take the rms to 1.44e-4, which
may point to a gain change over the swing beyond the amplifier's DC
transfer. The model does not carry it.

On the schematic a moves by 2.1e-5 and the white rest falls from 1.13e-5 FS
to 1.53e-6 FS at reltol 1e-5, so the schematic's rest at the default
tolerance is numerical. It lies 26 dB below the stage-1 kT/C at tt, and
the model bench runs on the extracted core.

The bench took 29.5 s of CPU at the default tolerance and 87.8 s at
reltol 1e-5 on the extracted core, and 19.5 s and 70.6 s on the schematic.
