Channel: select step on the ramp bus
====================================

1 Failure
---------

The ramp testbench takes the held ramp level over the last nanosecond
before steer rises, once with every input at vbot and once with every
input at full scale. The two levels differ by 0.7 to 2.1 mV, against the
0.5 mV that the design review allows for a pattern-dependent start level.

2 Cause
-------

sel rises one clock cycle before steer. Node P of each channel then moves
from C_d to C_s, a step of about 0.72 V at full scale. The bus does not
move at that edge when the inputs are at vbot, so the step reaches it
through C_c-, the preamp input pair and C_c+. With five channels at
full scale the bus jumps up about 4 ns before steer rises, undershoots,
and is still recovering at the release. The integrator restores the bus
without changing the charge on C_f, so the glitch leaves no lasting
offset. The least-squares lines of the two ramps differ by less than
0.03 mV at the release.

The results below are from the ramp testbench with the typical trim code
loaded (code 50, schematic, estimated wire loads).

.. list-table::
   :header-rows: 1

   * - Corner
     - Bus peak after select
     - Held level shift
     - Fitted line shift
   * - tt
     - +28 mV
     - -1.53 mV
     - +0.012 mV
   * - ss_cold
     - +18 mV
     - -2.11 mV
     - +0.022 mV
   * - ff_hot
     - +37 mV
     - -0.74 mV
     - +0.026 mV

The glitch also trips a channel whose own input is near the bottom of the
span. A run with channel 0 at the centre of code 1 and the other four
inputs at full scale was made with a scratch copy of the testbench. Trip0
rose 3.9 ns before steer and fell again 2.8 ns before it at tt (3.5 and
2.3 ns at ss_cold, 4.1 and 3.2 ns at ff_hot). The latches arm on the steer
edge, so channel 0 still read code 1 at tt and ss_cold. At ff_hot it read
code 0, with its real trip 1.8 ns into the count, which follows from the
untrimmed fast slope and not from the glitch.

3 Fix
-----

sel now rises two cycles before steer, and the sample phase is one cycle
shorter, so a conversion still takes 90 cycles and the steering edge keeps
its place. The bus has 9 ns to settle before the release. A spurious trip
of a channel near code 0 is expected to clear 5 ns earlier than before,
about 7 ns before the latches arm, but that case has not been run again.
The ramp testbench on the schematic, now run at the trim that puts the
reference at code 112 at each corner, gives the start shifts below. The
offset testbench follows the same sequence.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Held level shift
     - Fitted line shift
   * - tt
     - 49
     - -0.066 mV
     - +0.001 mV
   * - ss_cold
     - 93
     - -0.258 mV
     - +0.015 mV
   * - ff_hot
     - 14
     - -0.0002 mV
     - +0.001 mV

The start shift is kept as the project row ramp_start_shift, within
0.5 mV at every corner.
