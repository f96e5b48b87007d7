Bench supply fixed at 1.8 V at every corner
===========================================

Failure
-------

``benches/int2_read.sp`` and ``benches/ota2_loop.sp`` set
``.param vdd=1.8`` after the corner's own supply. ngspice keeps the last
definition, so both ran at 1.8 V at ss_cold, ss_hot and ff_hot and printed
no warning.

Cause
-----

Both decks were first run by hand from ``benches/``, where they needed a
supply of their own. signoff keeps a deck's parameters and puts its own
ahead of them.

Fix
---

The line is removed from ``benches/int2_read.sp``, which is now run through
``signoff sim``. ``benches/ota2_loop.sp`` needs the same change. The
crossing runs used a copy of it without the line.

Runs
----

A two-line deck with ``.param vdd=1.7`` followed by ``.param vdd=1.8`` gave
1.8 V at its operating point. The run folder of ``int2_read`` showed the
corner's line followed by the deck's own.
