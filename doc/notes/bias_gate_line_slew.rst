Trim DAC gate line slews on the reference current
=================================================

1 Failure
---------

After a 1 us supply ramp the output of the trim DAC reached 0.1% of its final value only 2.3 to 2.7 us after the ramp started (tt, ss_cold, ff_hot), about 1 us after iref_ramp itself had settled. At ss_cold the gate line was still 0.14 V below its final 0.60 V at 1.6 us.

2 Cause and fix
---------------

The unit gates (about 20 pF) were charged by iref_ramp alone through the 192-unit diode. Charging 0.6 V at 5.3 to 6.8 uA takes about 2 us, and the small-signal tail (time constant about 120 ns) adds to that. The diode drain now drives the line through a native follower (two nfet_03v3_nvt of W = 60 um, L = 0.9 um) biased by four self-biased W = 50 um, L = 1 um loads (about 26 uA at tt), with a 3.2 pF MIM capacitor on the diode drain as the dominant pole. The line now settles with the reference, and the DAC output reaches 0.1% at 1.36 to 1.93 us from the start of the ramp at the five corners.

A 1% step of iref_ramp overshot by 0.5 to 5.5% and settled to 1% of the step within 200 ns at the five corners. Those runs had one follower of W = 60 um and no cascode, so they do not cover the present loop, which has two followers and the cascode of note "Gate-line follower doubles the supply sensitivity of the DAC". Design review X7 gives an overshoot of 4.9 to 8.3% for a 1% step of the present loop at tt and ss_cold_lowrc, with the loop stable. That step was not rerun here. The diode drain no longer sits at the gate voltage, so the mirror ratio moved by -1.1% (ss_cold_lowrc) to +0.5% (ff_hot_highrc) against the plain diode. The follower's drain on avdd also raised the supply sensitivity of the DAC output from 0.20 to 0.33%/V to 0.41 to 0.58%/V. Its drain is now cascoded (same note).

The figures are from the startup testbench and from DC sweeps and step runs of the reference and DAC on the schematic.
