Controller: data taken after the load
=====================================

1 Failure
---------

trim_in and delay_in were read on the third edge after the load reached
its synchroniser (design review X3). A one-cycle trim_load of 40 with
trim_in changing to 90 a cycle later loaded 90, and a two-cycle load of 30
with trim_in changing to 100 as the load fell loaded 100.

2 Cause
-------

The synchroniser delayed only the load. The data pins were read raw when
the synchronised edge acted, two to three edges after the load was first
sampled.

3 Fix
-----

Every load pin instantiates one capture (load_capture). The data word
passes two flops in step with the load's synchroniser, so the word taken
is the one present at the first rising edge that samples the load high.
The capture also holds a request that cannot be served at once. The SDC
treats the data pins like the load pins, a bound of one period to the
first flops and no hold check. The logic bench (case 11) loads trim and
delay with pulses of 1, 2 and 3 cycles whose data change as the load
falls, a 1.5 ns pulse between rising edges (refused, busy low) and a 2 ns
pulse across a rising edge (taken with its own word). All its checks pass.
