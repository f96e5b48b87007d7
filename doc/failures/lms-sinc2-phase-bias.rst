LMS zero crossing moved with the decimation phase
=================================================

Failure
-------

A behavioural sign-sign LMS on sinc2-decimated first differences over 16
fs1 cycles was run on ideal stages at u = 0 with 0.375 FS of dither from
the LFSR, no stage-1 offset, and the interstage gain set for an optimum at
code 218. The zero of the mean sign product lay between codes 202 and 222
over eight phases of the decimation against the fs1 cycle. Over 32 fs1
cycles it lay between 209 and 218.

Cause
-----

At zero input the dithered stage 1 leaves strong tones above the band. The
first zero of a sinc2 response is not deep enough to keep them out of the
decimated differences, so the sign of the product depends on where the
windows fall against those tones, and the median of the sign product is no
longer the in-band optimum.

Fix
---

The decimator is sinc3 over 16 fs1 cycles (64 ticks). The zero then lies
between 215 and 219 in the same case, and within 3 codes of the predicted
code at every phase tried for an optimum 28% above, at and 28% below the
start code's g, with and without 0.78% FS of offset. The logic's sequence
ends within 2 codes of the best code of a -6 dBFS sine in every case of the
LMS bench.

Runs
----

Mean sign product over 16384 fs1 cycles at fixed codes, four decimation
phases, sinc2 and sinc3 at 16 and 32 fs1 cycles; then the schedule of the
logic on the eight cases of ``benches/lms.py``.
