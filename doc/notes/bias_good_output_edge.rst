Fast bias-good edge kicks the DAC output
========================================

1 Failure
---------

With bias_good holding itself through a feedback pair in its output gate, the startup testbench found the DAC output outside 0.1% at the rise of bias_good. The DAC output jumped by 0.7% for about 1 ns at tt, while avdd dipped by 0.6 mV.

2 Cause and fix
---------------

The feedback snaps the edge, and the output inverter (W = 1.68 um and 0.84 um at L = 0.15 um) charged its load in about 1 ns through the testbench's 10 ohm source. The fast dip coupled into the DAC output node. The output inverter is now W = 0.42 um, L = 4 um, and the feedback devices are L = 1 um, so bias_good rises in about 10 ns into 20 fF. The kick no longer shows at 0.1%.

The figures are from the startup testbench on the schematic.
