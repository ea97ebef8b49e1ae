Channel: decision too slow with long inverters
==============================================

1 Failure
---------

After the output chain gained its auto-zeroed inverter, the comparator
delay was 4.7 ns at tt and 5.1 ns at ss, -20 C, 1.71 V (2.25 V/us ramp),
against the 3 ns limit.

2 Cause
-------

The first inverter had L = 1 um to limit its current at threshold, and the
second had a 0.42/1 um nfet to raise its threshold. The decision node
needed more than 3 ns to swing from rail to the second inverter's
threshold.

3 Fix
-----

Both inverters use 0.15 um devices (0.3 um for the second nfet). The first
draws 17 uA at threshold, but only while az is high. The delay is now
2.0 ns at tt, 2.5 ns at ss_cold and 1.7 ns at ff_hot.

The figures are from channel simulations on the schematic with a 2.25 V/us ramp, run while the channel was designed. Those runs are not kept in the project.
