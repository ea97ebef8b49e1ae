Gate-line follower doubles the supply sensitivity of the DAC
============================================================

1 Failure
---------

With the native follower on the gate line, DC sweeps of the reference and trim DAC (code 64) moved the DAC output by 0.41 to 0.57%/V of avdd over the five corners. With the 192-unit diode on the gate line directly, the same sweep gave 0.20 to 0.33%/V.

2 Cause
-------

The follower (nfet_03v3_nvt, L = 0.9 um, the longest length the kit bins for that device) had its drain on avdd. Its DIBL moved its V_GS, and with it the diode drain, by about -29 mV per volt of avdd. The diode units then needed a higher gate voltage for the same current, and the gate line rose by about 0.2 mV/V, which at gm/ID 21 is 0.4%/V on every unit.

3 Fix
-----

The follower's drain is cascoded by two nfet_05v0_nvt of W = 60 um, L = 2 um. The cascode gate sits on a stack of two nfet_01v8 diodes (W = 20 um, L = 1 um) fed by a PMOS mirror (W = 8 um, L = 4 um) of a gate-line copy (W = 16 um, L = 1 um), so its bias does not follow avdd. A resistor feed was tried first and moved the cascode gate by 0.24 V/V. While the gate line is low, xbpd is off, the weak pull-up holds boost high, and xbst lifts the stack so that the follower can drive the line. Once the line is up, xbpd pulls boost low and xbst turns off.

The table gives the sensitivity of the DAC output from DC sweeps of avdd from 1.71 to 1.89 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Plain diode
     - Follower on avdd
     - Cascoded follower
   * - tt
     - 0.24%/V
     - 0.46%/V
     - 0.25%/V
   * - ss_cold
     - 
     - 0.52%/V
     - 0.29%/V
   * - ff_hot
     - 
     - 0.43%/V
     - 0.24%/V
   * - ss_cold_lowrc
     - 0.33%/V
     - 0.57%/V
     - 0.35%/V
   * - ff_hot_highrc
     - 0.20%/V
     - 0.41%/V
     - 0.21%/V

The diode drain now moves by -0.7 mV/V, and the follower keeps about 0.3 V of V_DS at every corner. The bias costs about 4 uA at tt (startup testbench supply current 127.3 uA against 122.8 uA). The figures are from DC sweeps and the startup testbench on the schematic.
