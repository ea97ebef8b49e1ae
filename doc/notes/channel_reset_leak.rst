=====================================
Channel: reset switch leak at the top
=====================================

1 Failure
=========

With the trim found at 1.8 V, the supply testbench at ff, 85 C converted
the pattern at 1.71 V and read 121 for the input at code 124.5. The
over-range input tripped at 321.4 ns, before the count entered 127, so
the top code was never shown. The ramp itself moved by less than 0.4 mV
between 1.71, 1.8 and 1.89 V.

2 Cause
=======

Slope runs of the core at trim 23 (ff, 85 C, low R and C) gave the ramp
rise at each trip. Against 1.89 V, the channel at code 124.5 tripped
14.8 mV (2.6 LSB) early at 1.71 V and the calibration channel at code
112 3.3 mV early, while the lower channels moved less than 0.2 mV.

The preamp inputs are reset to the bias line, about 0.96 V, and float
afterwards. Near the top of the span both reach 1.6 V, 0.1 V under
avdd. The reset pfets were lvt devices with their gates at avdd, so
their source-gate voltage was only -0.1 V and, at 85 C with 0.64 V
across them, they leaked into the bias line. inn sits at its high level
from the select edge on, while inp only gets there near its trip, so inn
lost more charge and the comparator tripped early. At 1.89 V the gate is
0.3 V above the input and the leak is gone.

Three variants of the channel in the same runs separated the causes.
A 10 kOhm load in place of 13 kOhm gave more drain headroom to the pair
and made the error worse (3.7 LSB), so the pair's headroom is not the
cause. A reset level 60 mV lower cut it to 0.76 LSB. Removing the two
reset pfets, or making them standard-Vt, cut it to 0.11 LSB.

3 Fix
=====

The reset pfets of inp and inn (xap_p, xap_m) are pfet_01v8 with the
same size as before. The nfets do most of the resetting, and the pfets
keep their opposite charge at release. The supply testbench at ff_hot
holds the case (row supply_drift), and the calibrated testbench at
ff_hot_highrc (ff, 85 C, 1.71 V) converts the top of the span with the
trim found at that supply.
