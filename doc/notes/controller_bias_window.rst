Controller: conversions disturbed by the bias
=============================================

1 Failure
---------

A pattern conversion during which bias_good fell was delivered as good
(design review X1). With bias_good low for 100 ns from 20 ns after the
start and the model's DAC 5% low meanwhile, busy fell at the normal time
and nothing marked the codes. The first cut of the bias_lost flag in the
logic bench (case 9) then missed two kinds of sample.

* A single low sample at the rising edge 128 half-periods after the
  steering edge left the flag at 0. The late update after the hold edge
  read only the synchroniser output, which was high again by then, and not
  the collected status.
* A low sample one or two cycles before the edge that began a conversion
  was in neither the bias_ok check that lets the conversion begin nor the
  window that started with the conversion.

2 Cause
-------

The CONVERT state never read the synchronised bias. The synchroniser puts
two rising edges between a pin sample and its output, so the last samples
of a ramp are seen only after the codes are held at 131 half-periods.
bias_ok, which holds a start back, is one flop further behind than
bias_sync, so one sample fell between the two.

3 Fix
-----

lost_seen follows both bias_sync and bias_ok between conversions and
collects bias_sync while one runs. bias_lost is loaded with the pattern
codes on their hold edge and may still rise on the falling edges at 133
and 135 half-periods from the collected status, so it covers every sample
up to the rising edge at 132. The search reads the same status at its read
edge. It reads 1 from reset until the first pattern conversion, and leaves
the pins through the second d_cosim output vector. The logic bench (case
9) checks the flag and the codes for bias_good low at start + 20 ns and at
steer + 100 ns (the codes move by up to 2), for one-cycle lows at every
rising edge from 122 to 140 half-periods, for lows one to three cycles
before a start, and for a disturbed trial and verify. All its checks pass.
