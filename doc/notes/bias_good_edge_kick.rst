Bias-good edge disturbs the ramp current
========================================

1 Failure
---------

With the supply-slew check in place and the timer device at W = 1 um, L = 2 um, the startup testbench read the DAC output 0.04 to 0.06% low at the first trial after a 1 us supply ramp (ff_hot, ff at -20 C and at 1.71 V). The DAC had been within 0.01% just before bias_good rose.

2 Cause
-------

Two kicks reached the core's vp line. When xctim charged up to avdd, the timer source xtim left saturation, and the change of its gate charge moved vp by 0.23 mV, which took iref_ramp 0.085% low for several hundred nanoseconds. While quiet rose slowly, the bias-good gate drew crowbar current, which dipped avdd by 1 mV through the testbench's 10 ohm source.

3 Fix
-----

xtim is now W = 0.42 um, L = 0.84 um, the same W/L with a fifth of the gate area. The quiet inputs of the output gate are L = 1 um. The slew check was also made three times more sensitive for the slow-ramp case (see bias_good_slow_ramp.rst), which moved the rise of bias_good 0.6 to 3.1 us after the DAC settles. The error at the first trial is now within 0.003% at the five corners and five crossings.

The figures are from the startup testbench on the schematic.
