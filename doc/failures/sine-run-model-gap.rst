Model and transistor sine run 18 dB apart
=========================================

Failure
-------

The model, with its block parameters taken at tt on the same extracted
ota1 and int1 and the same input, decodes 83.1 dB at code 120 where the
recorded transistor sine run (-6 dBFS, 1024 fs1 cycles after 16) decodes
64.8 dB from the same Python combiner. The gap is far beyond the 3 dB that
the model may leave unexplained.

Cause
-----

Part of the gap is numerical. The recorded run integrated with
``.options method=gear klu bypass=1``. The stage-1 block bench (ota1, int1,
hold and cmp1 with a fixed decision pattern, 12 fs1 cycles) fits the
update x1(n+1) = a x1(n) + b u(n) - c v1(n) + k as in the table below.

=============================  ========  ========  ========  ==============
Options                        a         b         c         residual (FS)
=============================  ========  ========  ========  ==============
gear, reltol 1e-4              1.00026   0.50106   0.50136   1.18e-4
gear                           1.00026   0.50101   0.50131   1.19e-4
gear, bypass=1                 1.00143   0.50203   0.50373   2.51e-4
gear, klu, bypass=1            1.00183   0.50166   0.50392   2.00e-4
recorded sine run              1.00225   0.50136   0.50199   2.25e-4
=============================  ========  ========  ========  ==============

Device bypass alone moves a above 1 and doubles the residual, and KLU
changes nothing. The circuit's own stage 1 is close to a lossless
integrator (ota1 at 72.5 dB mid-scale and 71.4 dB at 0.9 FS). The model
with the recorded run's fitted stage-1 update, and with that fit's residual
replayed cycle by cycle, decodes 72.4 dB and 72.2 dB. The last 7 dB are not
explained. The recorded stage-2 update (x2 against the held value and v2)
fits 0.451 and 0.500 with a residual of 5.4e-4 FS a tick, which the model's
stage 2 does not reproduce, and that run's stage 2 ran under the same
bypass.

Fix
---

The whole-circuit decks (``top_dc`` and ``sine_run``) integrate with Gear
and KLU and without device bypass. The sine run taken again that way on
the same commit (f953145) decodes 81.98 dB at code 120 and 82.21 dB at its
best code 119, with no decision and no stage-1 step off. The model on its
input gave 83.13 dB at code 120 with the first stage-1 block bench (2 ns
step limit) and 85.95 dB with the later one (5 ns), whose gains differ by
1e-4. A noise-free record is tonal, so the comparison is made against the
model's mean over thirteen stage-1 DAC gains within 3e-4 of the measured
one: 83.90 dB, with a range of 79.86 dB to 89.81 dB, 1.92 dB over the
transistors. The last 7 dB that the model could not explain were bypass
too.

Runs
----

``python3 -m benches.model_vs_sine`` on the recorded run at tt, the
stage-1 block bench (benches/blocks/stage1.sp) run by hand at tt with each
set of options in the table, and ``make sine-run`` with Gear and KLU.
