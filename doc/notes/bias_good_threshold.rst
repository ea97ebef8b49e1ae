Bias-good never rises at ff, 85 C and high R
============================================

1 Failure
---------

In the first sizing of the bias-good monitor, bias_good stayed low at ff_hot_highrc (ff, 85 C, 1.71 V, high R and C). The supply-level node sat 0.52 V above avss, where its comparator device only just conducted, and the gate-line comparison node rested at 0.49 V between its two currents.

2 Cause and fix
---------------

The narrow and long PMOS copies of the ramp current deliver more than their W/L ratio, and more at this corner than at tt. The quarter copy gave 1.9 uA at tt against 1.5 uA by ratio, so the 0.69 Mohm drop resistor took 1.35 V instead of 1.0 V, and the threshold of the gate-line comparison was near the full current. The resistor is now 0.46 Mohm (0.9 V at tt), and the DAC copy has 24 units in place of 16. bias_good then rose at the five corners and the five supply and temperature crossings after a 1 us ramp.

The figures are from the startup testbench on the schematic. The first-cut threshold figures predate the supply-slew check.
