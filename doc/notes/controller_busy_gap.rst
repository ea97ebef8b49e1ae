Controller: busy gaps and held starts
=====================================

1 Failure
---------

A start taken while bias_good was low after the calibration was held with
busy low for 200 cycles, and the code pins still showed the previous
conversion (design review X2). A start during the start-up verify saw busy
fall at the end of the verify and rise one edge later, a 5 ns gap in which
the pins held the old codes (design review Q3). A state register upset
into encodings 5 to 7 hung with busy high until reset (design review X7).

2 Cause
-------

busy was set only when the idle state began a conversion and cleared at
the end of every conversion that returned to idle, so a request that was
held, or served one edge later, had no busy of its own. The case statement
ran the idle branch for every unused encoding, and that branch tests for
the idle state.

3 Fix
-----

busy is set on the edge that accepts a request (a start on the rising edge
that samples it, a load one edge after its synchroniser) and cleared only
in idle with nothing held, at the last edge of a conversion or when no
conversion runs. start stays synchronous to clk, as the SDC already times
it, so no flop sits on an asynchronous pin. A start level is accepted again
at the last edge of a conversion, which keeps busy high between back to
back conversions. Unused encodings return to idle. The logic bench (case
10) checks busy on every rising edge for a start in the wait, in each of
the seven trials, in the verify, in a conversion, in a load's verify and
with bias_good low for 1 us in idle, and the latency of a trim load (case
12 covers the upsets). All its checks pass.
