SNDR measurement reads a record of any shape
============================================

Failure
-------

``model.spectrum.sndr_db`` accepts a two-dimensional array. A column of
256 samples returned -23.4 dB instead of failing, a record of two columns
stopped with a plain ``ValueError`` from numpy, and a column of 65536
samples tried to allocate a 65536 by 65536 array (32 GiB).

Cause
-----

The record is checked for its length and for finite values only. The Hann
window is a vector of ``len(y)`` samples, so numpy broadcasts it against a
column into a square array, and the FFT then runs along the wrong axis.

Fix
---

``sndr_db`` raises ``SpectrumError`` unless ``y.ndim == 1``, ahead of the
length check. ``tests/test_spectrum.py`` keeps the two small shapes as
``test_record_of_wrong_shape_fails``.

Runs
----

The three shapes above were passed to ``sndr_db`` with a coherent tone
before the fix. With the fix the test passes.
