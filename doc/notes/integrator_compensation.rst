==============================================
Integrator OTA: crossover and nulling resistor
==============================================

1 Failure
=========

With a 0.8 pF Miller capacitor the integrating loop crossed unity gain at
73 MHz at tt and 83 MHz at ss_cold, too close to the 80 MHz that the ramp
lag budget needs at ss_cold. A first 0.6 pF version with a 1.35 kOhm
nulling resistor put the compensation zero near 300 MHz, close to the
output pole. The loop gain then flattened above the crossover (only
-7.6 dB at 400 MHz), so the phase margin read over 90 degrees but depended
on a shallow gain slope that moves with the load.

2 Fix
=====

The Miller capacitor was reduced to 0.5 pF and the nulling resistor to
about 830 Ohm (res_high_po, w = 1, l = 1.4), which moves the zero to about
750 MHz against a 1/gm of the output driver near 400 Ohm. The ota_loop
testbench gives the figures below with the specified ramp bus load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover, integrating
     - Phase margin, integrating
     - Phase margin, reset
   * - tt
     - 114 MHz
     - 77.4 deg
     - 77.1 deg
   * - ss_cold
     - 117 MHz
     - 82.5 deg
     - 82.4 deg
   * - ff_hot
     - 96 MHz
     - 75.2 deg
     - 74.8 deg

The table came from the earlier testbench, which put 30 fF behind each
coupling capacitor. With the coupling capacitors grounded at their far
side, a scratch copy of it read 59.9 degrees in reset at the ss crossing
with low resistor and capacitor values (-20 C, 1.71 V). That load is not
the circuit's, and the testbench now drives the real channels, DAC and
bus in every mode (note "Integrator loop: the load of the reset loop").

Every figure in this note is from the schematic.
