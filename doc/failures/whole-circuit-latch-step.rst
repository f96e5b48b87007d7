A long time step lets the comparators' latches change state in P2
=================================================================

Failure
-------

The recorded sine run (``make sine-run``, -6 dBFS, 1024 fs1 cycles at tt,
extracted ota1 and int1, Gear with KLU and bypass, commit e787412) decoded
42.0 dB, the SNDR of v1 alone (41.7 dB), with no g code doing better than
42.1 dB. The decision count at the strobes was 1 for cmp1 and 25 for cmp2.
From fs1 cycle 258 on, 30 of the 1024 stage-1 steps fell short of
b1 (u - v1) by 0.05 FS, always in the direction of the DAC term, that is
one tenth of the DAC charge lost. The same deck with KLU alone (no bypass)
showed 7 such cycles between cycles 250 and 330, and Gear alone 8, so
neither bypass nor KLU is the cause.

Cause
-----

A copy of the deck that saved the full waveforms from cycle 250 showed the
mechanism in cycle 258. With cmp1 in reset and its SR latch holding v1 = -1,
the time step had grown to 106 ns to 118 ns, the default limit being the
122 ns output grid. At the clock edge that ends the cycle, where the time
step is cut back, the solution came out with the latch in its other state:
V1 rose and D1B fell within 0.5 ns, while P2 was still on, so the bottom
plates of Cs1 followed the swapped references and the top plates, left
floating when the early phase fell, were driven to -0.17 V and 1.17 V. When
cmp1 was strobed 15 ns later it decided -1 again, so the decision count at
the strobe saw nothing, but part of the DAC charge had gone. The latch has
no input that could move it in that instant; the state change belongs to
the long step, not to the circuit.

Fix
---

The whole-circuit decks (``top_dc``, ``sine_run`` and the recorded runs of
``benches/records.toml``) limit the time step to 10 ns, the other benches
that hold a comparator already ran with limits of 20 ns or less. ``top_dc``
prints ``stage1_step_misses``, the fs1 cycles whose stage-1 step is off its
equation by more than 10 mV of x1, which is the project row
``stage1_steps`` of zero at every corner, and the sine run prints the same
count. With the limit, the sine run of commit 8fbf62c counted no decision
and no stage-1 step off by more than 10 mV and decoded 62.6 dB (64.9 dB at
the best code), and its CPU time rose from 4684 s to 5339 s; the eight CI
runs of ``top_dc`` rose by about 3%.

Runs
----

``make sine-run`` on commit e787412 and three copies of its deck, run by
ngspice outside signoff in ``build/dbg/flip/``: with KLU and bypass to cycle
262 (full waveforms from cycle 250), with KLU alone and with Gear alone to
cycle 330.
