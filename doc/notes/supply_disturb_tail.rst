Supply of the disturbance testbench runs away after window F
============================================================

1 Failure
---------

The supply source of the supply_disturb testbench is a pwl() expression in a B source, and its last point was the return to 1.80 V at 21.32 us. ngspice extends the last segment of such a pwl() beyond its final point, so avdd kept rising at 30 V/us and reached 16.2 V at 21.8 us (a one-source deck with the same points) and about 31 V at the end of the run. Window F then judged a supply far outside any rating instead of the recovery from the 300 mV droop.

2 Fix
-----

The sequence ends with a flat segment to 22.3 us. The windows before F do not reach the last segment, so their figures are unchanged.
