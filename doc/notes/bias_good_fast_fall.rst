Bias-good misses a fast supply fall
===================================

1 Failure
---------

With avdd falling at 1 V/us, the DAC output left 1% at 1.61 to 1.67 V over the five corners, while bias_good fell only at 1.37 to 1.51 V. The level detector sees the supply alone, and the slew check sees only a rising supply.

2 Fix
-----

A droop comparator now compares avdd with its own recent mean. A short divider (fhi, 0.444 of avdd, 0.45 Mohm) feeds one input directly. A second divider sets favg 3.5% lower and carries a 1 pF MIM capacitor, so favg follows avdd with a time constant of about 0.44 us. The comparator (NMOS pair with a 3 uA tail from vn and a PMOS mirror) reads a droop when avdd falls about 63 mV below that mean, and the droop output resets the timer like any failed condition. Ripple of 30 mV at 10 MHz or more stays about 30 mV clear of the trip, because the filter passes little of it, and a rising supply moves the inputs away from the trip. The mirror's diode is on the fhi side, so a supply too low for the comparator reads as a droop.

A first sizing with a 1.8 Mohm direct divider, a 4% offset and a 1 uA tail let bias_good fall at 1.639 to 1.663 V, 5 mV after the DAC's 1% point at ss_cold. The poly's own capacitance made that divider lag avdd by about 20 ns, and the comparator took 40 ns to decide.

3 Result
--------

The table gives the fast-fall results of the supply_fall testbench after the fix.

.. list-table::
   :header-rows: 1

   * - Case
     - bias_good falls (V)
     - DAC 1% (V)
     - Margin (mV)
   * - tt
     - 1.704
     - 1.639
     - 64.9
   * - ss_cold
     - 1.699
     - 1.644
     - 55.0
   * - ff_hot
     - 1.708
     - 1.638
     - 69.9
   * - ss_cold_lowrc
     - 1.704
     - 1.669
     - 34.9
   * - ff_hot_highrc
     - 1.704
     - 1.609
     - 94.9

The monitor now draws about 8 uA more (startup testbench supply current at tt 137.4 uA against 129.4 uA). The 100 mV droop for 200 ns of the supply_disturb testbench now also pulls bias_good low. Mismatch of the pair and the dividers was not run. An offset of 5 mV at the pair's inputs moves the trip by about 11 mV of avdd.

The figures are from the supply_fall and startup testbenches on the schematic.
