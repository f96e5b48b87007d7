MIM array pitch too tight for the plate vias
============================================

What failed
-----------

The first drawing of ``antrate_int1`` placed the 9 by 9 cap_mim_m3_1
units at an 8.8 um pitch, with each bottom plate taken down to met2 by a
via2 on a short tab below its capm. KLayout's deck passed it, but Magic's
full rules gave 162 errors of capm.8 (via2 to capm, under 0.1 um) and 216
of capm.11 (capm to unrelated metal3, under 1.34 um) at every tab.

Cause
-----

Magic reads a via2 as its cut grown by 0.04 um a side and treats that
contact as metal3 of its own. The via2 then needs 0.14 um of cut clearance
to its own capm and 1.44 um to the capm of the unit below, which with the
0.2 um cut takes 1.78 um, while an 8.8 um pitch leaves 1.73 um between
units.

Fix
---

The pitch is 8.85 um (array 79.65 um square). The plate reaches 0.44 um
below its capm and the via2 sits 0.14 um clear of it, which leaves exactly
the 1.34 um that Magic asks for. A wider unit gap is the only way, because
no via2 may sit under a capm.

Runs
----

``signoff run signoff/antrate_core.toml --only drc`` on the drawn layout,
before and after the change (build/signoff/antrate_core/drc).
