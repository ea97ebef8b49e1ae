Controller: code pins past the conversion time
==============================================

1 Failure
---------

With the latch contents held 131 half-periods after the steering edge and
the codes registered by the sequencer a cycle later, the code pins
changed 335 ns after the steering edge, past the 330 ns limit of the
conversion time.

2 Cause
-------

At the kit's slowest view (ss_n40C_1v60) the Gray-to-binary decode does
not fit in the half period between the hold edge and a register after it,
so the code registers had moved to the end of the next full cycle.

3 Fix
-----

The code pins (code0 to code3, cal_code) decode the held contents without
a register. The pattern channels hold only the contents of a pattern
conversion and the calibration channel those of every conversion, so the
pins keep their meaning between conversions. In the calibrated bench at
tt, with the controller in d_cosim, full scale shows at the pins 327.5 ns
after the steering edge. The SDC gives the decode 3.5 cycles, because the
chip reads the codes once busy falls.

On the routed controller at ss_n40C_1v60 (signoff sim of the flow bench,
checked with OpenSTA on its final database) the decoded code reaches the
pins 5.9 ns after the hold edge, while steer leaves its pin at least
2.2 ns after its own edge. At that view, which lies below the macro's
supply and temperature range, full scale therefore reaches the pins about
331 ns after the ramp starts. The transistor row is met, and this
gate-level figure is left open.
