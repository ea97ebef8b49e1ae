Controller: loads while a conversion runs
=========================================

1 Failure
---------

The logic bench found two faults in the controller's load handling. A
trim_load that rose during a search trial or a conversion was lost. The
trim stayed at the searched code, no verify conversion followed, and
cal_code kept the old reference code. A delay_load in the recovery cycles
of a conversion changed count_delay while busy was still high.

2 Cause
-------

The search and conversion states ignored trim_load, and load_q followed
its level, so no rising edge was left to see once the controller was idle.
The count-start delay register accepted a load in the idle state, which
also holds the recovery cycles of the last conversion.

3 Fix
-----

A load that cannot be served at once is held as a request, which the idle
state serves and clears. The delay register loads only while the
controller is idle. The hold now lives in the load capture that every load
pin shares (note "Controller: data taken after the load"). The logic bench
(case 5, trim_load in the ramp, and case 1, delay_load in recovery) passes
these checks.
