Testbenches: CPU time in the sparse solver and the offset sample phase
======================================================================

1 Failure
---------

A clean-clone CI run on fb97844 took 183 CPU-minutes, 41.7 times one typ
run at tt, against the budget of 30 (design review X6 and Q1). The
whole-circuit, short-run and ramp decks of the calibrated, model, supply and
ramp testbenches and the 90 offset samples made up most of it.

2 Cause
-------

ngspice solved the whole-circuit decks with its default sparse solver
(Sparse 1.3). The whole circuit has about 5200 equations with the extracted
integrator and needs about three Newton iterations a time point, so the
solver's factor and solve steps weigh heavily next to the device
evaluation.

The offset testbench ran a 75 ns sample phase before samp fell in each of
its ten runs. The run starts from the operating point with samp, rst and az
high and vin constant, which is already the settled sample phase, so those
75 ns changed nothing but cost 0.1 ns steps.

3 Fix
-----

The short-run, whole-circuit and ramp decks select KLU (`.option klu`). The
table below gives single runs of the same deck with each solver, at tt on
this machine.

=============================================== ========= ======
Run                                             Sparse    KLU
=============================================== ========= ======
short run, trim 64, 360 ns                      30.1 s    20.6 s
whole circuit at 1.71 V, 1320 ns (supply)       132.3 s   83.8 s
ramp testbench, three transients                209.0 s   163.2 s
=============================================== ========= ======

With other simulations sharing the machine the saving was smaller: the
decks of the calibrated testbench at tt took 282 s against 216 s, and the
ramp testbench at ff_hot_highrc 178.5 s against 149.2 s. The short run's
slope, lag, held level, trip and decision times agree to within 1e-8
relative, and the whole-circuit run reads the same reference and pattern
codes, with effective inputs within 1e-4 LSB. Over the five corners the
calibrated, supply and ramp testbenches printed the same figures, except
line_shift_mv of the ramp at tt (-0.004929 against -0.004928 mV). The model
testbench moved four figures in their last printed digit (slope_unit_mv_per_us
at tt and ss_cold_lowrc, ramp_lag_ns, decision_delay_ns and start_offset_ns
at ss_cold_lowrc, by 0.0001 ns at most).

The offset testbench starts its sequence 70 ns earlier (samp falls at 5 ns)
and stops its runs 70 ns earlier, with every read moved by the same time.
Its 90 samples printed the same figures as before, except that sample 15 at
tt moved its top residual from 0.1843 to 0.1863 mV, and a sample costs about
18% less CPU.

4 Rejected changes
------------------

KLU in the dac testbench made sample 1 faster (13.1 to 10.1 s), but sent
other samples into true gmin stepping at every code (sample 24 at tt took
185 s against 16 s), and samples 3 and 30 moved their steps by up to
0.004 units, so the dac testbench kept the default solver. It later took KLU together with a limit of 1000 Newton iterations, after the filtered driver supply of the DAC made every code fall back to gmin stepping (note "DAC testbench: gmin stepping at every code"). The offset deck
has about 640 equations and gains nothing from KLU.

A DC sweep over the DAC codes, with the trim bits decoded from one swept
source, hung on samples 19 and 22 at tt, where dynamic gmin stepping
restarted at every point without end (note "DAC testbench: gmin stepping
at every code"). The op loop stays.

A step limit of 500 ps in place of 250 ps saved a quarter of a short run
and a sixth of a whole-circuit run, but moved trip times by up to 0.022 ns
(0.009 LSB) and effective inputs by up to 0.004 LSB, so the limits stay.

KLU was also tried in the startup, supply_fall and supply_disturb decks of the reference, where it saved 3 to 6 s a run at tt. In make crossings on bfdfe73 the supply_fall deck with KLU ran for more than 21 minutes without finishing at tt and at ff, both at -20 C, while the same deck with the default solver finished in 25 s at tt and -20 C. Those three decks keep the default solver.
