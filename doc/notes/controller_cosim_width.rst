Controller: cosimulation vectors wider than 32 bits
===================================================

1 Failure
---------

A first wrapper passed all four channel codes out of the Verilated
controller in one output vector of 58 bits. That vector cannot cross into
ngspice intact.

2 Cause
-------

The glue code that vlnggen compiles with the model (verilator_shim.cpp in
the ngspice scripts) selects each bit with a shift of a 32-bit integer,
1 << index. A shift by 32 or more is undefined in C++, so the upper bits
are lost or alias lower ones.

3 Fix
-----

The wrapper keeps each vector within 32 bits. The four channel codes leave
through one 7-bit port selected by code_sel[1:0], and the benches read the
channels one after another once the conversion has ended. The output
vector is 30 bits and the input vector 21 bits.
