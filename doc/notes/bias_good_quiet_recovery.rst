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

5 Slew check removed, ramp-current timer
----------------------------------------

Since the supply-rejection repair of the reference and trim DAC (cbbf85b and 7d971e0), the DAC output no longer reads high while avdd rises. On a 20 us ramp it comes within 0.1% while avdd is still rising and then stays within 0.1% at every corner, so the reason for the slew check is gone. With the check in place, bias_good waited for the detector's rising threshold (about 1.66 V on the ramp) and then for quiet to recover after the ramp stopped, 3.01 us after the DAC's 0.1% point at tt and 3.34 us at ff_hot.

Two mechanisms set the supply at which the DAC comes within 0.1% on a 20 us ramp. They were read from the startup testbench with internal nodes saved.

- At tt, ff_hot and ff_hot_highrc the DAC is on from about 1.46 V, and its error then decays with the headroom of the core's NMOS cascode xcn. At the 0.1% point vp sits only 53 mV (tt) and 73 mV (ff_hot) above n2d, against 267 mV once the supply is at 1.8 V, and n2d is 10 to 11 mV below its final value.
- At ss_cold and ss_cold_lowrc the DAC's cascode bias (vcasc) is still held 0.6 V low by the boost path at 1.60 V, so the DAC output stays 90 to 95% low until the bias snaps up at about 1.65 V. The output overshoots and settles within 0.1% about 0.35 us later. The isense condition passes at the snap.

The table gives the supply at the DAC's 0.1% point on a 20 us ramp.

.. list-table::
   :header-rows: 1

   * - Case
     - DAC within 0.1% (V)
     - Set by
   * - tt
     - 1.572
     - xcn headroom
   * - ss_cold
     - 1.693
     - vcasc start
   * - ff_hot
     - 1.593
     - xcn headroom
   * - ss_cold_lowrc
     - 1.669
     - vcasc start
   * - ff_hot_highrc
     - 1.523
     - xcn headroom

The point moves by 170 mV over the five corners.

The repair has three parts:

- The slew check, its capacitor and the quiet input of the output gate are removed, so bias_good rises when the timer passes.
- The timer is charged by copies of the PTAT and CTAT shares of the ramp current (xtim1 from vp, xtim2 from pc) in place of a copy of the core current, and keeps its 1 pF. After a 1 us ramp the DAC comes within 0.1% 0.24 (tt) to 0.37 us (ff_hot_highrc) after the conditions hold. The core-current copy passed after 0.21 us at ff_hot and 0.44 us at ss_cold, a spread of 2.1, and the new timer passes after 0.38 us (ff_hot) to 0.63 us (ss_cold), a spread of 1.7.
- xrdh is cut from l = 10 to l = 3 and the divider recentred (xrdu l = 136, xrdl l = 406). On the ramp the detector reads good at 1.60 V (ff_hot) and 1.61 V (tt), 50 to 60 mV lower than before, while bias_good still falls 31 to 92 mV above the DAC's 1% point at 15 mV/us.

A first cut (fbbcf09) kept the core-current timer with 1.75 pF and lowered the divider by 3% without cutting xrdh. It met the row at 1 us everywhere, but at ff_hot bias_good fell only 0.8 mV above the DAC's 1% point, and at ss_cold the 0.77 us timer let the recovery from the 100 mV droop of the supply_disturb testbench (window D) run into window E, which then counted as misjudged.

The table gives bg_after_dac_us in us from the startup testbench on the schematic, at commit 6042b8e. The last column gives the figure against the DAC's own 0.1% point, ignoring a kick of 0.09 to 0.16% that the condition gate's rising edge couples into the DAC output for under 20 ns. At tt the testbench takes that kick as the 0.1% point.

.. list-table::
   :header-rows: 1

   * - Case
     - tramp = 1u
     - tramp = 20u
     - 20u, own point
   * - tt
     - 0.285
     - 0.493
     - 0.905
   * - ss_cold
     - 0.316
     - 0.175
     - 0.175
   * - ff_hot
     - 0.077
     - 0.357
     - 0.429
   * - ss_cold_lowrc
     - 0.119
     - 0.051
     - 0.051
   * - ff_hot_highrc
     - 0.239
     - 1.452
     - 1.467
   * - ff, 85 C, 1.71 V
     - 0.146
     - 0.370
     -
   * - ff, -20 C, 1.89 V
     - 0.126
     - -0.373
     -
   * - ss, 85 C, 1.71 V
     - 0.405
     - 1.644
     -
   * - tt, -20 C
     - 0.205
     - 0.350
     -
   * - tt, 85 C
     - 0.283
     - 0.526
     -

Every 1 us case holds. Five 20 us cases miss, tt among them once the kick is set aside. Each miss has one of two causes.

- At ff_hot_highrc, ss at 85 C and tt at 85 C the DAC comes within 0.1% at 1.52 to 1.57 V, while the detector reads good only near 1.60 V and the timer then adds 0.4 to 0.6 us. A detector that is a ratio of resistors has the same threshold at ff_hot and ff_hot_highrc. At ff_hot the DAC output is 1% low at 1.510 V on a falling supply, so the falling threshold must stay above 1.510 V. At ff_hot_highrc the timer must pass at least 0.37 us after the conditions hold (1 us ramp), so on a 20 us ramp the detector must read good by 1.523 + (0.5 - 0.37) x 0.0855 = 1.534 V. That leaves 24 mV for hysteresis and for the detector's lag on both slopes, against 58 mV measured at ff_hot (rising 1.600 V on the ramp, bias_good falling at 1.5415 V). A replica of the xcn headroom can only hold bias_good back, so it cannot close this gap. A level check whose threshold follows the resistor corner, or a timer that the level check does not restart, would be needed, and the second conflicts with X5.
- At ff and -20 C with 1.89 V the DAC output comes within 0.1% at 17.0 us and then drifts back to -0.101% at 17.87 us while avdd still rises, so bias_good rises 0.37 us before the DAC's last 0.1% point. The error left by the rising supply is therefore about 0.1% at this crossing, and the slew check was not yet redundant there.

