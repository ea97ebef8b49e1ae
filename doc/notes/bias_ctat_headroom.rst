CTAT follower runs out of headroom at low supply
================================================

1 Failure
---------

At ss, 1.71 V and -20 C the V_GS-over-R loop of the ramp branch left its control node at avdd, and the voltage across the CTAT resistor stopped following the V_GS of its sense device. The ramp current then depended on the resistor corner alone.

2 Cause and fix
---------------

The follower was a standard nfet_01v8 with its source 0.5 V above its body, so its V_GS with body effect exceeded the headroom below avdd. The follower is now nfet_01v8_lvt and the PMOS diode above it pfet_01v8_lvt, which leaves the control node near 1.2 V at that corner.

The figures are from operating points and the startup testbench on the schematic, run while the reference was designed.
