.. ---------------------------------------------------------------------------
.. stage1-ota1-source-length.rst : ota1 top sources short of current
.. ---------------------------------------------------------------------------

ota1 top sources short of current after the offset sizing
==========================================================

What failed
-----------

The first resize of ``antrate_ota1`` for offset gave the top sources
(``XMS1``, ``XMS2``) four times their area at the same aspect ratio,
w = 16 um and l = 4 um in place of w = 8 um and l = 2 um. Each source then
carried 0.82 uA instead of 0.97 uA, the sinks followed the common-mode loop
down to 1.81 uA, and ota1 drew 5.68 uA at tt against 5.98 uA before.

Cause
-----

The sources mirror the reference diode ``XMP0`` (w = 8 um, l = 2 um). A
mirror device of another length does not copy the reference current by its
W/L ratio, because threshold and output conductance both depend on length.

Fix
---

The sources are w = 20 um at l = 4 um, which gives 1.01 uA a side. The sinks
return to 2.0 uA and ota1 to 6.06 uA at tt. The common-mode replica
``XMR2`` moved to the sinks' new length (w = 3 um, l = 6 um) in the same
resize, so that ``CMREF`` tracks the sinks. A later step for settling
raised every branch by half and kept these lengths (sources w = 30 um for
1.5 uA).

Runs
----

Schematic figures. The currents are from an operating-point snapshot of the
offset testbench's circuit at tt (a scratch deck, not a project bench), and
the supply figures from ``signoff sim signoff/antrate.toml int1_settle
--corner tt`` before and after the fix, run on 2026-12-23.
