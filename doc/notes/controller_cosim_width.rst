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
channels one after another once the conversion has ended. The input vector
is 22 bits. The outputs leave through two vectors, core (13 bits: the
switch controls, half and trim) and readout (18 bits: busy, cal_done,
cal_fault, bias_lost, cal_code and the selected code), which leaves the
readout room for the 8-bit codes of the threshold mode. d_cosim takes the
vectors in the order of vlnggen's outputs.h, core first with Verilator
5.046, and the instance's node list follows it.
