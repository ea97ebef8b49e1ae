CTAT branch rises with temperature
==================================

1 Failure
---------

The first CTAT device (W = 10 um, L = 1 um at 2.5 uA) gave a V_GS that rose from 0.48 V at -20 C to 0.54 V at 85 C, so the ramp current grew by 5% over the range instead of staying flat.

2 Cause and fix
---------------

The device sat in moderate inversion and is biased by a PTAT current, whose rise outweighed the fall of the threshold. It is now W = 80 um, L = 0.5 um (gm/ID 24, weak inversion), where V_GS falls by about 1 mV/K. The ramp current now stays within 1% from -20 to 85 C at tt.

The figures are from temperature sweeps of the reference on the schematic at tt, run while it was designed. Those sweeps are not kept in the project.
