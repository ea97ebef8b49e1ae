===========================================
Integrator loop: the load of the reset loop
===========================================

1 Failure
=========

The loop testbench loaded both loops with 30 fF behind each coupling
capacitor and an ideal 4.5 uA sink on the summing node. In reset the
auto-zero switches are on, and a scratch copy of that testbench with the
coupling capacitors grounded at their far side read 64.6 degrees at tt
and 59.7 degrees at ss MOS with low R and C, -20 C and 1.71 V, under the
specification's 60 degrees. Neither load was the real next stage.

2 Cause
=======

During auto-zero the far side of each C_c+ is not grounded. It reaches
the bias line through the auto-zero switch and the 7 kOhm reset-level
resistor, about 20 kOhm in all, against the 6.4 kOhm reactance of 0.25 pF
at 100 MHz. Grounding it loaded the bus with 1.25 pF that the circuit
never shows. The testbench also left out the hold phase, in which the
reset switch is open while auto-zero is still on, and it opened the loop
with the DAC's capacitance missing from the summing node.

A first version of the new testbench built its switch-state tables with
ngspice's vector(3), which counts 0, 1, 2 and does not give zeros. The ramp
mode then drove the reset switch gate to twice dvdd, so its loop was a
second reset loop and read 73.8 degrees at tt. The tables are now
composed value by value, and the testbench prints the output level of
every mode (out_ramp near 0.85 V at tt, out_top near 1.25 V), which shows
the mode that was simulated.

3 Fix
=====

benches/ota_loop.sp now drives the integrator's real next stages in four
switch states: the five channel subcircuits, the trim DAC at code 51 with
the half-unit cell on, the reference that biases them, and the two bus
wire sections of rowramp_core. The modes are reset, hold (reset off,
auto-zero on), ramp (output mid-span) and top (output 0.8 V above vbot).
The compensation and the reset switch were left as they were, because
every mode holds more than 20 degrees above the specification's 60.

The table gives the margin of every mode at each corner, from the
`signoff run signoff/rowramp.toml` of this design, with the
integrator extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reset
     - Hold
     - Ramp
     - Top
     - Crossover, ramp
   * - tt
     - 83.4 deg
     - 84.3 deg
     - 84.3 deg
     - 83.9 deg
     - 108 MHz
   * - ss_cold
     - 87.0 deg
     - 88.0 deg
     - 86.5 deg
     - 85.9 deg
     - 91 MHz
   * - ff_hot
     - 81.0 deg
     - 82.2 deg
     - 82.9 deg
     - 82.7 deg
     - 103 MHz
   * - ss_cold_lowrc
     - 80.8 deg
     - 82.3 deg
     - 81.1 deg
     - 80.6 deg
     - 138 MHz
   * - ff_hot_highrc
     - 86.0 deg
     - 86.7 deg
     - 87.1 deg
     - 86.7 deg
     - 72 MHz

The crossover in the ramp mode falls to 72 MHz at ff_hot_highrc, where
resistors and capacitors are high and the reference current is lowest.
That is under the 80 MHz that the plan asked of beta times f_u at
ss_cold, and the calibrated testbench still converts the pattern with no
error there.
