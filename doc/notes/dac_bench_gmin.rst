DAC testbench: gmin stepping at every code
==========================================

1 Failure
---------

The dac testbench took 92 to 1000 s a mismatch sample at tt. Each of its
129 operating points needed dynamic gmin stepping, and a DC sweep over the
codes fell back to a cold operating point at every step.

2 Cause
-------

The sense line joins the reference's sense source (xmtc) to the DAC's
24-unit sense sink. The sink wins, so the line rests in triode about
30 mV above avss, where Newton iteration from a cold start or from the
last code does not converge without gmin stepping. Under the HSPICE
compatibility mode that signoff selects, a DC sweep whose trim bits come
from behavioural sources still fell back at every step with the line held,
and converged only with gmin raised to 1e-11 S, which moved the worst step
by 0.07%.

3 Fix
-----

The testbench holds the reference's end of the sense line at 0.3 V and the
DAC's end at 1.2 V. Only the bias_good logic reads the line, so the code
currents are unchanged. Every operating point now converges by Newton
iteration alone. The printed figures of samples 1, 2 and 3 at tt are
identical to the last digit, and a sample costs about 63 s of CPU against
94 s (`signoff sim` at tt, two processes).

4 Cost after the fix
--------------------

A sample still cost about 64 s of CPU, of which Newton iteration took a
third. Every op writes the saved vectors into a new plot, and with no save
statement that is every node and branch of the reference and the DAC. The
testbench now saves only the summing source's current and dvdd. Samples 1,
2 and 3 at tt print the same figures to the last digit, and a sample costs
about 20 s (hand runs of the committed deck under the HSPICE compatibility
mode, 8840 Newton iterations in both).

A DC sweep over one index source, with the trim bits decoded in Gray order
by behavioural sources, gave the same figures but no saving. Every sweep
point is solved again from the start, even over a range where the code
does not change (0 to 0.4 in steps of 0.1 took 149 iterations a point),
and with the extra source the cold operating point needs about 150
iterations, so it falls back to gmin stepping at the default limit of 100.
The op loop with its 68 iterations a code stays.

4 Filtered driver supply
------------------------

The DAC's switch drivers now run from a supply filtered by 75 kohm and 2 pF (note "Supply edges pass through the reference and the DAC drivers"). In the dac testbench on 77a564d every one of the 130 operating points of sample 1 at tt again needed gmin stepping, 77 of them true gmin stepping, and the first 16 samples took about 200 s of CPU each under load. A copy of the deck with the drivers on avdd converged by Newton iteration alone, so the high-impedance logic supply is the cause. Newton iteration from zero does converge there, but needs more than the default 100 iterations. The deck now allows 1000 (itl1) and selects KLU. The 30 samples at tt then took 1233 CPU-s in all with three runs in parallel, no true gmin stepping, and printed the same figures as the 16 samples that finished before (one sample differed in the sixth digit of its residual). A DC sweep over the codes with the same options printed the same figures but took 1588 CPU-s, so the op loop stays.
