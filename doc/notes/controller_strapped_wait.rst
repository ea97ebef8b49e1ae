Controller: strapped trim and the start-up wait
===============================================

1 Failure
---------

With trim_load held high while reset ends, the controller loaded trim_in
and ran its verify conversion at once. The first steering edge came
112.5 ns after reset and cal_done rose about 0.5 us after it, while the
ramp current out of the trim DAC was still 88 to 93% low (design review
W1). The logic bench expected the 3 us start-up wait first, and this check
was a listed miss.

2 Cause
-------

The wait state tested trim_load ahead of its wait count. The wait existed
for the search alone, because a loaded trim makes no decision on the ramp,
and the whole-circuit benches relied on the early verify to stay short.

3 Fix
-----

Every path from reset now waits on bias_good from the analog core. The
controller synchronises it and counts SETTLE_CYCLES clock cycles while it
is high, with the code of the first conversion already on the DAC (trim 64
with the half-unit cell off for the search, the loaded code with the cell
on for a loaded trim). The count is cleared while bias_good is low, by a
load during the wait and when a start-up begins again. A trim strapped
through reset reaches the sequencer through a synchroniser of the same
depth as bias_good, so the strapped and the searched start-up reach their
first steering edge on the same clock edge. With bias_good high, that edge
is SETTLE_CYCLES + 27 rising edges after the first rising edge that
follows the release of rst_n. The logic bench checks this time exactly on
the searched, strapped and loaded paths and has no listed miss.
