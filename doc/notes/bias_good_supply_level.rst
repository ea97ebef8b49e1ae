Bias-good supply check gives up on a collapsing supply
=======================================================

1 Failure
---------

The supply check compared avdd less a copy of the guarded ramp current times a resistor with the threshold of an NMOS. With avdd falling slowly from 1.80 V at ss_cold, bias_good fell at 1.483 V with the DAC output already 2.6% low, rose again at 1.352 V with the DAC output 19.6% low, and stayed high down to 1.20 V (design review X5). The threshold shrank with the current that it was meant to guard.

2 Cause and fix
---------------

The check is now a bandgap comparison that draws nothing from the core. A divider of avdd (xrdu, xrdh, xrdl) feeds two substrate PNP branches of area 1 and 8, and a long NMOS pair with a PMOS mirror compares their emitter nodes. The branches cross where xrq drops VT ln 8 at about 1 uA, and the series resistors scale that PTAT drop so that it cancels the fall of V_BE. Every resistor is res_high_po, so the threshold depends on resistor ratios only. While the supply reads good, xdh shorts xrdh and lowers the threshold, which gives the hysteresis. A failed check resets the timer, so bias_good stays low until the supply has read good again for the timer's time and quiet has risen. The detector draws about 2 uA from avdd (startup testbench supply current at tt 129.4 uA against 127.3 uA before).

3 Window
--------

The falling threshold must lie above the supply at which the DAC output is 1% low, and the rising threshold below 1.68 V (1.71 V less 30 mV of ripple). The table gives both thresholds of the detector alone (transient sweep of avdd at 20 mV/us), the DAC 1% supply from DC sweeps of the reference and trim DAC at code 64 (10 mV steps, so the point lies within 10 mV below the value given), and the supply at bias_good's fall in the supply_fall testbench at 15 mV/us.

.. list-table::
   :header-rows: 1

   * - Case
     - Rising (V)
     - Falling (V)
     - DAC 1% (V)
     - bias_good falls (V)
   * - tt
     - 1.652
     - 1.613
     - 1.50
     - 1.614
   * - ss_cold
     - 1.653
     - 1.630
     - 1.51
     - 1.630
   * - ff_hot
     - 1.645
     - 1.588
     - 1.50
     - 1.590
   * - ss_cold_lowrc
     - 1.651
     - 1.631
     - 1.55
     - 1.632
   * - ff_hot_highrc
     - 1.647
     - 1.587
     - 1.45
     - 1.589
   * - ss, 85 C
     - 1.655
     - 1.595
     - 1.47
     -
   * - tt, -20 C
     - 1.649
     - 1.621
     - 1.52
     -
   * - tt, 85 C
     - 1.650
     - 1.591
     - 1.48
     -
   * - ff, -20 C
     - 1.644
     - 1.612
     - 
     -

The DC sweep at ff and -20 C was not run. In the supply_fall testbench the DAC output, averaged over 100 ns, left 1% at 1.548 V (tt), 1.566 V (ss_cold), 1.540 V (ff_hot), 1.595 V (ss_cold_lowrc) and 1.499 V (ff_hot_highrc), so the slow-fall margin is 36 to 90 mV. Mismatch was not run. The comparator reads a difference that moves by only about 63 mV per volt of avdd, so a few millivolts of offset in the PNP pair or the NMOS pair move both thresholds by tens of millivolts.

The figures are from the supply_fall testbench and from transient and DC sweeps of the detector and the reference on the schematic.
