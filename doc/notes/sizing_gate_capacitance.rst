Sizing: fT from the operating-point gate capacitance
====================================================

1 Failure
---------

A first sweep took C_gg from the operating-point value cgg of the kit's
MOS models. For nfet_01v8 (W = 5 um, L = 0.5 um, V_GS = 0.6 V, tt, 27 C)
it gave 11.0 fF, while the gate current of an AC run at 1 MHz gave
13.4 fF, so fT read about 20% high.

2 Cause
-------

cgg holds the intrinsic gate charge only. The overlap capacitances of
source and drain are kept apart from it.

3 Fix
-----

The sweep drives the gate with a 1 MHz AC source at every V_GS point and
takes C_gg from the imaginary part of the gate current. gm and gds come
from the same AC runs, with the gate and then the drain driven.

The figures are from device sweeps with the kit's models, made with the sweep deck of make tables.
