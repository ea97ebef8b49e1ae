rowramp bias: design review
===========================

1 Findings on the plan
----------------------

The plan was reviewed before design work by hand calculation of concrete
cases. Each finding below gives the failing case, its severity, the fix
that the design carries and the test or run that covers it. No limit of the
specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - With I_ramp = I_u (128 + code) centred at code 64, an untrimmed
       slope of 0.72 needs code 139. The search saturates at 127 and the
       reference reads 117.
     - I_ramp = I_u (96 + code), typical near code 50, and a CTAT branch in
       the reference so that R and C alone set the untrimmed slope.
     - trim_window row (calibrated bench, trim code 8 to 119 at every
       corner); the crossings run is not made yet and is listed as pending
   * - R2
     - serious
     - Comparing vin with the absolute ramp carries the ramp start offset
       into zero signal, so an empty channel can trip before the count with
       no defined code.
     - Comparators auto-zero on the held ramp start level against the dummy
       storage capacitor, and the signal enters as a step. A trip before the
       count reads 0.
     - typ and calibrated benches (a channel at code 1); offset bench at
       zero signal
   * - R3
     - serious
     - The error budget left out both comparator offsets and was judged at
       code 126 only, which gives 3.4 to 3.9 LSB at the top.
     - Budget at codes 2 and 124, 1 mV offset sigma target, half-unit DAC
       cell switched on after the search.
     - offset bench (30 samples); the pattern holds a channel near 124
   * - R4
     - serious
     - Switching the storage plates onto the ramp bus moved it by about
       0.6 V, leaving a pattern-dependent start offset of up to 4 LSB.
     - The ramp bus is never switched to the inputs. C_c+ stays on it and
       the signal enters through node P.
     - ramp_start_shift row (ramp bench, start level with the pattern at
       zero and at full scale, within 0.5 mV). The first ramp bench showed
       1.5 to 2.1 mV from the select step, so sel now rises two cycles
       before the release
   * - R5
     - serious
     - The count ran to 330 ns and untripped channels were set after it, so
       the top code of a slightly slow ramp came after 330 ns.
     - Count starts two half-periods after the steering edge, and an
       untripped channel reads 127 when the count enters code 127.
     - calibrated bench, fullscale_ns at every corner
   * - R6
     - serious
     - Ramp lag plus comparator delay spread from 6 to 8.9 ns over the
       corners, so no fixed count start fits.
     - OTA beta times f_u at least 80 MHz at ss_cold, count-start delay
       held in a register.
     - calibrated bench, errors of the lowest and highest channel at every
       corner; ota_loop bench
   * - R7
     - moderate
     - The loop bench broke only the integrating loop. In reset the OTA is
       a follower with the switch in its loop, at 46 to 53 degrees.
     - The ota_loop bench measures both loops and prints the worse.
     - ota_loop bench at every corner
   * - R8
     - moderate
     - A 2 us wait equal to the reference start limit lets a 1% low current
       move the MSB decision by about 2 codes.
     - The search waits 3 us and ends near 6.2 us.
     - make calib record; calibration_time row (model, not built yet)
   * - R9
     - minor
     - Current steered into the summing node drives the integrator output
       down, so no comparator trips.
     - The DAC sinks current from the summing node.
     - ramp bench fails on a ramp that does not rise; calibrated bench
       fails unless more trim gives a faster ramp
   * - R10
     - minor
     - An offset sigma of 1.5 mV leaves 11% margin against 5 mV at
       3 sigma, inside the uncertainty of a 30-sample estimate.
     - Target 1 mV sigma.
     - offset bench
   * - R11
     - minor
     - Bisecting vin for the offset costs about nine runs a sample.
     - Short bisection runs, with alterparam keeping the sample.
     - CI wall time, recorded with each landing

2 Second review
---------------

A second reading of the plan and the specification found four more cases.
Each was checked by the shortest simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - The trim range left out the charge-sharing gain g. With g = 0.9 the
       ramp must run at 2.25 V/us, so a unit of 5 uA / 146 puts typical
       near code 35, and a ramp 1.45 times fast is still 6% fast at code
       0.
     - The unit is g times 5 uA / 146, about 31 nA (iref / 192 in the trim
       DAC). g is 0.904 at tt on the channel bench.
     - typ and make calib at tt (trim 51); trim_window row on the
       calibrated bench at every corner
   * - S2
     - serious
     - A reference stuck in its zero-current state settles at once to its
       leakage, so a bench that times settling to the final value passes
       it.
     - The startup bench fails unless each output current lies in a window
       around its design value before settling is timed.
     - startup bench at every corner
   * - S3
     - moderate
     - Offset was measured at zero signal only, where the preamp has its
       best headroom. At code 124 both inputs sit 0.6 to 0.7 V higher.
     - The offset bench also finds the trip near code 124, relative to the
       same sample with mismatch turned off, and prints the worse of the
       two.
     - offset bench, residual_top_mv and residual_mv
   * - S4
     - moderate
     - With a trim code loaded in place of the search, the half-unit cell
       could be left off, so one code would give two ramps 0.47% apart.
     - The half-unit cell is off only during search trials, and on for
       every other conversion, a loaded trim included.
     - controller simulation in Icarus (loaded code, conversion and second
       load, half on at every steering edge); the self-checking logic bench
       is not built yet and is listed as pending
