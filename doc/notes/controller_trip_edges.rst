Controller: trips at the latch edges
====================================

1 Failure
---------

A trip that rose after the arming edge but before the latch's clear was
released gave no clean edge and read 127. A trip up to the decision delay
after the read edge at the ramp end was taken while the Gray-to-binary
chain settled, and a full-scale input could read 0 (design review W2).

2 Cause
-------

The early flag sampled the trip level on the arming edge itself, and the
sequencer read the codes on the edge that ended the ramp while the latches
still accepted trips.

3 Fix
-----

The latches arm on the steering edge as before. The early flag samples the
trip level on the rising edge after it. A latch that saw a trip edge
reads its captured count, and one that saw none reads 0 if the early flag
is set and 127 otherwise, so a trip during the clear release reads 0. The
count runs to 127 and holds there until the latches clear. The latches
freeze with the step into code 127, on the edge that owns it (rising at
count_delay 1, falling at 2). After the freeze a trip can no longer set
hit, so a trip that races the freeze reads 126 or 127. The latch contents
are held on the falling edge 131 half-periods (327.5 ns) after the steering
edge at either delay. They are copied on the next rising edge, where the
latches clear, and the sequencer reads the codes and makes the search
decision on the rising edge after that, in cycle 87. The table gives the
edges in half-periods after the steering edge.

============================  =========  =========
Event                         delay 1    delay 2
============================  =========  =========
latches armed                 0          0
code n entered                1 + n      2 + n
early flag sampled            2          2
freeze (code 127 entered)     128        129
contents held                 131        131
latches cleared               132        132
codes read                    134        134
============================  =========  =========

The logic bench drives the trips of a bare controller in 0.1 ns steps over
1 ns either side of the arming, early sample, freeze and hold edges, on all
five channels at each delay. Every trip reads the code of its half-period
or of the one next to it at a count step, which is 0 near arming, 0 or 1
near the early sample and 126 or 127 near the freeze. The freeze itself
cannot change a code in this zero-delay simulation, because the count
holds 127 until the latches clear, so the bench checks the freeze flag
against the table instead.
