DAC output moves with supply disturbances that bias_good cannot see
===================================================================

1 Failure
---------

The supply_disturb and supply_fall testbenches compare the DAC output, averaged over 100 ns, with its settled value. At tt the in-range disturbances moved it further than 0.1% while bias_good stayed high, and a fast supply fall took it 1% low well above the falling threshold.

.. list-table::
   :header-rows: 1

   * - Disturbance
     - DAC output, worst over the five corners
     - bias_good
   * - 50 mV step up and down
     - 0.65 to 1.01%
     - high
   * - 30 mV at 10 MHz
     - 0.21 to 0.30%
     - high
   * - 30 mV at 100 MHz
     - 0.08 to 0.12%
     - high
   * - 100 mV droop for 200 ns
     - 1.6 to 3.1%
     - high
   * - 1.80 to 1.89 V in 5 us and back in 2 us
     - 0.09 to 0.13%
     - high
   * - 300 mV droop for 500 ns
     - more than 100%
     - low

With avdd falling at 1 V/us, the DAC output left 1% at 1.61 to 1.67 V over the five corners, and bias_good fell at 1.37 to 1.51 V. A slow fall at 15 mV/us is caught with a margin of 36 to 90 mV. bias_good also rose again during the slow fall (first at 1.12 V at tt and 1.31 V at ss_cold, and twice at ss_cold_lowrc, none at the two fast corners), and in the power-up to 1.71 V with 100 MHz ripple bias_good rose, fell and rose again at tt, ss_cold and ss_cold_lowrc.

2 Cause
-------

The level check only reads avdd against a threshold, and the slew check only sees a rising supply, so neither responds to a fast fall or a short droop. The reference and the trim DAC move by up to 2% on a 100 mV droop, so for a short time their dynamic supply rejection is far worse than the 0.2 to 0.35%/V seen at DC. The ripple case conflicts with the rule that bias_good must be low while the DAC output is outside 0.1%, since 30 mV of 10 MHz ripple at 1.71 V keeps the DAC 0.24% off while bias_good must rise. At the false rise at tt (1.12 V) the detector read good (supply_ok high, its comparator output at 0.10 V) while st and isense were low, so the timer ran and bias_good rose. Why the comparator reads good at that supply was not isolated. A default towards a failed reading when the PNP branches carry little current is the likely repair.

3 Status
--------

The false rises and the fast fall are fixed (notes "Bias-good supply detector reads good below 1.15 V" and "Bias-good misses a fast supply fall"), and the power-ups to 1.71 V with ripple at 10 and 100 MHz now raise bias_good once at the five corners. The droop comparator also catches the 100 mV and 300 mV droops. The table gives the supply_disturb testbench after these changes, worst DAC output (100 ns mean) in each window, at ff_hot, ss_cold_lowrc and ff_hot_highrc.

.. list-table::
   :header-rows: 1

   * - Disturbance
     - ff_hot
     - ss_cold_lowrc
     - ff_hot_highrc
     - bias_good
   * - 50 mV step up and down
     - 0.71%
     - 0.92%
     - 0.59%
     - high
   * - 30 mV at 10 MHz
     - 0.21%
     - 0.29%
     - 0.20%
     - high
   * - 30 mV at 100 MHz
     - 0.15%
     - 0.14%
     - 0.11%
     - high
   * - 100 mV droop for 200 ns
     - 1.93%
     - 2.88%
     - 1.59%
     - low
   * - 1.80 to 1.89 V in 5 us and back in 2 us
     - 0.08%
     - 0.10%
     - 0.09%
     - high

The step and ripple windows are still misjudged. A 50 mV step is 2.8% of avdd and sits inside the ripple that the droop comparator must pass at 1.71 V, so no supply detector can separate them. The 10 MHz ripple moves the DAC output 0.2 to 0.3% while the ripple power-up requires bias_good to rise and stay high, so the remaining windows need better transient supply rejection in the reference core, the CTAT branch or the DAC's gate line. Where that sensitivity arises was not measured, and the row bias_good_disturbance stays pending.

The figures are from the supply_disturb and supply_fall testbenches on the schematic.
