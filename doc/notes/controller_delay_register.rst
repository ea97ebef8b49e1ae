Controller: count-start delay register lost its name
====================================================

1 Failure
---------

With the count-start delay limited to 1 and 2 half-periods, the flow ended
with "instance 'count_delay*' not found" from the SDC, and the timing
session was void. The routed design had -0.12 ns of setup slack at
ss_n40C_1v60 on paths from an unnamed rising-edge flop (_1246_) to the
falling-edge count registers.

2 Cause
-------

count_delay was a two-bit register holding only 1 or 2, so its two bits
were always complementary. Synthesis kept one flop for both and gave it a
generated name, so the multicycle exception of the SDC matched no cell and
the paths from the delay to the falling-edge count were timed over half a
period.

3 Fix
-----

The delay is held in one register, delay_two, and count_delay is decoded
from it. The SDC names delay_two, and the next flow run found the cell and
timed its paths over four cycles, with no void session.
