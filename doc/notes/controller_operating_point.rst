Controller: first conversion after the operating point
======================================================

1 Failure
---------

In the calibrated testbench at ss_cold with trim 92, the verify conversion
that follows the trim load read the reference 0.46 LSB lower than the two
conversions after it (count value at the trip 111.31 against 111.77 and
111.79). Every channel moved by the same amount, from 1.01 to 1.49 at the
bottom and from 123.75 to 124.20 at the top. The shift was 0.12 LSB at tt
and 0.03 LSB at ff_hot. The ramp itself was the same in all three
conversions to within 0.5 mV.

2 Cause
-------

The d_cosim controller drives its outputs low at the operating point, so
the transient starts with the integrator out of reset (ramp at the rail)
and the sample and auto-zero switches open. At the first clock edge the
outputs take their reset levels, and the channel bias line ibias_cmp
falls up to 390 mV below its settled level. At ss_cold it recovers with a
time constant near 30 ns and was still 18 mV low when the first auto-zero
ended, 117.5 ns into the run. The preamp inputs kept that lower reset level
and the dummy storage node sat 2.5 mV high, so the comparator tripped
1.3 ns early.

Two short runs of the core at ss_cold (trim 92, half-unit cell off, steering
edge at 132.5 ns) show the effect alone. With the controls at their reset
levels in the operating point the count value is 112.14. With the controls
low at the operating point and switched at 2.6 ns it is 111.62, and it is
112.14 again when the steering edge moves to 332.5 ns.

3 Fix
-----

The calibrated, typ and ramp testbenches hold rst_n low for 220 ns, so
the first auto-zero ends about 315 ns after the outputs settle. The verify
conversion of the calibrated testbench at ss_cold then reads 111.81
against 111.78 in the next conversion. The design is not changed, because
a chip holds reset for much longer than this after power-up. The calib
testbench still releases reset at 20 ns, because its first conversion
comes after the 3 us wait.

Every figure in this note is from the schematic.
