Stage-1 pole of the drawn core dropped from the model
=====================================================

Failure
-------

The stage-1 block bench fits x1(n+1) = a x1(n) + b u(n) - c v1(n) + k with
a = 1.00061 at tt and 1.00073 at ff_hot on the extracted core (model bench
runs below) and 0.99990 on the schematic (``stage1_tolerances`` record at
tt), while the model set ``stage1_pole`` to 1 at every corner.
The model therefore had no pole above one where the transistors have one.

Cause
-----

The fitted a holds ota1's finite-gain leak, which the model adds apart
through ota1's error polynomial. The pole was set to 1 so that the leak
would not count twice, and with it the part of a beyond the leak was lost.

Fix
---

``blocks.carried_pole`` steps the model's own stage 1 on the bench's input
and decision pattern, fits it as the bench is fitted, and moves the pole
until the model's a equals the bench's. The leak over the bench's swing,
with every term of the error polynomial, thus stays out of the pole. The
simulator and this replay share one stage-1 update
(``modulator.stage1_next``). ``tests/test_model.py`` holds the model's a
to the fitted one within 1e-6 and the pole to the hand formula of a linear
leak, where a doubled leak or a slipped sign moves a by 1.25e-4 or more.

Runs
----

The figures below come from the model with its block benches on the
extracted stage-1 core (ota1 and int1 with their extracted wiring
capacitance, the other cells as schematics). Each row is one run of
``signoff sim signoff/antrate.toml model --corner CORNER --samples 0`` at
the corner named, and e1 is the linear term of ota1's error polynomial.

=======  ==========  ==========  =============  ============
Corner   Fitted a    e1          Carried pole   sndr_peak_db
=======  ==========  ==========  =============  ============
tt       1.00061     2.360e-4    1.00073        79.49
ss_cold  1.00052     2.922e-4    1.00066        80.71
ss_hot   1.00056     1.806e-4    1.00065        79.93
ff_hot   1.00073     2.224e-4    1.00084        78.26
=======  ==========  ==========  =============  ============

Stepped on the bench's pattern with the parameters that the tt run printed,
the model's own fit gives a = 1.00061, and b and c within 5e-6 of the
bench's. Swept again on each run's printed parameters at its own code, the
model with the pole set back to 1 is compared below. The rerun comes
within 0.16 dB of the printed peak, the printed parameters being rounded
to six digits.

=======  ====  ==================  ==================  ===================  ===================
Corner   Code  Peak, carried pole  Peak, pole at 1     -40 dBFS, carried    -40 dBFS, pole at 1
=======  ====  ==================  ==================  ===================  ===================
tt       124   79.50 dB            79.68 dB            33.55 dB             36.65 dB
ss_cold  121   80.55 dB            80.59 dB            35.88 dB             40.81 dB
ss_hot   117   80.07 dB            80.34 dB            34.74 dB             39.66 dB
ff_hot   121   78.11 dB            78.67 dB            32.19 dB             38.11 dB
=======  ====  ==================  ==================  ===================  ===================

The pole costs 0.04 dB to 0.56 dB at the peak level and 3 dB to 6 dB at
-40 dBFS, where stage 1's idle tones fall in band and the pole lets them
through the cancellation.
