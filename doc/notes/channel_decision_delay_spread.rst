Channel: decision delay spreads with the output inverter's release lift
=======================================================================

1 Failure
---------

At the crossing of ff, -20 C and 1.89 V the model's count start offset (ramp lag plus decision delay, less the count start of 2 half-periods) reads -2.12 ns against the row's 1.5 ns (make crossings on 86caa45). The bottom codes then read up to 0.85 LSB low. The five corners of the configuration and the other crossings stay within the row, but the decision delay runs from 1.8 ns at that crossing to 3.9 ns at ss, which leaves no fixed count start with margin on both sides.

2 Cause
-------

A channel testbench with the offset testbench's circuit, a 4.5 uA ramp and the input at code 2.5 was run on 0caf1c6 at three corners and two crossings. The preamp and the second stage are still linear when the ramp crosses the input, so buf_in falls at a steady rate, and the trip waits until buf_in has fallen from its level after the auto-zero release to the first inverter's threshold. That travel is the lift that the hold pfet (xxp) gives buf_in on release, and it differs by a factor of four over the corners.

.. list-table::
   :header-rows: 1

   * - Condition
     - buf_in travel to the threshold
     - buf_in slope
     - out3 at half supply
     - trip delay
   * - tt, 27 C, 1.8 V
     - 0.168 V
     - 77 mV/ns
     - 2.25 ns
     - 2.72 ns
   * - ff, 85 C, 1.89 V
     - 0.086 V
     - 44 mV/ns
     - 1.85 ns
     - 2.53 ns
   * - ss, -20 C, 1.71 V
     - 0.363 V
     - 102 mV/ns
     - 3.55 ns
     - 4.15 ns
   * - ff, -20 C, 1.89 V
     - 0.101 V
     - 72 mV/ns
     - 1.40 ns
     - 1.78 ns
   * - ss, 85 C, 1.71 V
     - 0.249 V
     - 67 mV/ns
     - 3.45 ns
     - 4.12 ns

The trip delay is counted from the crossing of the preamp inputs to trip at half supply. The same lift is the chain's deliberate threshold, which keeps trip low at rest (note "Channel: trip high before the ramp at ss_cold").

3 Status
--------

Not repaired. The repair belongs to the rework of the comparator chain that refers the offset to the channel input: a lift that is smaller and nearly constant over the corners, with more gain ahead of the inverter, narrows the delay spread, and the count start (1 or 2 half-periods) or the steering path is then centred on the new delay. The crossing row stays listed as unmet until then.
