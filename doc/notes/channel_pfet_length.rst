Channel: lvt pfet drawn at 0.15 um
==================================

1 Failure
---------

The first simulation stopped with "could not find a valid modelname" on
the pfet of a sample gate.

2 Cause
-------

sky130_fd_pr__pfet_01v8_lvt has no model bin below L = 0.35 um, and every
pfet switch had been drawn at the nfet's 0.15 um.

3 Fix
-----

Every lvt pfet in the channel is drawn at L = 0.35 um or longer. The
pfet of each transmission gate is therefore larger in area than its nfet,
and only the matched pairs of gates rely on their charge cancelling.
