Controller: half-period paths at the slowest view
=================================================

1 Failure
---------

The controller with the start-up wait, the synchronisers, the freeze and
the hold edge at 131 half-periods routed without violations in 1455 cells
including taps and met hold at ff_n40C_1v95 (+0.160 ns) and ff_100C_1v95
(+0.172 ns), but its worst setup slack at ss_n40C_1v60 was -1.972 ns
(`signoff sim signoff/rowramp.toml flow`). The table gives the worst slack
of each failing group at ss_n40C_1v60 on that routed design.

==========================================  ===========  ==========
Paths                                       Budget       Slack
==========================================  ===========  ==========
latch contents to the code registers        half period  -1.972 ns
freeze flag to hit                          1.0 ns       -1.447 ns
count arithmetic into upper_fall            half period  -0.660 ns
trip to the held latch contents             1.5 ns       -0.527 ns
trip to the early flag                      1.5 ns       -0.284 ns
Gray registers to the latches               half period  -0.203 ns
==========================================  ===========  ==========

2 Cause
-------

At ss_n40C_1v60 a flop takes about 0.9 ns from clock to output and needs
0.38 ns of setup, so a half period of 2.5 ns leaves little for logic. The
sequencer converted the held Gray code to binary and compared it with the
target between the falling hold edge and the next rising edge. The
falling-edge count took its next value from rising-edge arithmetic, and the
Gray bits and the freeze flag reached the latches through a multiplexer on
the count delay. At count delay 3 the freeze came one half period before
the hold edge, and the freeze bound and the trip-to-hold bound had to share
that half period.

3 Fix
-----

The count-start delay allows 1 and 2 half-periods (note "Controller: codes
missing at the longest count delay"), so the freeze comes two or three
half-periods before the hold edge. No half-period path carries arithmetic.

* Each edge domain has its own count of its edges (rise_count,
  fall_count), and its Gray bits and freeze flag step from that count, a
  period old. The falling domain sees armed through its own falling-edge
  register (armed_fall).
* The bits that a domain does not own stay 0. Every latch captures both
  domains (captured_rise, captured_fall), so no gate sits between a count
  register and a latch, and hit takes both freeze flags.
* The latch holds the raw contents and hit on the falling edge at 131
  half-periods. The rising edge at 132 merges the two halves into
  read_gray, and the conversion to binary, the code registers and the
  search decision use a whole period after it, in cycle 87, one cycle
  later than before.
* The early flag samples the trip on the rising edge at 2 half-periods,
  and a latch that saw a trip edge reads its count ahead of the early
  flag (note "Controller: trips at the latch edges").
* The falling-edge registers are reset from reset_fall, and the hold
  enable reaches them through take_code_fall, so that neither drives a
  large fanout in half a period.
* The count-start delay is one register, delay_two (note "Controller:
  count-start delay register lost its name").

The SDC bounds that changed are given in the table. The freeze bound and
the trip-to-clock bound add up to the two half-periods between the freeze
and the hold edge at count delay 2. The early flag samples a period after
arming, which the armed bound and the trip-to-clock bound cover.

==========================================  ===========  ===========
Bound                                       Before       After
==========================================  ===========  ===========
freeze flags to the trip latches            1.0 ns       half period
trips to clk (held contents, early flag)    1.5 ns       half period
==========================================  ===========  ===========

4 Result
--------

With these changes the flow routes without violations. The table gives
the worst slack at each view of the routed design.

==============  ===========  ==========
View            Setup        Hold
==============  ===========  ==========
ss_n40C_1v60    +0.184 ns    +0.364 ns
ff_n40C_1v95    +1.237 ns    +0.141 ns
ff_100C_1v95    +1.230 ns    +0.154 ns
==============  ===========  ==========

The design has 1554 cells including taps in 16304 um2. The worst setup
path is the trim output against its half-period budget. The groups of
section 1 have the following worst slack at ss_n40C_1v60, taken with
OpenSTA on the routed design and the same SDC.

==========================================  ==========
Paths                                       Slack
==========================================  ==========
read contents to the code registers         +0.484 ns
freeze flags to hit                         +0.470 ns
Gray registers to the latches               +0.448 ns
held contents to read_gray                  +0.441 ns
trip to the held latch contents             +0.391 ns
trip to the early flag                      +0.756 ns
armed to the latch clear                    +0.706 ns
==========================================  ==========
