Controller: held trim_load repeats the verify conversion
========================================================

1 Failure
---------

With trim_load held high after reset, as a board strap would hold it, a
start request never ran the pattern conversion. The controller loaded the
trim again in every idle cycle and ran another verify conversion of the
calibration channel instead.

2 Cause
-------

The idle state tested trim_load as a level, ahead of start.

3 Fix
-----

trim_load is read as a rise after its synchroniser. A strap that is high
through reset gives one rise when the synchroniser leaves reset, so it
loads the code once in place of the search, and start is served after the
verify conversion.
