Short runs: gmin stepping at the operating point
================================================

1 Failure
---------

Each short run of the model, calibrated and supply testbenches took about
20 s of CPU at tt, and 6.8 s of it went to the operating point. Dynamic gmin
stepping failed and true gmin stepping found the point (trim 64, tt, hand
run of the deck that the supply testbench wrote).

2 Cause
-------

The sense line rests in triode about 30 mV above avss, between the
reference's sense source and the DAC's sense sink, as in the dac
testbench. From a cold guess Newton iteration does not reach it.

3 Fix
-----

The short-run deck sets a nodeset of 0.03 V on the sense line and of vdd on
bias_good. The operating point then needs one pass of dynamic gmin stepping
and 246 iterations, and takes about 1 s. Two runs of the trim 64 deck side by side took 23.8 s
and 18.6 s of CPU without and with the nodeset. The run's figures (slope, lag,
held level, trip and decision times) agree with the earlier run to within
1e-8 relative. The whole-circuit deck converges in about 1 s without it, so
it has none.
