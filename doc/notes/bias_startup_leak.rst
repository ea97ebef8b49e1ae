Start-up circuit stays on
=========================

1 Failure
---------

With a two-device pull-up and a 2 um sense device, the start-up node stayed near 0.85 V after the core had started. The kick device kept pulling the PMOS gate down, so the core current barely followed the resistor corner (11.1 uA with res high against 11.3 uA with res low at ss and -20 C).

2 Cause and fix
---------------

The pull-up current was close to what the sense device sinks at the core's V_GS. The pull-up is now four long devices in series (0.35 uA) and the sense device is 4 um wide, so the start-up node settles within 30 mV of avss at every corner and the kick device is off.

The figures are from the startup testbench and operating points on the schematic, run while the reference was designed.
