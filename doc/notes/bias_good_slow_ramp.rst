Bias-good rises early on a slow supply ramp
===========================================

1 Failure
---------

With a 20 us supply ramp, bias_good rose, fell and rose again at every corner and crossing that was run, and at ss_cold_lowrc and ff_hot_highrc it rose while the DAC output was 34% and 0.8% away from its final value. With a 1 us ramp the same circuit holds every case.

2 Cause
-------

Three effects add up. The supply-level check compares avdd less a drop proportional to the ramp current, so while that current is low at avdd near 1.25 V the check passes. While avdd rises at 0.09 V/us the DAC output reads about 4% high at 1.5 V and 0.45% high at 1.8 V, and the error decays within 0.2 us once the ramp stops. A lag of the PMOS gate line vp behind avdd would explain it, but that cause was not isolated. The ramp current also depends on avdd below about 1.63 V, where the CTAT branch (xpb and xfol) runs out of headroom, so no level threshold can sit both below 1.71 V at every corner and above the point where the current is within 0.1%.

3 Fix
-----

bias_good now also waits for a supply-slew check. A 1 pF MIM capacitor from avdd drives C dV/dt into a small NMOS diode (xsld), and a mirror twelve times wider (xslm) pulls quiet low against a small PMOS copy of the core current (xslp). The output gate passes the timer only while quiet is high. In the zero-current state xslp carries no current, so quiet cannot pull bias_good up. A first sizing with a mirror ratio of four let bias_good rise 1.1 to 2.9 us before the end of a 20 us ramp at ff_hot, ss_cold_lowrc and the two ff crossings, with the DAC output 2.2 to 5.0% away.

After the supply stops, the current in xsld decays roughly as 1/t, so quiet rises 1 to 4 us after the end of the ramp. The supply-level check and the CTAT headroom were not changed. With the final supply at 1.71 V the ramp current is flat, and a supply that stops below the range is outside the specification.

The table gives the startup testbench figures with tramp = 20u (SETTLE_CYCLES = 8, error read 160 ns after the last rise of bias_good).

.. list-table::
   :header-rows: 1

   * - Case
     - bg_us
     - dac_settle_us
     - ramp_current_error_pct
   * - tt
     - 21.75
     - 20.13
     - 0.0006
   * - ss_cold
     - 22.12
     - 20.26
     - 0.0008
   * - ff_hot
     - 21.33
     - 20.08
     - 0.0005
   * - ss_cold_lowrc
     - 21.32
     - 20.32
     - 0.0001
   * - ff_hot_highrc
     - 22.20
     - 20.20
     - 0.0011
   * - ff, 85 C, 1.71 V
     - 21.23
     - 20.18
     - 0.0007
   * - ff, -20 C, 1.89 V
     - 20.97
     - 20.08
     - -0.0002
   * - ss, 85 C, 1.71 V
     - 23.25
     - 20.22
     - 0.0017
   * - tt, -20 C
     - 21.48
     - 20.13
     - 0.0002
   * - tt, 85 C
     - 22.14
     - 20.13
     - 0.0010

With tramp = 40u every one of the ten cases also held, with errors within 0.0014%. 20 us is therefore the slowest ramp stated, with a factor of two in ramp time. With a 1 us ramp bias_good now rises at 2.4 to 4.9 us.

The figures are from the startup testbench and from DC sweeps of the reference on the schematic.

The supply-level check and the slew threshold have since been replaced (notes "Bias-good supply check gives up on a collapsing supply" and "Bias-good waits microseconds for the slew check").
