Sizing: gm/ID of pfet_01v8 not monotonic
========================================

1 Failure
---------

The first lookup used the part of each table above its gm/ID peak and
required gm/ID to fall steadily there. At tt and 27 C it rejected
pfet_01v8 at L = 0.15, 2 and 8 um, so the reference mirror (xp1 and xp2,
L = 2 um) could not be sized.

2 Cause
-------

The kit's pfet_01v8 has a hump in weak inversion. At L = 2 um gm/ID peaks
at 29.2 near V_SG = 0.59 V, falls to 17.5 near 0.95 V, rises by a few
hundredths and then falls again. At L = 0.15 um gm/ID is 25 at V_GS = 0,
falls to 14.3 at 0.41 V and rises to a second peak of 15.4 at 0.64 V.

3 Fix
-----

A gm/ID target is taken at its crossing with the highest V_GS, which is on
the strong-inversion side of the hump. A target above the peak, or below
the value at V_GS = VDD, fails.

The figures are from the make tables sweeps at tt and 27 C, with the kit's models.
