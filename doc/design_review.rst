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
       corner; ota_loop bench; project row count_start_offset (ramp lag
       plus decision delay within 1.5 ns of the count start, from the
       model's parameters at every corner)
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
     - The search waits 3 us; cal_done rises 6.62 us after reset at every
       corner (model bench, release run on bf8dd95).
     - make calib record; calibration_time row (model bench at every corner)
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
     - logic bench, case 4 (half-unit cell off in every search trial and
       on at every steering edge after the search, a loaded code and a
       second load); planted logic fault ctrl_loaded_half_off

3 Review of the first landing
-----------------------------

The landed netlists, benches and controller were read again, the typ
waveforms were read at tt and at 1.71 V, and the short benches and the
calibrated bench were run at eight crossings. Seven faults were found.
Each entry gives the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - The loop bench loaded both loops with 30 fF behind each coupling
       capacitor and an ideal sink on the summing node. With the coupling
       capacitors grounded at their far side the reset loop read 64.6
       degrees at tt and 59.7 degrees at ss, low R and C, -20 C, 1.71 V.
     - The bench drives the real channels, DAC, reference and bus wire in
       four switch states (reset, hold, ramp, top of ramp). In reset the
       far side of C_c+ reaches the bias line through about 20 kOhm, not
       ground. Every mode holds at least 80 degrees, so the
       compensation and the reset switch stay.
     - ota_phase_margin at the five corners in both configurations (the
       drawn core's own row on its extraction); make crossings record
   * - V2
     - serious
     - With trim 51 found at 1.8 V, the ramp ran 1.17% slow at 1.71 V
       (13%/V): the pattern read up to 1.7 LSB high and typ printed 2
       LSB.
     - The beta multiplier's K side, its PMOS and the ramp mirrors are
       cascoded, which takes the slope from 12.5 to 0.28%/V at tt. The
       supply testbench then showed the top codes tripping early at ff,
       85 C, 1.71 V, from the lvt reset pfets of the preamp inputs
       leaking. Those two pfets are standard-Vt.
     - project row supply_drift (trim found at 1.8 V, conversion at 1.71
       and 1.89 V) at the five corners
   * - V3
     - moderate
     - Codes were judged at code centres only. From trip times the
       transfer at tt is 1.0044 x - 0.37 LSB, so inputs at a code edge
       read one code low.
     - typ and calibrated print offset_lsb and gain_error_pct, a line
       fitted to the effective inputs that the trip times give for the
       four pattern channels. The offset (about -0.3 LSB) is left as it
       is, inside the error budget.
     - typ at tt, calibrated at the five corners
   * - V4
     - moderate
     - The select step of +18 mV on the bus pulsed trip0 (input 1.5 LSB)
       until 7.2 ns before the latches arm at tt.
     - calibrated prints select_margin_ns, the time from the last trip
       pulse after the select edge to the arming clock edge (10 ns with
       no pulse). It stays above one clock cycle at every corner, so the
       select timing stays.
     - calibrated at the five corners; make crossings record
   * - V5
     - moderate
     - The DAC's dump current returns into vbot, so vbot steps by that
       current times its source resistance at the steering edge.
     - The README's pin table asks for at most 100 ohm at vbot (a step
       under 0.7 mV, about 0.1 LSB, at trim 127), and every bench drives
       vbot through 100 ohm with 10 pF at the pin.
     - every bench
   * - V6
     - minor
     - fullscale_ns was the controller's register time only, 324.99 ns at
       every corner.
     - Channel 2 converts the centre of code 126 in the over-range
       conversion, must trip and read within 2 LSB, and fullscale_ns is
       the later of its trip and the register showing 127.
     - conversion_time and channels_calibrated (top_error_lsb)
   * - V7
     - minor
     - The sample gate comment gave a 2 ns time constant; the waveform
       gave 7.8 ns at 1.23 V. At ss_cold, 1.71 V it was 19 ns near
       0.95 V and left 4.4 mV (0.7 LSB) of a step after the sample phase.
     - The four sample gates are 2.5 um wide (worst 6.8 ns), and the
       comment gives the measured figures.
     - project row sample_settling at the five corners

4 Review of the release candidate
---------------------------------

The release candidate was reviewed with the model, logic, flow and drawn
integrator in place. The table below gives the findings repaired on the
start-up, latching and reset, with the runs that show each repair. Every
figure comes from `signoff sim` runs on the tree that carries the repair,
at tt unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - serious
     - A trim strapped through reset was verified 112.5 ns after reset,
       while the DAC output was 88 to 93% low.
     - The reference raises bias_good once it has started, the DAC gate
       line (now driven by a cascoded native follower) carries most of its
       current, the supply has stopped rising and an analog timer has run.
       The controller counts 16 cycles after it on every path, with the
       first conversion's code on the DAC.
     - project row ramp_current_settling: within 0.0015% at the five
       corners after 1 us and 20 us supply ramps; logic_bench with no
       listed miss; ctrl_loaded_half_off caught (153 failures); make
       powerup (trim 60, reference 111, cal_done 7.03 us after the supply
       ramp starts)
   * - W2
     - serious
     - A trip during the latch clear release read 127, and a trip at the
       read edge could read 0.
     - The early flag samples after arming, the latches freeze when code
       127 is entered and their contents are held 131 half-periods after
       the steering edge.
     - logic bench trip sweeps in 0.1 ns steps at the arming, early
       sample, freeze and hold edges on every channel
   * - W3
     - serious
     - rst_n had no synchroniser and the load pins fed edge detectors
       directly.
     - Reset synchroniser and two-flop synchronisers on trim_load,
       delay_load and bias_good; the SDC bounds the pins into the first
       flops and times recovery from the synchroniser.
     - logic bench reset release in 0.1 ns steps over a cycle on three
       paths; flow rows
   * - W5
     - serious
     - Code 126 was missing at count delay 4.
     - The delay register allows 1 and 2 half-periods; loads and starts
       while busy are held.
     - logic bench every code at both delays; model density at both
       delays (dnl 0.030 LSB at tt)
   * - W11
     - moderate
     - Setup was taken at ss_100C_1v60 and hold at one fast view.
     - Setup at ss_n40C_1v60 and hold at both fast views, with counts and
       latches restructured so that no arithmetic sits on a half-period
       path.
     - flow: setup +0.092 ns, hold +0.152 ns, no violation
   * - P2
     - serious
     - Reading the codes a cycle later would move full scale to 330 ns.
     - The code pins decode the held contents without a register.
     - conversion_time 327.5 ns (calibrated bench); at ss_n40C_1v60 the
       routed pins settle about 331 ns after the ramp starts, left open
       (note "Controller: code pins past the conversion time")
   * - P4
     - serious
     - The reference's start-up sense reads 'started' at a tenth of its
       current.
     - bias_good as under W1, low in the zero-current state and falling on
       a supply dip below about 1.4 V.
     - startup bench at the five corners and two ramps
   * - P5
     - serious
     - A 3 us wait in every whole-circuit run would double CI.
     - The analog timer sits before bias_good, so a bench that starts from
       its operating point pays 16 cycles and the synchronisers. A
       microsecond of the typ deck costs 98 CPU-seconds idle and 128
       converting at its 50 ps step, and 36 and 60 at 250 ps.
     - CI wall and CPU time

5 Review of the start-up and latching repairs
---------------------------------------------

The start-up and latching repairs were reviewed with probes of the
controller in Icarus, start-up decks at the corners and crossings and a
clean-clone CI run, and the plan of the repairs was reviewed against the
work that follows it (Q1 to Q5). The table below gives each finding with
the run that shows its repair. Figures come from `signoff sim` runs on the
schematic, with the ramp integrator extracted, unless a record is named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - X1, Q4
     - serious
     - A conversion during which bias_good fell for 100 ns was delivered
       with codes up to 6 high and nothing marked it.
     - The bias_lost pin is loaded with the pattern codes and covers the
       synchronised bias from two cycles before the conversion begins to
       the edge after the code hold. A disturbed trial or verify restarts
       the calibration. The second d_cosim output vector leaves room for
       the 8-bit codes of the sparse readout.
     - logic bench: bias_good low for 100 ns at start + 20 ns (codes
       20 60 100 120, bias_lost 1) and at steer + 100 ns (codes 20 61 102
       122, cal_code 114, bias_lost 1), the model's DAC 5% low meanwhile
   * - X2, Q3
     - serious
     - A start while the bias was low after calibration left busy low,
       and a start taken during the verify saw a 5 ns gap in busy.
     - busy rises on the edge after the accepting edge of each request pin
       (README section 2.2) and stays high with no gap until that
       request's codes or verify are in. start is stated synchronous to
       clk, so no raw pin feeds a flop other than a synchroniser.
     - logic bench: busy on every edge for a start in the wait, in each
       trial, in the verify, in a conversion, in a load's verify and with
       bias_good low for 1 us in idle
   * - X3, Q4
     - serious
     - A one-cycle trim_load of 40 with trim_in changing to 90 a cycle
       later loaded 90.
     - One load capture (rtl/load_capture.sv) for every load pin: the
       data word passes two flops in step with the load's synchroniser,
       and the word of the first edge that samples the load high is taken.
     - logic bench: pulses of 1, 2 and 3 cycles on trim_load and
       delay_load with the data changing as the load falls
   * - X7
     - minor
     - Unused state encodings hung with busy high; start's timing, the
       code pins before the first conversion and a delay load during the
       wait were not stated; the power-up record named a commit that did
       not hold its tree.
     - Encodings 5 to 7 return to IDLE; README section 2 states the rest;
       make powerup takes a corner, supply and temperature and records the
       commit it ran on.
     - logic bench upset cases; tests/cases/powerup_record.csv
   * - X8
     - moderate
     - At a fixed trim the DAC output moved by -1.25% at -20 C and +1.38%
       at 85 C (tt), because the diode's drain follows the gate line plus
       the native follower's V_GS, both falling with temperature.
     - The ramp branch takes slightly more CTAT than PTAT current, which
       gives iref_ramp a TC of about -0.016%/K against the ratio's +0.016%/K
       (note "Bias: ramp current against temperature").
     - project row dac_temperature_drift: -0.054, -0.335, +0.322, -0.302
       and +0.295% at tt, ss_cold, ff_hot, ss_cold_lowrc and ff_hot_highrc;
       make calib at tt, ss_cold and ff_hot (trims 59, 98, 24)
   * - X4, Q2
     - serious
     - At the ss, 85 C, 1.71 V crossing bias_good rose 4.88 us after the
       start of a 1 us supply ramp, because the slew node drained through
       a subthreshold diode alone, so calibration ended near 8.6 us.
     - The slew check is gone, since the reference and DAC now follow a
       rising supply within 0.1% (X5). The timer is charged by copies of
       the ramp current's two shares and passes 0.38 to 0.63 us after the
       conditions hold; the supply detector reads good near 1.61 V. The
       row stays open: on a 20 us ramp the DAC's 0.1% point lies about
       0.2 V below the final supply, which no fixed threshold can follow
       (note "Bias-good waits microseconds for the slew check").
     - project row bias_good_delay (pending): 0.257/0.474, 0.279/0.140,
       0.065/-0.392, 0.094/0.032 and 0.217/1.449 us with 1 us and 20 us
       ramps at the five corners on c541be9; ramp_current_settling within
       0.059%; make powerup at that crossing on b14f6f4: cal_done 6.04 us
   * - X5, Q5
     - serious
     - On a slowly falling supply at ss_cold bias_good rose again at
       1.352 V with the DAC output 19.6% low, because the level threshold
       was avdd less a copy of the guarded current times R. The DAC output
       also moved 0.6 to 0.9% on a 50 mV step with bias_good high.
     - A bandgap comparator of two substrate PNP branches on a divider of
       avdd, with hysteresis, takes no current from the core and reads a
       failed supply when its mirror runs out of headroom. A droop
       comparator against a filtered divider holds bias_good low while a
       droop lasts. A capacitor from vp to avdd, smaller cascode drains
       balanced by off NMOS drains, and a filtered supply for the DAC's
       switch drivers cut the DAC's transient supply sensitivity about
       tenfold (notes "Supply edges pass through the reference and the DAC
       drivers" and "DAC output moves with supply disturbances that bias_good
       cannot see").
     - project rows bias_good_slow_fall (32 to 92 mV of margin),
       bias_good_fast_fall (185 to 320 mV), bias_good_false_rises (0),
       bias_good_ripple_startup (0) and bias_good_disturbance (0 windows
       misjudged) at the five corners on c541be9
   * - X6, Q1
     - serious
     - CI spent 540 CPU-minutes on a reviewer's machine, 66 times one typ
       run, mostly in the dac bench's 128 cold operating points a sample
       and the supply bench's repeated search.
     - The dac bench terminates the sense line at both ends and allows
       1000 Newton iterations, which removes gmin stepping from every
       code, and saves only its two vectors. The whole-circuit, short-run,
       ramp and dac decks solve with KLU, the offset runs start from the
       settled sample phase, and the supply bench stops its whole-circuit
       runs once the pattern has read (note "Testbenches: CPU time in the
       sparse solver and the offset sample phase"). Every printed figure
       stayed the same to its last digit or the one before.
     - clean-clone CI on 30a09e5: 147.1 CPU-minutes and 21.5 minutes wall
       against 183.4 and 25.8 on fb97844 and 225.2 and 36.1 on e76f457, on
       the same machine, where one typ run cost 281 CPU-seconds (31.4 typ
       runs); a second run on 7df18a0 with identical figures took 166.1
       CPU-minutes and 23.8 minutes wall against a typ run of 270 s (36.9
       typ runs); the budget of 30 stays open
