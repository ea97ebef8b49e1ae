Startup testbench reads a drifting current through its meters
=============================================================

1 Failure
---------

With the loop capacitor of the gate-line follower in place, the startup testbench read iref_ramp through its zero-volt meter as drifting by up to 2% for several microseconds at ss_cold, so settle_us rose to 6.4 us. The meters on the DAC outputs showed a 0.1% drift of the same kind. The node voltages were steady to 0.1 uV over the same time.

2 Cause and fix
---------------

The trapezoidal rule leaves alternating currents in a large capacitor whose voltage has stopped, and the meter in series reads them. The testbench now integrates with Gear's method. Its meters then read steady currents, and the DAC output through its meters agreed with the current through the vbot source resistor within 0.005%.

The figures are from the startup testbench on the schematic.
