Controller: strapped trim and the start-up wait
===============================================

1 Observation
-------------

With trim_load held high while reset ends, the controller loads trim_in
and runs its verify conversion at once. The first steering edge comes
112.5 ns after reset, and cal_done rises about 0.5 us after reset. The
logic bench expects the 3 us start-up wait first, so this check fails and
is kept as a listed miss in signoff/pending.

2 Cause
-------

The wait state tests trim_load ahead of its wait count. The wait exists
for the search, whose MSB trial moves by about two codes for a 1% low
current (design review R8). A loaded trim makes no decision on the ramp,
so the controller skips the wait.

3 Status
--------

The behaviour is kept. The typ and calibrated benches start from an
operating point with the reference settled and rely on the early verify,
and a 3 us wait would add 600 idle clock cycles of whole-circuit transient
to each of their runs. A board that straps trim_load must therefore hold
rst_n low until the reference has started (2 us after the supplies reach
their range), as the pin table says. Until the controller waits in both
cases, the logic_bench row stays pending. The planted fault that leaves
the half-unit cell off after a loaded trim is reported by the bench
(failures 4 against 1) but counts as no catch while the row fails without
it, so it is pending too.
