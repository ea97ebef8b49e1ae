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

A rising edge of trim_load outside the start-up wait sets load_request,
which the idle state serves like an edge and clears. The delay register
loads only while busy is low. The logic bench (case 5, trim_load in the
ramp, and case 1, delay_load in recovery) passes these checks on the fixed
controller.
