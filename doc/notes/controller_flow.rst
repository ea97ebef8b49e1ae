Controller: count arithmetic on a half-period path
==================================================

1 Failure
---------

The stock OpenROAD flow of the controller routes without violations and
meets hold, but its setup slack at the slow corner (ss, 100 C, 1.60 V) is
-2.51 ns. Every failing path ends at a falling-edge register of the Gray
count (upper_fall, lsb_fall) and starts at edges. At the fast corner the
same paths have 0.84 ns of slack.

2 Cause
-------

The falling-edge registers take their next value from n_fall, which is
computed from edges, a rising-edge register, through an increment, the
subtraction of count_delay, two range compares and the Gray encoder. That
logic has half a period, 2.5 ns, and needs about 5 ns at the slow corner.
Synthesis with a 2.5 ns target and without the mapped full adders gained
about 0.5 ns. Timing repair after the tree cannot recover the rest.

3 Fix
-----

The falling-edge step can be decoded on the rising edge before it. A
rising-edge register takes the in-range flag, the parity and the Gray value
of n_fall, computed from the value that edges takes at that edge (zero when
steer is low, otherwise edges plus one unless saturated). The falling-edge
registers then only load or toggle from those registers, and the arithmetic
gets a full period.

The controller carried this change until the count was rebuilt with a
count of its own in each edge domain (note "Controller: half-period paths
at the slowest view"). Before it went in, the change was
run in the flow on a copy of the controller with the same settings and
SDC. It routed without violations, with a worst setup slack of +0.17 ns
(slow corner) and a worst hold slack of +0.23 ns (fast corner), in 1128
cells including taps. An Icarus testbench drove the copy and the earlier
controller side by side through the start-up search, 169 conversions with
random trip times and count-start delays, and 17 trim loads, and compared
every output and the Gray count every 0.1 ns. They never differed. That
testbench was a one-off check and is not kept; the logic bench covers the
count on both edges.

4 Margin
--------

The worst setup path of that run, +0.17 ns at the slow corner, was on the
SDC's maximum delay from the Gray registers to the trip latches, not on
the count arithmetic that section 3 moved (design review W11). A rising-edge count register that loads edges from edges_next, its
one definition, instead of repeating the increment, was proven equivalent
to the controller by Yosys (equiv_make, equiv_induct over 5 cycles, all 375
equivalence cells proven). Run in the flow with the same settings, it
routed without violations in 1132 cells with a worst setup slack of
-0.099 ns at the slow corner (fast corner +1.13 ns, hold +0.20 ns). The
rewrite was not kept. A change to the count logic needs a flow run before
it goes in.

5 Corners
---------

Those runs took setup at ss_100C_1v60, but ss_n40C_1v60 is the slower
view at 1.60 V, and they took hold at ff_n40C_1v95 alone. The flow now
repairs at ss_n40C_1v60 and ff_n40C_1v95, and rowramp.flow times the
routed design at those two views and at ff_100C_1v95. Note
"Controller: half-period paths at the slowest view" gives the result.

6 Present figures
-----------------

With the load capture, bias_lost and the busy rules in the controller, the
flow bench routes with no violation, a worst setup slack of +0.3135 ns at
ss_n40C_1v60 and a worst hold slack of +0.0918 ns over the two fast views
(before those changes +0.0924 ns and +0.1519 ns). The new logic sits on
full-period paths and on short half-period paths into the bias_lost
register, none of them on the count.
