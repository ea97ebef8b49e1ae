Bias-good supply detector reads good below 1.15 V
=================================================

1 Failure
---------

In the supply_fall testbench at tt, bias_good fell at 1.614 V on the slow fall and rose again at 1.12 V, where the DAC output was far outside 1%. ss_cold and ss_cold_lowrc showed the same false rise.

2 Cause
-------

A probe of the detector through the fall showed the comparator output flip to good at 1.13 V while dq1 still sat 26 mV above dq2, which reads as a failed supply. The diode of the comparator's PMOS mirror was on the dq1 side. Below about 1.15 V the mirror has no headroom left, its diode node fell to 0.05 to 0.1 V, and xdc1 dropped into triode. The mirrored current then fell below the current of xdc2, which was still saturated, so the output read good. The timer ran, since st and isense both read good on a collapsed core, and bias_good rose.

3 Fix
-----

The mirror's diode is now on the dq2 side and the output is taken from the dq1 side, so a mirror that runs out of headroom reads as a failed supply. The swap raised both thresholds by 35 to 50 mV, and xrdu was shortened from 148 um to 140 um to bring them back. The droop comparator added for fast falls (note "Bias-good misses a fast supply fall") takes its diode on the same principle.

The table gives the detector's thresholds (avdd swept at 20 mV/us) and the supply_fall results after the fix.

.. list-table::
   :header-rows: 1

   * - Case
     - Rising (V)
     - Falling (V)
     - bias_good falls, slow (V)
     - DAC 1%, slow (V)
     - False rises
   * - tt
     - 1.648
     - 1.612
     - 1.613
     - 1.542
     - 0
   * - ss_cold
     - 1.666
     - 1.644
     - 1.645
     - 1.559
     - 0
   * - ff_hot
     -
     -
     - 1.575
     - 1.535
     - 0
   * - ss_cold_lowrc
     -
     -
     - 1.646
     - 1.588
     - 0
   * - ff_hot_highrc
     -
     -
     - 1.573
     - 1.493
     - 0

The rising threshold at ss_cold leaves 14 mV below the 1.68 V trough of 30 mV ripple at 1.71 V. The threshold sweep was run at tt and ss_cold only, and mismatch was not run.

The figures are from the supply_fall testbench and a transient sweep of the reference on the schematic.
