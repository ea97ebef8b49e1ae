Bias-good waits microseconds for the slew check
===============================================

1 Failure
---------

At ss, 85 C and 1.71 V, bias_good rose 4.88 us after the start of a 1 us supply ramp, 3.06 us after the DAC output had settled to 0.1% (design review X4). The slew check held it. With the 3.73 us that the controller needs from bias_good to cal_done, calibration would end near 8.6 us.

2 Cause
-------

After the supply stops, the slew diode xsld discharges the 1 pF slew node alone, so its current decays as C n VT / t, and quiet rises when that current falls below the threshold set by xslp. The threshold was about ten times below the 90 nA that a 20 us ramp gives, so the check waited C n VT / I_th, 1 to 4 us.

3 Fix
-----

The threshold is now about half of the current of a 20 us ramp, and the recovery is about C n VT (1/I_th - 1/I_ramp). A sink beside xsld was weighed. For the same margin on the 20 us ramp it lengthens that expression, because the diode current must first fall to the sink current. Three threshold copies were simulated (xslp from vp at W = 0.42 um and L = 3 um, from vp and pc as copies of the ramp mirrors, and from vn through a PMOS mirror). Each of them let a 20 us ramp through at ff_hot, so the vp copy at L = 3.5 um was kept. bias_good now also holds itself once high, so that supply slew after the start cannot pull it low. The output stage was made slow (note "Fast bias-good edge kicks the DAC output").

The table gives bias_good's rise less the DAC output's own 0.1% point, in us, from the startup testbench. The row bias_good_delay asks for 0 to 0.5 us.

.. list-table::
   :header-rows: 1

   * - Case
     - tramp = 1u
     - tramp = 20u
   * - tt
     - 0.349
     - 0.370
   * - ss_cold
     - 0.332
     - 0.496
   * - ff_hot
     - 0.404
     - 0.153
   * - ss_cold_lowrc
     - 0.084
     - 0.025
   * - ff_hot_highrc
     - 0.513
     - 0.434
   * - ff, 85 C, 1.71 V
     - 0.318
     - -0.097
   * - ff, -20 C, 1.89 V
     - 0.143
     - 0.055
   * - ss, 85 C
     - 0.860
     - 0.831
   * - ss, 85 C, 1.71 V
     - 0.327
     - 0.232
   * - tt, -20 C
     - 0.180
     - 0.298
   * - tt, 85 C
     - 0.174
     - -1.045

Five cases miss. At tt and 85 C quiet went high for a moment during the 20 us ramp, bias_good latched, and the DAC output was 0.30% off at the first trial. At ss and 85 C the recovery takes 1.7 us after a 1 us ramp, because n VT is larger and the threshold current smaller. The spread of I_th / C over the corners is about as wide as the 0.5 us window, so this check alone cannot hold the row. At the ss, 85 C, 1.71 V crossing bias_good now rises at 2.15 us.

The timer passes 0.20 (ff_hot) to 0.46 us (ss_cold) after the other conditions hold, against 0.26 to 0.41 us from those conditions to the DAC's 0.1% point. After every supply ramp run here quiet rose later than the timer passed, so quiet sets the rise. The timer was not resized and holds no margin for wire load on the gate line.

The figures are from the startup testbench on the schematic (the five corners with the committed deck, the crossings with the same netlist and a copy of the deck that also printed the internal edges).