The table gives the supply_fall testbench figures in mV at commit 6042b8e. The rows ask for at least 0 mV, and bias_good rose falsely in no case.

.. list-table::
   :header-rows: 1

   * - Case
     - slow_fall_margin_mv
     - fast_fall_margin_mv
   * - tt
     - 73.5
     - 249.9
   * - ss_cold
     - 91.6
     - 239.9
   * - ff_hot
     - 31.5
     - 234.8
   * - ss_cold_lowrc
     - 49.7
     - 174.9
   * - ff_hot_highrc
     - 84.1
     - 319.9

In the supply_disturb testbench every ripple power-up raised bias_good once and kept it. The table gives the misjudged windows at commit 6042b8e, and on 77833c6 where that was run.

.. list-table::
   :header-rows: 1

   * - Case
     - 6042b8e
     - 77833c6
   * - tt
     - 0
     - 1 (D)
   * - ss_cold
     - 1 (E)
     - 1 (D)
   * - ff_hot
     - 0
     -
   * - ss_cold_lowrc
     - 0
     -
   * - ff_hot_highrc
     - 1 (E)
     - 1 (D)

In window D (the 100 mV droop for 200 ns) bias_good falls at every corner. The DAC output now moves by 0.10 to 0.25% in that window (0.14% at tt), against 0.09 to 0.10% on 77833c6, so the fall is now right. The extra movement probably comes from the timer copies on vp and pc, whose drains switch with the condition gate, but that was not isolated and is itself a disturbance of the DAC output. The timer then passes 0.56 to 0.63 us after the droop ends, and window E starts 0.58 us after it, so bias_good is still low at the start of window E with the DAC output within 0.05%.

Mismatch was not run. The 20 us figures rest on the detector's threshold, whose offset was estimated at tens of millivolts in the note "Bias-good supply check gives up on a collapsing supply", so they hold no margin for it. With the first trial now falling while avdd still rises, ramp_current_settling reads -0.038% at tt and -0.053% at ff and -20 C after a 20 us ramp, against -0.004% before.

The figures are from the startup, supply_fall and supply_disturb testbenches on the schematic. The own-point column and the internal edges come from a copy of the startup deck that also saved internal nodes.

6 Merged repair and the limit of a supply threshold
---------------------------------------------------

The circuit of section 5 was merged with the final supply-rejection repair (cda0df9, off NMOS drains balancing the core and the ramp branch), and a droop now holds bias_good low only while it lasts and leaves the timer running (c541be9, note "DAC output moves with supply disturbances that bias_good cannot see"). The table gives bg_after_dac_us in us from the startup testbench on c541be9 at the five corners, and from make crossings on d9859d3 at the crossings.

.. list-table::
   :header-rows: 1

   * - Case
     - tramp = 1u
     - tramp = 20u
   * - tt
     - 0.257
     - 0.474
   * - ss_cold
     - 0.279
     - 0.140
   * - ff_hot
     - 0.065
     - -0.392
   * - ss_cold_lowrc
     - 0.094
     - 0.032
   * - ff_hot_highrc
     - 0.217
     - 1.449
   * - ff, 85 C, 1.71 V
     - 0.177
     - 0.352
   * - ff, -20 C, 1.89 V
     - 0.109
     - -0.428
   * - ss, 85 C, 1.71 V
     - 0.358
     - 1.588
   * - tt, -20 C
     - 0.183
     - 0.336
   * - tt, 85 C
     - 0.261
     - 0.507

Every 1 us case holds, and five 20 us cases miss. With the supply rejection merged the DAC output at ff_hot comes within 0.1% of its final value only at 17.69 us (1.672 V of 1.89 V), while the detector reads good at 16.94 us (1.60 V) and the timer passes 0.36 us later, so bias_good rises 0.39 us early. At ff_hot_highrc the DAC is within 0.1% at 17.83 us (1.525 V of 1.71 V), the detector reads good at 18.70 us and bias_good rises at 19.28 us. These two points are read from a copy of the startup deck that saved the internal nodes.

The limit is the DC supply sensitivity of the ramp current, 0.39 to 0.57%/V over the corners (supply bench on 30a09e5). On a slow ramp the DAC output comes within 0.1% of its final value once avdd is about 0.2 V below the final supply, wherever that final supply lies in the range, and at ss the headroom of the DAC's cascode bias sets the point near 1.69 V instead. The window of 0.5 us is 45 mV of a 20 us ramp, so a bias_good that waits for a supply threshold cannot rise inside it at every final supply. Meeting the row needs a ramp current about four times less sensitive to avdd, so that the headroom knee sets the point at every corner, or a condition that reads the DAC's settling itself. Neither was built, and the row stays listed as unmet with these figures. A bias_good that rises early on a slow ramp leaves the first trial within 0.06% of the final current (ramp_current_settling), and one that rises late delays the calibration.
