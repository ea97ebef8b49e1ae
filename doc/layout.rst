=========================
Ramp integrator: layout
=========================

1 Floorplan
===========

The ramp integrator core is drawn by layout/ramp_integrator.py with gdstk,
which reads every width and length from spice/ramp_integrator.spice and
spice/ramp_ota.spice, so a size change in the schematic needs no edit of
the script. make layout writes build/gds/ramp_integrator.gds, and make
layout_png remakes the picture below with KLayout.

.. image:: ramp_integrator_layout.png

The transistors sit in three guarded groups on the left and the two MIM
capacitors on the right.

.. list-table::
   :header-rows: 1

   * - Group
     - Contents
     - Guard
   * - NMOS bank (bottom)
     - bias diode and its copy, the lvt mirror load as two equal islands
       side by side, the output driver in six fingers, the reset NMOS
       and the res_high_po nulling resistor
     - p+ ring on avss
   * - Input pair (middle)
     - pfet_01v8_lvt pair as ABBA ABBA, four fingers a side with one
       dummy at each end, in its own n-well tied to the tail
     - n+ ring on the tail
   * - PMOS row (top)
     - bias diode, the eight tail fingers and the 22 output source
       fingers on one diffusion with shared avdd sources, and the reset
       PMOS
     - n+ ring on avdd
   * - Capacitors (right)
     - C_f (2 pF, top plate on isum) above C_c (0.5 pF, top plate on
       comp)
     - none

Each dummy shares an outer drain with a pair finger, so its gate is tied
to that drain and LVS drops it as a shorted device. Every port is labelled
on metal in the top cell.

2 Checks
========

The figures below are from `signoff run signoff/ramp_integrator.toml`,
which runs the kit's KLayout deck and Magic's full rules, the Magic and
netgen match and the extraction.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck
     - 0 errors
   * - DRC, Magic full rules
     - 0 errors
   * - LVS
     - 21 devices and 9 ports match
   * - Area
     - 3383 um2
   * - Extracted wiring capacitance
     - 340 fF
   * - Planted fault (C_f flipped)
     - caught by LVS

Antenna and density rules are not run by that configuration.

3 Extraction
============

Magic's extraction adds a metal4 to metal3 capacitance under each capm
plate, in parallel with the device: 90.4 fF beside C_f and 21.7 fF beside
C_c. The capm plate lies between those metals and is tied to metal4, so
no such field exists in the silicon. Magic's own cap_mim_m3_1 cell of the
same size extracts the same way, so the drawing is not the cause. The
extracted C_f is therefore about 4.5% high, the extracted ramp about 4.5%
slow, and the start-up search absorbs it with a higher trim code. The
extra capacitance makes up over a quarter of the wiring figure. It is
left in the netlist that the benches simulate, because that netlist is
the sign-off's.

The table compares the rows that the integrator bears on, with the
integrator as its schematic (`signoff sim signoff/rowramp.toml BENCH
--schematic`) and extracted (`signoff run signoff/rowramp.toml`). The
other blocks are schematics in both. channels_calibrated read 0 LSB at
every corner in both runs. The trim that it finds is 5 to 8 codes higher
with the extraction, mostly from the extra capacitance beside C_f.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop margin, schematic
     - Loop margin, extracted
     - Ramp deviation, schematic
     - Ramp deviation, extracted
     - Trim, schematic
     - Trim, extracted
   * - tt
     - 82.8 deg
     - 83.4 deg
     - 0.0030%
     - 0.0020%
     - 52
     - 59
   * - ss_cold
     - 85.0 deg
     - 85.9 deg
     - 0.0029%
     - 0.0019%
     - 91
     - 99
   * - ff_hot
     - 80.5 deg
     - 81.0 deg
     - 0.020%
     - 0.018%
     - 17
     - 23
   * - ss_cold_lowrc
     - 80.0 deg
     - 80.6 deg
     - 0.0019%
     - 0.0012%
     - 15
     - 20
   * - ff_hot_highrc
     - 85.4 deg
     - 86.0 deg
     - 0.011%
     - 0.017%
     - 95
     - 103
