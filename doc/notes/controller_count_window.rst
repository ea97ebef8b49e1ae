Controller: codes missing at the longest count delay
====================================================

1 Failure
---------

With count_delay 4, the ramp window of 130 half-periods ended before code
127 was entered, so code 126 was never read (design review W5). A
delay_load while busy was dropped, and a start during the search or a
conversion was lost.

2 Cause
-------

The count-start delay register allowed 1 to 4 half-periods, and the
window and the read edge were fixed for delay 2. The delay register and
the sequencer took a load or a start only while idle.

3 Fix
-----

The register allows 1 and 2 half-periods. delay_in 0 gives 1, and delay_in
1, 2 and 3 give 2, the value after reset. Code 127 is entered 128
half-periods after the steering edge at delay 1 and 129 at delay 2, and the
latch contents are held at 131 (327.5 ns), three or two half-periods
later. A delay of 3 would leave one half period between the freeze and the
hold edge, which the freeze flag and the held registers cannot meet at
ss_n40C_1v60 (note "Controller: half-period paths at the slowest view").

A load or a start that arrives while the controller is busy is held (one
of each) and served once the search or the conversion ends, a trim load
ahead of a start. A start level held high still converts back to back.
The logic bench reads every code from 0 to 127 at delay 1 (delay_in 0) and
at delay 2 (delay_in 1 and 3), checks that delay_in 2 and 3 give delay 2,
and holds a delay load, a trim load and a start that arrive during the
start-up, the ramp or the recovery cycles.
