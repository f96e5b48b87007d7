LMS landing moves with the start frame at the high end of the span
==================================================================

Failure
-------

The LMS bench runs every case from start frames 2 to 9, each with the
release of the reset at another phase of the fs1 cycle, and the span cases
at -35%, -30%, +30% and +35% of the start code's g with stage-1 offsets of
0, 0.5, 1 and 3 sigma of each sign. The RTL and ``model/lms.py`` agree in
every run. 17 of the 288 runs end more than 3 codes from the best code, and
the bench lists each of them as a miss.

The misses gather at the high end of the span. The low end (-35% to -27%)
lands within 3 codes of the best code from every start frame. The table
gives the cases without offset (Icarus, ``benches/lms.py``, start frames 2
to 9).

========================== ========= ============== =====================
Case                       Best code Landed codes   Runs beyond 3 codes
========================== ========= ============== =====================
+27%, no offset            220       218 to 226     2 of 8
+30%, no offset            233       220 to 236     5 of 8
+35%, no offset            249       235 to 251     3 of 8
========================== ========= ============== =====================

With an offset the misses are 4 or 5 codes off (7 of the 224 runs with an
offset, at 0.5 to 3 sigma).

Cause
-----

With no offset and no input, the ideal stage 1 keeps x1 on a lattice of b1
steps (0 and +-0.5 FS). The dither decides only when x1 is 0, so it acts on
every other decision, and no step or pattern of the dither can move x1 off
the lattice. Stage 2 then sees a handful of input levels and settles into
patterns. The first differences of the decimated words carry slow tones
instead of noise, and the median that the sign-sign loop finds drifts by
several codes from one stretch of the run to the next. An offset breaks the
lattice, and a real stage 1 always has one.

The trajectories show how the start frame moves the result. At +30% without
offset the code sits during the 1 and 1/2 code gears at 221 to 223 from
frames 4 and 6, at 215 to 219 from frames 8 and 10, and at 235 to 240 from
frames 3 and 7, against a best code of 233. The last gear, 65 updates at
1/4 code, can move the code by 16 codes at most. From frames 6 and 8 at
+35% it ends while the code still climbs, by 7 and 6 codes over that
gear.

The median of the sign product over the whole run, which no sequence of
this length can beat, shows the same split. Over 202 runs of
``model/lms.py`` (11 mismatches from -35% to +35%, offsets of 0 and +-3
sigma, dither steps of 0.22 V, 0.30 V and 0.38 V, two start cycles) it lies
within 2.7 codes of the best code in every run with an offset and within
4.1 codes in the runs without. 3 codes from every start frame is out of
this algorithm's reach.

Cost of a landing
-----------------

A landing is judged by what it costs the SNDR at the peak level. The table
gives the loss against the best code (121) at -0.92 dBFS, as means of 8
records, with the parameters of the model run at tt and a noise seed of 1.

=========================== ============ ============
Codes from the best code    Loss below   Loss above
=========================== ============ ============
3                           0.10 dB      0.06 dB
5                           0.24 dB      0.19 dB
8                           0.58 dB      0.49 dB
10                          0.86 dB      0.76 dB
14                          1.53 dB      1.41 dB
=========================== ============ ============

The model calibrates from 8 start frames at every corner and reports the
loss of its worst landing (``cal_loss_db``, at most 0.5 dB). At tt the
eight frames landed at 119 to 124 against a best code of 121, a loss of
0.059 dB (model, tt, sample 0).

Tries
-----

The sequence was designed on the 202 runs above. The sequence before that
(sinc3 over 16 fs1 cycles, gears of 32 updates from 8 codes to 1/8 code)
gave an rms error of 1.26 codes with an offset and 3.03 codes without, with
15 runs beyond 3 codes (up to 8), all without an offset. The table lists
each change and its result.

========================================================= ===================================================
Change                                                    Result
========================================================= ===================================================
sinc3 over 32 fs1 cycles, 64 gear schedules               best 9 runs beyond 3 codes, rms 1.71 codes
sinc3 over 64 fs1 cycles, 33 gear schedules               best 12 runs beyond 3 codes, rms 2.4 codes
sinc2 over 16 to 64 fs1 cycles                            whole-run median up to 16 codes off
Sum of each fs1 cycle, then sinc3 at fs1                  whole-run median rms 2.4 codes, twice sinc3 at fs2
Reference from the v1 path instead of the d path          7 runs beyond 3 codes instead of 9, about 5 more bits a register
Mean of the code over the last 32 or 64 updates           12 to 18 runs beyond 3 codes
Sign-data and weighted-median estimates                   whole-run rms 1.32 and 1.46 codes against 1.20
Dropping 3 to 6 low bits of the d path                    runs without offset up to 11 codes off
========================================================= ===================================================

The retunes below were then scored on the bench's 36 cases from start
frames 2 to 11 (360 runs each of ``model/lms.py`` on the streams of
``model/ideal.py``), within the 4096 fs1 cycles. Every one ends 4066
cycles after the release at the latest. Each column gives the runs beyond 3
codes and the worst distance in codes, for the span cases without offset
(40 runs), with 0.5 or 1 sigma (160), with 3 sigma (80), and the other
cases (80).

================================================ ========== ========== ========== ==========
Sequence                                         No offset  0.5, 1 s   3 s        Other
================================================ ========== ========== ========== ==========
As built (16, 10, 10, 10, 10, 65 updates)        10, 14     6, 5       1, 5       3, 10
Shorter middle gears, 73 at 1/4 code             13, 18     6, 5       2, 5       2, 11
Last gear at 1/2 code, 75 updates                12, 11     13, 6      4, 5       5, 9
1/8 code accumulator, 30 at 1/4, 35 at 1/8 code  10, 16     2, 4       1, 5       3, 11
8 updates at 16 codes, then 8 at 8 codes         12, 15     3, 4       2, 5       1, 7
1/8 code accumulator and 16-code start           11, 17     1, 5       2, 6       1, 7
No wait, 67 updates at 1/4 code                  10, 21     9, 4       1, 5       5, 11
Dither step 0.38 V                               10, 14     6, 5       0, 3       3, 10
Dither step 0.22 V                               10, 14     6, 10      0, 3       3, 10
LFSR seed 0x0001 instead of 0x2B6D               11, 23     5, 4       2, 5       2, 4
================================================ ========== ========== ========== ==========

The dither's step leaves the runs without offset unchanged, as the lattice
predicts. The other changes trade misses between the groups by about as
much as a new LFSR seed does, so none of them narrows the spread by more
than the draw of the pattern.

Fix
---

The sequence stays as built. The decimator is sinc3 over 32 fs1 cycles
(128 ticks), and the step falls from 8 codes over 16 updates through 4, 2,
1 and 1/2 code over 10 updates each to 1/4 code over the last 65. The
sequence ends 4066 fs1 cycles after the release of RST_N at the latest.
The bench lists every run beyond 3 codes as a miss, which does not fail it,
and the landing is held to its SNDR cost by the model's ``cal_loss_db``.

Runs
----

``benches/lms.py`` through Icarus, start frames 2 to 9; the retunes with
the bit-true copy on the streams of ``model/ideal.py``, start frames 2 to
11; ``benches/model_run.py`` at tt, sample 0, for the codes of the start
frames, and the same sweep at the peak level for the cost of a landing.
