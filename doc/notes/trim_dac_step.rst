=========================================
Trim DAC: step spread from unit mismatch
=========================================

1 Failure
=========

The dac_step row (dac.worst_step_units at most 1.04, 30 samples at tt)
fails. With the committed unit (nfet_01v8, W = 1, L = 8) the worst step
ranged from 1.03 to 1.78 units and 29 of 30 samples missed in `signoff
run signoff/rowramp.toml`. The worst codes are the low trim codes and
the binary transitions 15/16, 31/32 and 63/64.

2 Cause
=======

The kit models mismatch as a threshold shift only. It is 3.356 mV um /
sqrt(W L) a device, scaled up by a width factor below W = 7 um (1.21 at
W = 1), and the beta term is commented out. The unit current therefore
spreads by sigma_u = (gm/ID) sigma_VT. At the MSB transition all 127
binary units switch, so that step spreads by sigma_u sqrt(127). Holding
that step to 1.04 units at 3 sigma needs sigma_u = 0.118%. A linear
model of the 127 units gives 30 of 30 samples within 1.04 with a
probability of 0.96 at that sigma, but only 0.42 at 0.18%.

The table below gives the model's estimate for the committed unit and
for the candidates. Gate area is per unit.

=====================  =========  =====  ========  =======  ============
Unit                   Area um2   gm/ID  sigma_VT  sigma_u  3 sigma MSB
=====================  =========  =====  ========  =======  ============
W 1 L 8 (committed)    8          21     1.44 mV   3.0%     1.02 units
W 2 L 16               32         21     0.64 mV   1.4%     0.47 units
2 x W 0.8 L 20         32         14     0.75 mV   1.0%     0.35 units
W 6.4 L 20             128        23     0.30 mV   0.69%    0.23 units
8 x W 0.8 L 20         128        7.6    0.38 mV   0.29%    0.10 units
=====================  =========  =====  ========  =======  ============

Attempt 1 gives a mean worst step of 1.26 units, near what the linear
model gives for sigma_u between 2.5% and the 3.0% of the table. The
table below gives the gate area that sigma_u = 0.118% takes for a wide
device at each gm/ID. The DAC holds 417 units (192 diode, 96 fixed, 127
binary, 2 half).

=====  ========  =========  ===========  ===============
gm/ID  sigma_VT  Unit area  Against now  DAC total
=====  ========  =========  ===========  ===============
21     0.056 mV  3550 um2   444 x        1.48 mm2
14     0.085 mV  1580 um2   197 x        0.66 mm2
8      0.148 mV  515 um2    64 x         0.21 mm2
6      0.197 mV  290 um2    36 x         0.12 mm2
=====  ========  =========  ===========  ===============

A gm/ID of 6 needs W/L near 1/270, which is L = 160 um as eight L = 20
um devices in series (the model bins stop at L = 20.2 um). V_DSsat (95%
of the current) is then 0.22 V at tt and 0.20 V at ss, -20 C, inside the
0.35 V that vbot leaves. Below W = 1 um the width factor adds a further
30% to sigma_VT.

3 Attempts
==========

Each attempt changes only the unit subcircuit and keeps every unit
identical, so the mirror ratios hold. The figures come from the dac
bench at tt with the default seeds (``signoff sim signoff/rowramp.toml
dac --corner tt --samples 30``), attempts 2 and 3 in copies of the tree
with the unit changed. Those copies are not kept. The bench holds the
reference and the DAC as schematics. Nominal figures come from the same
deck with mismatch off, and the code current error is taken against
iref_ramp / 192 (96 + code).

====================================  ============  ============  ============
Figure                                Attempt 1     Attempt 2     Attempt 3
====================================  ============  ============  ============
Unit                                  W 1 L 8       2 x W 0.8     W 6.4 L 20
                                                    L 20
DAC gate area, um2                    3346          13350         53390
Nominal worst / min step, units       1.000/0.990   1.000/0.996   1.000/0.987
Nominal code current error            -0.81%        -0.51%        -0.43%
Worst step min / mean, units          1.030/1.255   1.007/1.079   1.007/1.054
Worst step sigma / max, units         0.188/1.783   0.057/1.210   0.040/1.168
worst_residual_pct max                0.80          0.541         0.519
Monotonic samples                     30 of 30      30 of 30      30 of 30
Samples within 1.04                   1 of 30       12 of 30      14 of 30
Run                                   committed     copy with     copy with
                                      unit          unit 2        unit 3
====================================  ============  ============  ============

The gate area includes about 10 um2 of steering and inverter devices.
Attempt 3 leaves the half cell at 0.54 units, so the residual after
centring equals the half cell in every sample. A 30-sample run of the
eight-device stack was not possible, because the dac bench took about 14
s an operating point with 3300 devices in series stacks (about 30 min a
sample). The spread of both attempts agrees with the linear model within
the sampling error.

4 Status
========

The row stays pending. Within 16 times the present area, no unit brings
sigma_u near 0.118%, so the step bound cannot be met by sizing alone.
Two routes remain. The first is a unit at gm/ID 6 to 8 and about
40 to 60 times the area. The second is to decode the three MSBs into
seven thermometer groups of 16 units, which makes the DAC segmented
rather than binary-weighted. This cuts the worst transition to
31 units and the required sigma_u to 0.24%. The linear model then
passes 30 of 30 samples with a probability of 0.7 at sigma_u = 0.25%,
which the eight-device stack at 16 times the area reaches. Note that the
kit has no beta mismatch, so the benefit of a low gm/ID in silicon is
smaller than it is in simulation.
