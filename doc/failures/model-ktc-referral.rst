kT/C referred without the top plate and at one capacitor density
================================================================

Failure
-------

``model/blocks.py`` took stage 1's kT/C as 4kT/Cs1 and stage 2's as
4kT/Cs2, with every MIM capacitance computed from 2.0 fF/um2 and an edge
growth of 0.15 um at every corner.

Cause
-----

The whole top-plate node samples the charge, so its variance is
kT (Cs + Ctop), and Cs alone refers it to the stage input. In stage 2 the
node also holds Cd2. At the kit's low-capacitance corner (ff_hot) the
capacitor bench of the model run below measures 1.78 fF/um2 with an edge
growth of 0.055 um, so Cs1 is 451.8 fF there against 521.3 fF at tt.

Fix
---

kT/C is referred as 4kT (Cs + Ctop) / Cs^2 in both stages, with Ctop the
top-plate parasitic that the amplifier noise already uses (Cd2 and the
wiring in stage 2). The capacitor bench measures two lone square MIM units
(4.6 um and 20 um) at the run's corner and solves the density and edge
growth from them. The top-plate figures take both, and a missing figure
fails the bench. ``tests/test_model.py`` holds the referral to a hand
calculation at 50 fF and 100 fF of parasitic and at both densities.

Runs
----

The figures below come from the model with its block benches on the
extracted stage-1 core (ota1 and int1 with their extracted wiring
capacitance, the other cells as schematics), each from
``signoff sim signoff/antrate.toml model --corner CORNER --samples 0`` at
the corner named. kT/C is in FS at each stage's input, stage 2 as read at
Cs2 / Cd2. The old terms are 4kT/Cs computed from the same runs' figures
with Cs at 2.0 fF/um2 and 0.15 um. The top-plate parasitic is 49.5 fF on
Cs1 and 2.0 fF on Cs2 at every corner.

=======  =========  =====  ======  ======  ========  ========  ========  ========
Corner   Density    Edge   Cs1     Cs2     Stage 1   Stage 1   Stage 2   Stage 2
         (fF/um2)   (um)   (fF)    (fF)    old       new       old       new
=======  =========  =====  ======  ======  ========  ========  ========  ========
tt       2.00       0.150  521.3   45.1    2.229e-4  2.332e-4  6.84e-4   1.003e-3
ss_cold  2.23       0.245  596.6   52.3    2.047e-4  1.991e-4  6.25e-4   8.55e-4
ss_hot   2.23       0.245  596.6   52.3    2.435e-4  2.368e-4  7.43e-4   1.017e-3
ff_hot   1.78       0.055  451.8   38.6    2.435e-4  2.755e-4  7.51e-4   1.185e-3
=======  =========  =====  ======  ======  ========  ========  ========  ========

At ff_hot the stage-1 kT/C power is 1.28 times its old value, and at the
slow corners 0.95 times, since their MIM density is higher.
