===========================
Sizing tables and size tags
===========================

1 Tables
========

make tables runs two ngspice testbenches at one process corner and
temperature, with the kit's library section for that corner (nominal
resistors and capacitors), and writes CSV tables into
``build/tables/CORNER_T`` (for example ``ss_-20``).

The device sweep holds one device for every model and channel length found
in spice/, 10 um wide, with ad = as = 0.29 W and pd = ps = 2 (W + 0.29).
V_DS is VDD/2, source and body are grounded, and V_GS runs from 0 to VDD in
5 mV steps. Pfet tables hold magnitudes. Each table has the columns below.

.. list-table::
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - vgs
     - V
     - gate-source voltage
   * - id_per_w
     - A/um
     - drain current per width
   * - gm_id
     - 1/V
     - gm/ID
   * - gds_id
     - 1/V
     - gds/ID
   * - ft
     - Hz
     - gm / (2 pi C_gg), C_gg with overlap, from the gate current at 1 MHz

The comparator table (comparator_delay.csv) gives the decision delay of the
channel subcircuit against overdrive (1 to 50 mV). The channel auto-zeroes
at zero signal with the ramp input held at 0.45 V through 100 Ohm and
1.4 pF of bus. A slow ramp (20 mV/us) first finds the trip level, which is
written to conditions.csv. Each overdrive is then a 0.1 ns step from rest
to the trip level plus the overdrive, and the delay runs from the ramp
input crossing the trip level to trip crossing half the supply.

2 Size tags
===========

A comment line directly above a MOS line sets its width:

.. code-block:: spice

   * size: gm/ID 11.68, 9 uA
   xpn1  dn inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ...

The current is the drain current of the tagged device. Lines that follow
it directly with the same model, W and L are copies (fingers, mirror
units) and take the same width. make size reads the tables of CORNER and
T, finds the gm/ID target at its highest-V_GS crossing, and writes
W = I_D / id_per_w on the 5 nm grid, with ad, as, pd and ps to match. Only
changed files are written, each in one step. It fails, and writes nothing,
on a missing or garbled table, an unparsed tag, a tag over a line that is
no nfet_01v8 or pfet_01v8 (lvt included), or a target outside the table.
``python3 -m rowramp.size --corner ss --temp -20 --dry-run`` reports
without writing.

3 Tagged devices
================

Each target below gives back the width now in the file from the tt, 27 C
tables, so make size at tt and 27 C changes nothing. The last column is
the width that make size would write from the ss, -20 C tables (dry run).

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Model, L (um)
     - Tag
     - W (um)
     - fT at tt, 27 C
     - W from ss, -20 C
   * - cgm_reference
     - xn1, xn2a to xn2d
     - nfet_01v8, 0.5
     - gm/ID 21.9562, 10 uA
     - 40
     - 0.33 GHz
     - 12.68
   * - cgm_reference
     - xp1, xp2
     - pfet_01v8, 2
     - gm/ID 7.114, 10 uA
     - 8
     - 0.13 GHz
     - 6.7
   * - ramp_ota
     - xpn1 to xpn4, xpp1 to xpp4
     - pfet_01v8_lvt, 0.5
     - gm/ID 11.68, 9 uA
     - 10
     - 1.04 GHz
     - 5.79
   * - ramp_ota
     - xno
     - nfet_01v8_lvt, 0.5
     - gm/ID 12.2235, 206 uA
     - 33
     - 4.04 GHz
     - 26.425
   * - channel
     - xm1, xm2
     - nfet_01v8_lvt, 1
     - gm/ID 11.803, 32 uA
     - 10
     - 1.06 GHz
     - 7.755

The currents are those of a tt, 27 C operating point of the schematic,
and the fT values and widths come from make tables at tt, 27 C and at ss,
-20 C with the kit's models. Near weak inversion
a small change of gm/ID moves the width a lot, so the reference's nfet
target needs four decimals. Mirror outputs (xpo0 to xpo5, xpt, xpo) are
set by their ratios and carry no tag.
