==============================================
Bias: ramp current against temperature
==============================================

1 Failure
=========

At a fixed trim the ramp slope moved by about +1.1% at -20 C and -1.3% at
85 C against its 27 C value in whole-circuit runs, up from about +0.8%
and -0.6% before the trim DAC's gate line was buffered. A chip calibrated
warm and converting cold then moves its top codes by more than 1 LSB.

2 Cause
=======

Operating points of the reference and the trim DAC (trim 64, half cell
on, summing node at vbot) at -20, 0, 27, 50 and 85 C, on the schematic,
split the drift in two. iref_ramp itself moved by only -0.36% and +0.56%
at tt. The DAC's output over iref_ramp moved by -0.89% and +0.81%, and the
DAC output by -1.25% and +1.38% (ss_cold -1.06% and +1.11%, ff_hot -1.46%
and +1.68%).

The diode of the DAC has its drain at the gate line plus the V_GS of the
native follower, 0.71 V at -20 C, 0.63 V at 27 C and 0.53 V at 85 C at
tt, while the output units sit at vbot (0.45 V). Both terms fall with
temperature, so the drain difference between the diode and its copies
falls by about 1.7 mV/K. A unit (1/8 um) at the gate line's voltage moves
by 7.5%/V with its drain, which gives the ratio's drift of about
0.016%/K. Before the buffer only the unit's own V_GS moved the diode's
drain, which is why the drift grew.

3 Fix
=====

The ramp branch now takes slightly more CTAT than PTAT current (xpr1
1.845 um, xpr2 2.535 um, was 2.1 and 2.25 um), so that iref_ramp carries
a TC of about -0.016%/K that cancels the ratio's. The total at 27 C stays
at 5.9 uA. Cascoding every unit group would remove the cause itself, at
the price of a cascode bias and headroom that the fast, hot corner does
not have (the gate line sits below vbot there), so it was not done.

The dac_temp testbench holds the result in the row dac_temperature_drift
(at most 0.6% from the 27 C current over seven temperatures from -20 to
85 C). `signoff sim` of that testbench on the schematic after the change
gave the figures below.

.. table:: DAC output drift at trim 64 after the fix

   ==============  ==========  ==========  ==========
   Corner          27 C (uA)   -20 C (%)   85 C (%)
   ==============  ==========  ==========  ==========
   tt              4.868       -0.054      -0.036
   ss_cold         4.356       +0.118      -0.335
   ff_hot          5.595       -0.251      +0.322
   ss_cold_lowrc   5.799       +0.164      -0.302
   ff_hot_highrc   4.205       -0.287      +0.295
   ==============  ==========  ==========  ==========
