Channel: trip high before the ramp at ss_cold
=============================================

1 Failure
---------

At ss, -20 C, 1.71 V, trip rose when az fell and stayed high through the
Zero phase, so every input would read code 0.

2 Cause
-------

The hold switch of the first inverter was a transmission gate. At the cold
corner its nfet's release charge outweighed the pfet's and pulled the
inverter input down by about 7 mV. The inverter gain turned this into
0.11 V at its output, enough to cross the next inverter's threshold.

3 Fix
-----

The hold switch is a lone lvt pfet, whose release charge always lifts the
inverter input and pushes trip further low. The first inverter is skewed
low and the second high, so their thresholds differ by about 0.35 V.
Trip now rests low at tt, ss_cold and ff_hot.

The figures are from channel simulations on the schematic, run while the channel was designed. Those runs are not kept in the project.
