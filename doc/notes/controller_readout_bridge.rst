Controller: readout bridge one bit short
========================================

1 Failure
---------

The first typ run at tt with bias_lost in the d_cosim wrapper read codes
2, 80, 42 and 122 and a reference of 96, an error of 43 LSB, while the
trip times gave effective inputs of 1.16, 40.32, 85.67 and 125.03 LSB.

2 Cause
-------

bias_lost was added to the controller's output list and to the output
nodes of the readout bridge, but not to the bridge's input list. The
bridge then took 17 inputs for 18 outputs without an error, so every
readout bit after cal_fault appeared one pin higher.

3 Fix
-----

The readout bridge lists d_bias_lost. The next typ run at tt read 1, 40,
85 and 125 with the reference at 112.
