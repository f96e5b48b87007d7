SDF entry on an antenna diode that the netlist does not hold
============================================================

Failure
-------

The first timed activity run of the routed logic stopped the flow bench.
Icarus placed every cell and wire delay of the SDF at tt_025C_1v80 but
one, and the bench counted that entry twice, as 13221 of 13223 delays
placed. The entry was the wire delay from the CLK2 port to ``ANTENNA_1``.
Icarus reported it on two lines and also printed a bare ``NULL handle
passed to vpi_scan`` error.

Cause
-----

The detailed router inserts ``sky130_fd_sc_hd__diode_2`` cells on nets
that break the antenna rules. The final netlist is written without the
physical-only masters, and the diode is one of them (LEF class CORE
ANTENNACELL). OpenSTA writes the SDF from the routed database, which
still holds the diode, so the SDF names an instance that Icarus never
sees. The diode has no timing arc, and no simulated path passes it.

Fix
---

``flow/delays.tcl`` drops every INTERCONNECT entry that ends on an
instance of a physical-only master, with the same LEF classes that the
flow uses for the final netlist, and reports how many it dropped. The
flow bench counts each complaint of the annotator once by its SDF line
number, and fails on any VPI error in the activity logs. The next run
placed 13222 of 13222 delays in both stretches, with one wire delay to
an antenna diode left out.

Runs
----

Two runs of the flow bench on the same RTL, before and after the fix, on
a clone of the project with the logic's uncommitted edits.
