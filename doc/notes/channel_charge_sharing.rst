Channel: charge-sharing gain near 1
===================================

1 Failure
---------

The signal step reached the preamp with g = 0.985 instead of the 0.9 on
which the ramp slope of 2.25 V/us is based, which would move the typical
trim code by about 14 codes.

2 Cause
-------

The only load on node P besides C_s was C_c- in series with the small
preamp input, about 15 fF in all.

3 Fix
-----

A 96 fF cap_mim_m3_1 from P to avss sets the charge sharing. The measured
gain is 0.904 at tt (slow ramp, a 0.7 V step), and the offset testbench
uses that value.

The figures are from channel simulations on the schematic, run while the channel was designed. Those runs are not kept in the project.
