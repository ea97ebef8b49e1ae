Controller: reset release and unsynchronised inputs
===================================================

1 Failure
---------

rst_n reset every register directly, and the SDC timed it as a
synchronous input. A release that met recovery at the state register but
not at trim, half and load_seen left, with a strapped trim, trim 0, half 0,
cal_fault 1 and cal_code 127 until the next reset (design review W3).
trim_load and delay_load fed their edge detectors straight from the pins.

2 Cause
-------

An asynchronous release reaches the registers at different times within
the clock cycle, so they can leave reset on different edges.

3 Fix
-----

rst_n asserts at once and releases through two flops (reset_meta,
reset_sync), and reset_sync resets every other rising-edge register. The
falling-edge registers are reset from reset_fall, which copies reset_sync
on the falling edge and asserts with rst_n, so that their recovery is
timed over a whole period. They are cleared while the controller is idle,
so their later release changes nothing.

trim_load, delay_load and bias_good pass two flops each before any logic
reads them, and the load edges are taken after the synchroniser. The data
words travel with their loads (note "Controller: data taken after the
load"). In the SDC, the paths from these pins to the first flops get a
bound of one period and no hold check, and recovery and removal are timed
from reset_sync and reset_fall. The logic bench
releases reset at 0.1 ns steps across a whole clock cycle on the searched,
strapped and loaded paths and finds the same trim, reference code and
steering edge at every step. A release on the rising edge itself may be
taken by that edge, and the first steering edge then comes one cycle
earlier.
