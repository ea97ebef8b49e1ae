Supply edges pass through the reference and the DAC drivers
============================================================

1 Failure
---------

In the supply_disturb testbench on 0caf1c6, with bias_good high, the DAC output (100 ns mean) moved 0.59 to 0.92% on the 50 mV steps, 0.20 to 0.29% on 30 mV at 10 MHz, 0.11 to 0.17% at 100 MHz and 0.08 to 0.12% on the slew from 1.80 to 1.89 V in 5 us. The DC sensitivity is only 0.2 to 0.35%/V, so three or four windows were misjudged at every corner.

2 Cause
-------

Copies of the testbench at tt fed the reference and the DAC from separate supplies, one clean and one disturbed, and an AC analysis about the operating point gave the sensitivity of iref_ramp and of the DAC output to each supply. The table gives that analysis before the fix.

.. list-table::
   :header-rows: 1

   * - Frequency
     - iref_ramp from the reference supply
     - DAC output from its own supply
   * - 10 kHz
     - 0.25%/V
     - 0.05%/V
   * - 100 kHz
     - 1.5%/V
     - 0.12%/V
   * - 1 MHz
     - 13%/V
     - 0.95%/V
   * - 10 MHz
     - 40%/V
     - 24%/V
   * - 100 MHz
     - 61%/V
     - 157%/V

Above about 20 kHz the reference rises at 20 dB per decade, so it passes a charge for every supply edge. A supply edge draws C dV/dt from the ground-referred capacitance at vp, mostly the drain of the core cascode xcn (W = 160 um). xp2 supplies that current and xp1 mirrors it into the diode side, where the loop amplifies it several times. V_SG on vp then lags avdd by 3.5% of a supply change at 1 MHz and by 9% at 10 MHz, which at gm/ID 7 is most of the figure above. Adding 115 fF from vp to ground raised the 1 MHz figure from 13 to 19%/V, while 3 pF from vp to avdd lowered it only to 11%/V, because a capacitor to avdd spreads the charge in time but does not reduce it. A 50 mV step kicked iref_ramp by 1.7%, which decayed over about 100 ns. The drain of xfol at pc and the well of the ramp cascode xcr add smaller charges of the same sign.

On the DAC side, every on switch has its gate at avdd and couples about 16 fF into isum or idump. A 50 mV step gave a pulse of -0.115% in the 100 ns mean, exactly 100 ns long. The cascode gate vcasc of the gate-line follower sits on the overlap of xcasc to avdd and passed the rest, about 10%/V at 10 MHz.

3 Fix
-----

The table lists the changes.

.. list-table::
   :header-rows: 1

   * - Device
     - Change
     - Reason
   * - xcn
     - W/L 160/4 to 40/1
     - a quarter of the drain capacitance at vp
   * - xrc
     - L 41 to 53 um
     - restores n2d (0.20 to 0.23 V) and the core current
   * - xcbal
     - off nfet_01v8 (W/L 180/1) with its drain on p1d
     - draws the same charge on the diode side, so the loop holds
   * - xcvp
     - 2 pF from vp to avdd
     - holds V_SG on vp above a few MHz
   * - xcr
     - W/L 16/4 to 8/2
     - half the drain in the well at avdd
   * - xcprd
     - off nfet_01v8 (W/L 12/1) with its drain on prd
     - takes from iref_ramp the charge that xcr's well and xfol add
   * - xcvc
     - 0.5 pF from vcasc to avss
     - holds the cascode gate of the follower
   * - xrdrv, xcdrv
     - switch drivers on a supply filtered by 75 kohm and 2 pF
     - spreads the switch gates' charge over 150 ns

The core current (10.08 uA) and iref_ramp (5.904 uA) at tt agree with the values before the change within 0.05%. The table gives the AC analysis at tt after the fix (cda0df9).

.. list-table::
   :header-rows: 1

   * - Frequency
     - iref_ramp from the reference supply
     - DAC output from its own supply
   * - 10 kHz
     - 0.35%/V
     - 0.05%/V
   * - 1 MHz
     - 0.29%/V
     - 0.82%/V
   * - 10 MHz
     - 1.6%/V
     - 5.6%/V
   * - 100 MHz
     - 68%/V
     - 8.1%/V

Above 10 MHz the well of xcr still couples avdd into iref_ramp directly, but the 3.2 pF of xcomp filters it, so the DAC output moves by only 5.3%/V of the reference supply at 100 MHz. The DC part rose from 0.25 to 0.35%/V, mostly because xcn is shorter (0.29%/V with L = 2 um in the same analysis). That is 0.06% over the supply range.

The two balancing devices are drains of the same kind as the ones they balance, and their widths were set for the least error at 1 MHz. MIM capacitors in their place (0.1 pF and 9 fF) balanced tt well but missed by a factor of three at ss_cold_lowrc, where the MIM corner moves one way and the junctions another (50 mV step 0.085% against 0.052% now).

Three other tries were dropped. A 2 pF capacitor on vcasc held the cascode gate near 0.95 V until 2.5 us at power-up (startup testbench at tt), which left the DAC 3.4% off at the first trial. With 1.5 pF, tried together with the 400 ns driver supply below, the reference settled only after 2.09 us at ss_cold, against a limit of 2 us. A driver supply with a 400 ns time constant made the 50 mV step worse at tt (0.070% against 0.045%), because the switch charge, spread over 150 ns, partly offsets the charge that xcasc passes through vcasc in the same 100 ns.

4 Result
--------

The table gives the supply_disturb testbench after the fix (cda0df9), worst DAC output (100 ns mean) in each window.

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

The DAC also rejects a supply ramp better. In the startup testbench with a 20 us ramp it now reaches its 0.1% point 0.2 to 3.1 us before the ramp ends (0.08 to 0.30 us after it before), while bias_good still waits for the supply to stop rising, so bias_good follows the 0.1% point by 0.8 to 3.3 us instead of 0.04 to 0.50 us. With the 1 us ramp the 0.1% point moves by -0.06 to +0.21 us, and the reference settles 0.08 to 0.15 us later (1.87 us at ss_cold against the limit of 2 us). Which of the new capacitors causes this was not isolated.

bias_good stays high through the step, ripple and slew windows at every corner, and the ripple power-ups still raise it once. The 100 mV droop is the window that remains, as described in the note "DAC output moves with supply disturbances that bias_good cannot see". The figures are from the supply_disturb, startup and AC analyses on the schematic.
