============================================
Integrator OTA: input pair out of saturation
============================================

1 Failure
=========

The first cut of ramp_ota used nfet_01v8 mirror loads and an nfet_01v8
output driver. At ff_hot (ff, 1.89 V, 85 C) the loads settled at a V_GS of
0.73 V while the lvt pair, with its gates at vbot = 0.45 V, had its common
source at only 0.84 V. The pair was left with 0.12 V of V_SD and fell out
of saturation. The ota_loop testbench showed the loop crossover dropping
from 73 MHz at tt to 38 MHz at ff_hot.

2 Cause
=======

A low-threshold PMOS pair at a low input level has a low common source at
the fast, hot corner, because its V_SG shrinks to about 0.36 V. The NMOS
loads hang below it with a V_GS that does not shrink by the same amount.

3 Fix
=====

The mirror loads and the output driver were changed to nfet_01v8_lvt at the
same sizes. The current density of the driver still matches the loads, so
no systematic offset was added. The results at ff_hot, from the ota_loop
testbench and an operating point of the same circuit, are given below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Before
     - After
   * - Load V_GS
     - 0.73 V
     - 0.60 V
   * - Pair V_SD
     - 0.12 V
     - 0.20 V
   * - Loop crossover (integrating, 0.8 pF Miller capacitor)
     - 38 MHz
     - 83 MHz

The pair V_SD of 0.20 V at ff_hot is still the smallest headroom in the
amplifier and should be checked again once the layout is extracted.

Every figure in this note is from the schematic.
