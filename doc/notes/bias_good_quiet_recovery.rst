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

4 Clamped slew node and RC timer
--------------------------------

A first cut of the repair asked by X4 and Q2 was simulated on commit b1bc69d and then withdrawn, because it misses the row at more corners than the circuit it replaces. Its parts are these:

- quiet is a fifth input of the condition gate, so a supply slew resets the timer until bias_good has risen, and the timer alone sets the rise.
- The timer is a resistor of 0.8 Mohm (res_high_po) charging 1 pF, because the DAC settling after the conditions hold should scale with the core's RC.
- A clamp (a mirror of the slew diode against six fifths of the trip current, feeding a sink on the slew node) keeps the slew node within n VT ln(6/5) of the trip, so that recovery is no longer C n VT / I_th.
- The threshold copies hang from a gate line of their own (vps, a PMOS diode fed by an NMOS copy from vn).

The last part fixes a failure met on the way. With eleven threshold copies on vp, their gate charge moved as quiet and the clamp node switched, vp sat 0.16 mV off its final value for microseconds after bias_good rose, and ramp_current_error_pct read -0.058% (1 us ramp) and -0.067% (20 us ramp) at tt against -0.007% and -0.005% before. With the copies on vps it reads within 0.005% at every case in the table below.

The table gives bg_after_dac_us of the first cut and the timer's own time (bias_good's rise less the last rise of the condition gate), in us, from the startup testbench deck with internal nodes saved, on the schematic.

.. list-table::
   :header-rows: 1

   * - Case
     - tramp = 1u
     - tramp = 20u
     - Timer
   * - tt
     - 0.105
     - 0.444
     - 0.445
   * - ss_cold
     - 0.297
     - 0.558
     - 0.559
   * - ff_hot
     - 0.144
     - 0.363
     - 0.363
   * - ss_cold_lowrc
     - 0.084
     - 0.712
     - 0.346
   * - ff_hot_highrc
     - 0.196
     - 0.605
     - 0.605
   * - ff, 85 C, 1.71 V
     - 0.148
     - 0.368
     - 0.368
   * - ff, -20 C, 1.89 V
     - 0.032
     - 0.327
     - 0.326
   * - ss, 85 C, 1.71 V
     - 0.564
     - 0.599
     - 0.598
   * - tt, -20 C
     - 0.100
     - 0.431
     - 0.430
   * - tt, 85 C
     - 0.123
     - 0.473
     - 0.472

Five cases miss. Two causes remain. The RC timer spreads from 0.33 to 0.61 us, about as widely as the 0.5 us window, while the time from the conditions to the DAC's 0.1% point after a 1 us ramp spreads only from 0.22 to 0.42 us. After a 20 us ramp quiet still recovers 0.3 to 0.9 us after the supply stops (0.9 us at ss_cold), so the clamp recovers far more slowly than C n VT / (6 I_th) predicts. The slow transition of quiet through the restless gate's threshold and the gate capacitance of the two 25 um mirrors on the slew node were seen, but their share was not measured. With a 20 us ramp the condition gate's rising edge also kicks the DAC output by up to 1.3% for about 1 ns through the isense node, and that kick then marks the DAC's 0.1% point, so the 20 us figures at most corners equal the timer's time.

After a 1 us ramp the DAC output passes 50% and 99% of its final value within 0.09 to 0.20 us of each other and then takes another 0.06 to 0.46 us to come within 0.1%. Most of the spread lies below 1%, so a threshold of the isense condition nearer the full current would narrow it little. It was not tried.
