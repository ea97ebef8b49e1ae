Channel: reset level left off the bias line
===========================================

1 Failure
---------

The first operating point put the preamp reset level at 0.18 V and the
supply current at 10 uA, so no stage was biased.

2 Cause
-------

The reset level was drawn as an internal node, and the ibias port was
connected to nothing inside the subcircuit. The bench current therefore
flowed into an open port.

3 Fix
-----

The bias line itself is now the reset node. ibias enters the 7 kOhm poly
resistor above the receiving diode, so the reset level sits 70 mV above
the mirror gate (0.92 V at tt) and the four reset gates tie to it.

The figures are from the first operating point of the channel on the schematic.
