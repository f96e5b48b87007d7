.. ---------------------------------------------------------------------------
.. core-ota1-mirror-bins.rst : drawn ota1 mirrors short of current
.. ---------------------------------------------------------------------------

Drawn ota1 mirrors copy less current than the schematic
=======================================================

What failed
-----------

The extracted ota1 drew less supply current than its schematic: 5.53 uA
against 6.07 uA at tt with the former sizes. After the tail was widened to
w = 12 um per unit, the drawn tail carried 2.55 uA instead of 3 uA and the
drawn top sources 1.22 uA instead of 1.5 uA, so ota1 drew 6.84 uA against
7.90 uA. LVS passed, because parallel fingers are merged before sizes are
compared.

Cause
-----

The layout split the reference diode ``XMP0`` (w = 8 um) into two fingers of
4 um and each tail unit (w = 12 um) into two of 6 um. SKY130's pfet_01v8
model is binned by finger width (3 um to 5 um, 5 um to 7 um, 7 um and
more), so the drawn reference, the drawn tail and every single-finger
mirror (``XMS``, ``XMB1``, ``XMB3``, ``XMR1``) each took parameters from
another bin than the schematic's devices. A 6 um tail finger copied 1.27
times the current of a 4 um reference finger, where the widths give 1.5.

Fix
---

``XMP0``, ``XMT1`` and ``XMT2`` are drawn as single fingers, so that every
drawn mirror device is 7 um wide or more, in the same bin as the schematic.
The drawn ota1 now draws 8.00 uA at tt against 7.90 uA for its schematic.
The p row grew to 12 um, and ota1 is 112.2 um tall beside int1's 111.7 um.

Runs
----

The currents are from an operating point of ota1 alone at tt (1 uA
reference, ideal common-mode servo), once with the schematic and once with
the netlist that signoff extracted, in a scratch deck that is not a project
bench. The ``int1_settle`` bench of signoff/antrate.toml, run alone at tt,
gives ota1_idd_ua = 8.00 uA on the extracted leaves after the fix
(6.85 uA before it).
