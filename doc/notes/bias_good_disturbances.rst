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

The false rises and the fast fall are fixed (notes "Bias-good supply detector reads good below 1.15 V" and "Bias-good misses a fast supply fall"), and the power-ups to 1.71 V with ripple at 10 and 100 MHz now raise bias_good once at the five corners. The droop comparator also catches the 100 mV and 300 mV droops. The transient supply rejection of the reference and the trim DAC was then improved (note "Supply edges pass through the reference and the DAC drivers"). The table gives the supply_disturb testbench on cda0df9, worst DAC output (100 ns mean) in each window. bias_good stays high in the first three windows and in the slew, and falls in both droops, at every corner.

.. list-table::
   :header-rows: 1

   * - Disturbance
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_lowrc
     - ff_hot_highrc
   * - 50 mV step up and down
     - 0.045%
     - 0.062%
     - 0.051%
     - 0.052%
     - 0.043%
   * - 30 mV at 10 MHz
     - 0.039%
     - 0.035%
     - 0.035%
     - 0.039%
     - 0.036%
   * - 30 mV at 100 MHz
     - 0.021%
     - 0.039%
     - 0.024%
     - 0.038%
     - 0.025%
   * - 100 mV droop for 200 ns
     - 0.093%
     - 0.110%
     - 0.116%
     - 0.126%
     - 0.140%
   * - 1.80 to 1.89 V in 5 us and back in 2 us
     - 0.046%
     - 0.044%
     - 0.041%
     - 0.055%
     - 0.037%
   * - 300 mV droop for 500 ns
     - 2.1%
     - 2.5%
     - 2.5%
     - 5.8%
     - 1.2%

The step, ripple and slew windows are now judged right at every corner by rejection alone, with the DAC within 0.062%. The 100 mV droop for 200 ns is misjudged at tt, where the DAC output stays within 0.1% (0.093%) while the droop comparator pulls bias_good low. At the other corners it leaves 0.1% by 10 to 40%. Each edge of the droop is twice a 50 mV step, so the droop moves the DAC about twice as far as the step. With the step met, the droop therefore lands near 0.1%, and further rejection would move it below 0.1% at every corner. The droop reaches 1.70 V, below the supply range, but the testbench judges it like the windows inside the range. The remaining window needs a decision on how that droop is judged, or a droop check that trips only where the DAC leaves 0.1%. Neither lies in the reference core or the DAC, so the row bias_good_disturbance stays pending.

With the bias-good repair of the note "Bias-good waits microseconds for the slew check" (timer copies of the ramp current on vp and pc) the droop moved the DAC further, past 0.1% at every corner, but a droop discharged the timer, so bias_good stayed low 0.56 to 0.63 us after the droop and into the slew window at ss_cold and ff_hot_highrc. A droop now holds bias_good low only while the droop comparator reads it and leaves the timer running (c541be9), because the DAC output recovers within about 0.1 us of a short droop. The table gives the supply_disturb testbench on c541be9. No window is misjudged at any corner, and every ripple power-up raises bias_good once.

.. list-table::
   :header-rows: 1

   * - Disturbance
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_lowrc
     - ff_hot_highrc
     - bias_good
   * - 50 mV step up and down
     - 0.083%
     - 0.086%
     - 0.071%
     - 0.087%
     - 0.068%
     - high
   * - 30 mV at 10 MHz
     - 0.038%
     - 0.042%
     - 0.035%
     - 0.039%
     - 0.042%
     - high
   * - 30 mV at 100 MHz
     - 0.027%
     - 0.004%
     - 0.029%
     - 0.047%
     - 0.026%
     - high
   * - 100 mV droop for 200 ns
     - 0.127%
     - 0.138%
     - 0.151%
     - 0.160%
     - 0.178%
     - low
   * - 1.80 to 1.89 V in 5 us and back in 2 us
     - 0.041%
     - 0.047%
     - 0.036%
     - 0.048%
     - 0.037%
     - high
   * - 300 mV droop for 500 ns
     - 2.2%
     - 2.6%
     - 2.6%
     - 5.9%
     - 1.3%
     - low

The step window now holds the least margin, 0.068 to 0.087% against 0.1%, up from 0.043 to 0.062% on cda0df9, which the timer copies on vp and pc probably cause. That was not isolated.

The figures are from the supply_disturb and supply_fall testbenches on the schematic.
