===========================================
Bias: calibrated ramp slope against supply
===========================================

1 Failure
=========

With the trim found at 1.8 V, the ramp ran 1.17% slower at 1.71 V (tt,
27 C). The pattern read up to 1.7 LSB high at code 124.5, and the typ
testbench read an error of 2 LSB. A supply that moved after the start-up
search used the whole error budget.

2 Cause
=======

DC sweeps of the reference into the diode of the trim DAC gave an
iref_ramp that moved by 12.5%/V. The core current moved by 19.4%/V, and
by 0.8%/V with the drains of xn2 held at a fixed voltage. Those drains
sat on vp, which follows avdd, and their drain conductance acted against
the 45 mV across xr1. The uncascoded CTAT output mirror xpr2 added
3.7%/V of its own. Slope runs of the core at a fixed trim moved by
12.5%/V at tt, 13.0%/V at ss_cold and 12.2%/V at ff_hot, which is the
reference alone. dvdd alone moved the slope by -0.001%/V.

3 Fix
=====

An lvt cascode (xcn, 160/4 um) holds the drains of xn2 near 0.22 V, with
its gate 0.13 V above vn through xrc in the left branch. xp1 and the ramp
mirrors xpr1 and xpr2 are cascoded by lvt devices with their gates on vp,
which leaves the mirrors about 0.4 V of V_SD at every supply. xr1 and
xpr2 were adjusted to restore the currents (iref_ramp within 0.9% of its
old value at every corner), and xpb is longer. xn1 and xn2 keep their
0.5 um length, because a longer xn1 lowered vn until the start-up sense
device could no longer hold the kick off at 1.89 V.

The table compares the two designs. The figures come from DC sweeps of
the reference, slope runs of the core at the trim found at 1.8 V, and
the startup testbench, all on the schematic.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Before
     - After
   * - iref_ramp, tt
     - 12.5%/V
     - 0.20%/V
   * - Ramp slope, tt / ss_cold / ff_hot
     - 12.5 / 13.0 / 12.2%/V
     - 0.28 / 0.30 / 0.27%/V
   * - Start-up settling, ss_cold
     - 1.41 us
     - 1.58 us

The supply testbench holds the case as the project row supply_drift:
the trim is found at 1.8 V and the whole circuit converts at 1.71 and
1.89 V. The remaining 0.28%/V is worth about 0.04 LSB at code 124 over
the supply range.
