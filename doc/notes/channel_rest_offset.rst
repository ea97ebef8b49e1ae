Channel: offset from the output threshold
=========================================

1 Failure
---------

With output offset storage on the preamp alone, zero signal needed 6.9 mV
of ramp before trip rose (tt, slow stand-in ramp), against a 1 mV target.

2 Cause
-------

The second stage was reset but not auto-zeroed. Its output rested near
1.25 V, about 0.45 V above the output inverter's threshold, and the gain
from the preamp input to that node was only about 60.

3 Fix
-----

out2 is AC-coupled through c_x (20 fF) to a first inverter that is held at
its own threshold while az is high. The second stage's offset and the
inverter threshold are then stored with the rest, and the remaining
threshold step of the next inverter divides by the whole chain's gain.
The zero-signal offset at tt fell to about -1 mV, and its spread over 30
mismatch samples is 0.2 mV sigma.

The figures are from channel simulations on the schematic with a slow stand-in ramp, run while the channel was designed, and from the offset testbench (30 samples, tt). The stand-in runs are not kept in the project.
