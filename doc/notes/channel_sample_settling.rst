=================================
Channel: sample gate settling
=================================

1 Failure
=========

The sample gate comment gave a time constant of about 2 ns on the 1 pF
storage capacitor. The typ waveform showed 7.8 ns at 1.23 V. With 1 um
lvt gates at ss, -20 C and 1.71 V, both devices of the transmission gate
sit near threshold around 0.95 V, and the time constant there was 19 ns.
A step from 1.25 to 0.95 V left +4.4 mV on C_s after the 75 ns sample
phase, and a step from 0.45 to 1.0 V left -3.9 mV (0.7 LSB).

2 Cause
=======

The gate was sized from its resistance at the ends of the span, where one
device is well on. Near the middle of the supply neither device has much
overdrive at the slow corner and 1.71 V, and the weakest level moves with
the corner (0.95 V at ss_cold, 1.15 V at tt).

3 Fix
=====

The four sample gates are 2.5 um wide (nfet length 0.15 um, pfet 0.35
um), and the comment gives the measured time constants. The
sample_settle testbench steps vin across the span, samples for 75 ns and
prints the step left on C_s. Its project row holds that error within
0.05 LSB (0.3125 mV) at every corner.

The table gives the worst level at each corner from `signoff sim
signoff/rowramp.toml sample_settle --corner CORNER` on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Width 1 um, tau
     - Width 2.5 um, tau
     - Width 2.5 um, step left
   * - tt
     - 8.4 ns at 1.15 V
     - 3.3 ns at 1.15 V
     - under 1 nV
   * - ss_cold
     - 19.1 ns at 0.95 V
     - 6.8 ns at 0.95 V
     - +4.5 uV
   * - ff_hot
     -
     - 2.0 ns at 1.25 V
     - under 1 nV
   * - ss_cold_lowrc
     -
     - 5.4 ns at 0.95 V
     - -0.2 uV
   * - ff_hot_highrc
     -
     - 3.4 ns at 1.15 V
     - under 1 nV

The wider gates inject more charge. At tt the pedestal on C_s is -2.08 mV
at 0.45 V and +1.29 mV at 1.25 V (-0.77 and +0.55 mV before), against
-1.68 mV on C_d (-0.62 mV before). The bow from a straight line is 0.35 mV
(0.06 LSB), and the linear part is a gain change of about 0.26% that the
calibration takes up.
