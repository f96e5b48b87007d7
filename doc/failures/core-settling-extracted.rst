.. ---------------------------------------------------------------------------
.. core-settling-extracted.rst : extracted core settled too slowly
.. ---------------------------------------------------------------------------

Extracted core settles too slowly at ss_cold
============================================

What failed
-----------

The drawn core missed the 1.6 us settling limit at ss_cold on its own
extraction: 1.651 us, against 1.263 us for the schematic at the same
corner, with ota1 at its reduced-offset sizes (XMI 48/2, XMS 20/4,
XMN 12/6). The other corners passed (tt 1.148 us, ss_hot 1.261 us, ff_hot
0.805 us).

Cause
-----

Two things slowed the drawn core. The extraction puts about 105 fF on each
summing node and about 175 fF on each output, where the schematics
estimated 5 fF and 15 fF. The summing nodes carry the met4 column tracks
over the array, and the outputs carry the bottom plates of Ci1 and Cc
(bottom-plate parasitic, by design) and their met2 column tracks. In
addition, the drawn ota1 ran on less current than its schematic (5.53 uA
against 6.07 uA at tt), because its reference diode was split into fingers
that fall in another model bin. That second fault has its own note
(core-ota1-mirror-bins). How the lost time divides between the two was not
measured.

Fix
---

ota1's tail and folded branches carry 1.5 times their former current, which
raises both the slew current and the input pair's gm:

1. The tail units ``XMT1`` and ``XMT2`` are w = 12 um (3 uA in all against
   the 1 uA reference ``XMP0``).
2. The top sources ``XMS1`` and ``XMS2`` are w = 30 um at l = 4 um
   (1.5 uA each), which is also the slew current a side.
3. The sinks ``XMN1`` and ``XMN2`` are w = 18 um at l = 6 um (3 uA each),
   so that their current density stays that of the common-mode replica
   ``XMR2`` (w = 3 um, l = 6 um, about 0.45 uA), which is unchanged.

The layout now draws the reference and tail devices as single fingers, so
that the drawn mirrors copy the schematic's ratios. The summing-node and
output wiring was left as drawn, because the circuit change alone gives
enough margin.

The cost is about 1.8 uA of supply current (ota1 7.90 uA against 6.07 uA
in the schematic at tt) and about 2.5 dB of ota1's gain. The drawn ota1's
gain at 0.9 V differential output (0.45 V and 1.35 V a side) is now 68.0 dB
at its worst corners (ss_hot and ff_hot), against the 66 dB that the
in-band budget assumes. At the end of the largest step the common mode of
x1 sits 18 mV below VCM at tt and 31 mV above it at ss_cold (extracted),
against 13 mV below and 21 mV above for the former schematic. The offset
record over 30 samples at tt gives a three-sigma stage-1 offset of 6.2 mV
(0.78% FS) on the schematic, against 0.83% FS before.

Results
-------

The table below gives the settling time to 0.1% at the largest step
(u = -0.9, v1 = +1), in microseconds.

=================================  =======  =======  =======  =======
Core                               tt       ss_cold  ss_hot   ff_hot
=================================  =======  =======  =======  =======
Former sizes, extracted            1.148    1.651    1.261    0.805
Former sizes, schematic            --       1.263    --       --
Currents x1.5, extracted           0.899    1.302    0.984    0.628
Currents x1.5, schematic           0.604    0.898    --       --
Single-finger mirrors, extracted   0.800    1.133    0.893    0.571
=================================  =======  =======  =======  =======

The last row has both the current increase and the single-finger mirrors.
ota1's loop margins after the fix, with ota1 and int1 extracted, are given
below (worst of the three load states).

==================================  =======  =======  =======
Figure                              ff_hot   tt       ss_cold
==================================  =======  =======  =======
Differential phase margin (deg)     79.0     80.2     81.0
Common-mode phase margin (deg)      79.9     79.8     78.2
DC gain, mid-scale (dB)             70.5     72.4     73.4
==================================  =======  =======  =======

Runs
----

Extracted figures after the fix are from ``signoff run
signoff/antrate_core.toml`` (build/signoff/antrate_core/spec), which also
passed DRC, LVS and the area goal (13210 um2, 117.8 um by 112.2 um). The
intermediate and schematic figures are from ``core_settle``, or a copy of
it that also prints the common mode of x1, run alone at one corner with
``signoff sim`` on a copy of the same configuration (``--schematic`` for
the schematic rows). The loop figures are from the ``ota1_loop`` bench of
signoff/antrate.toml at each corner, run the same way, where ota1 and int1
are simulated as extracted leaves. ``int1_settle`` at ss_cold gives
1.133 us on the same leaves. The figures of the former sizes at tt, ss_hot
and ff_hot are those of the first signoff run of the drawn core. The gain over the swing is from a DC
sweep of ota1 alone with an ideal common-mode servo, a scratch deck that is
not a project bench. The offset is from the ``offset1`` bench of
benches/offset.toml, 30 samples at tt (seeds 1 to 30).
