Sizing: stale AC points from an earlier sweep
=============================================

1 Failure
---------

A second make tables at the same corner and temperature stopped with 722
AC points against 361 DC points.

2 Cause
-------

The sweep deck appends one plot per V_GS point to its AC files, and the
files of the earlier run were still in the run folder.

3 Fix
-----

make tables deletes the sweep's raw files before ngspice starts. The point
count check stays, so a sweep that is cut short or doubled still fails.
