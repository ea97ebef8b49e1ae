=====================================
Channel: reset switch leak at the top
=====================================

1 Failure
=========

With the trim found at 1.8 V, the supply testbench at ff, 85 C converted
the pattern at 1.71 V and read 121 for the input at code 124.5. The
over-range input tripped at 321.4 ns, before the count entered 127, so
the top code was never shown. The ramp itself moved by less than 0.4 mV
between 1.71, 1.8 and 1.89 V.

2 Cause
=======

Slope runs of the core at trim 23 (ff, 85 C, low R and C, integrator
extracted, other blocks schematic) gave the ramp rise at each trip.
Against 1.89 V, the channel at code 124.5 tripped 14.8 mV (2.6 LSB)
early at 1.71 V and the calibration channel at code 112 3.3 mV early,
while the lower channels moved less than 0.2 mV.

The preamp inputs are reset to the bias line, about 0.96 V, and float
afterwards. Near the top of the span both reach 1.6 V, 0.1 V under avdd.
The reset pfets were lvt devices with their gates at avdd, so their
source-gate voltage was only -0.1 V and, at 85 C with 0.64 V across
them, they leaked into the bias line. inn sits at its high level from
the select edge on, while inp only gets there near its trip, so inn lost
more charge and the comparator tripped early. At 1.89 V the gate is 0.3
V above the input and the leak is gone.

Three variants of the channel in the same runs separated the causes. A
10 kOhm load in place of 13 kOhm gave more drain headroom to the pair
and made the error worse (3.7 LSB), so the pair's headroom is not the
cause. A reset level 60 mV lower cut it to 0.76 LSB. Removing the two
reset pfets, or making them standard-Vt, cut it to 0.11 LSB.

3 Fix
=====

The first fix made the two reset pfets of inp and inn standard-Vt,
which removed the leak. `signoff run signoff/rowramp.toml` then read
-5.36 mV at 3 sigma at ff_hot in the comparator_offset_corners row (30
samples, zero-signal residual mean -2.26 mV, sigma 0.95 mV), over the
5 mV limit. A pfet's release charge mismatch adds straight to the
residual at the preamp inputs, so the pfets are now removed and inp and
inn are reset by lone lvt nfets, which pass the bias line with their
gates at dvdd. With the same 30 samples (`signoff sim
signoff/rowramp.toml offset --corner CORNER --samples 30`) the offset
testbench then read -3.89 mV at 3 sigma at ff_hot (mean -2.05, sigma
0.61 mV) and -1.28 mV at tt (mean -0.81, sigma 0.16 mV), against
-2.27 mV at tt before. All these runs have the integrator extracted.

The supply testbench at ff_hot holds the leak case (row supply_drift),
and the calibrated testbench at ff_hot_highrc (ff, 85 C, 1.71 V)
converts the top of the span with the trim found at that supply.
