* ============================================================================
* ramp_ota.spice: two-stage Miller OTA of the ramp integrator
* ============================================================================
* The input pair sits at vbot = 0.45 V, so it is pfet_01v8_lvt with each
* n-well tied to the common source. A well at avdd would add about 0.2 V of
* V_SG through body effect and leave no room for the tail at ss, -20 C, 1.71 V.
* Each half of the pair is four equal fingers for the common-centroid layout.

.subckt ramp_ota avdd avss inp inn out ibias

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* receiving diode, 10 uA, L=1 for mirror matching
xnb   ibias ibias avss  avss sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
* copy to the PMOS diode, 1:1
xnm   pbias ibias avss  avss sky130_fd_pr__nfet_01v8     w=2   l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
* PMOS diode, 10 uA, gm/ID about 14 at ss_cold
xpb   pbias pbias avdd  avdd sky130_fd_pr__pfet_01v8     w=8   l=0.5 ad=2.32  as=2.32  pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------
* tail, 8 units, 70 uA at its lower V_SD of about 0.55 V at ss_cold
xpt   tail  pbias avdd  avdd sky130_fd_pr__pfet_01v8     w=64  l=0.5 ad=18.56 as=18.56 pd=128.6 ps=128.6

* pair, 35 uA a side on 40 um, gm/ID about 14 at ss_cold
* size: gm/ID 11.68, 9 uA
xpn1  dn    inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58
xpn2  dn    inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58
xpn3  dn    inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58
xpn4  dn    inn   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58
xpp1  first inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58
xpp2  first inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58
xpp3  first inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58
xpp4  first inp   tail  tail sky130_fd_pr__pfet_01v8_lvt w=10  l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58

* mirror load, lvt so that V_GS stays near 0.6 V and the pair keeps
* its V_SD at ff, 85 C, gm/ID about 14
xnd   dn    dn    avss  avss sky130_fd_pr__nfet_01v8_lvt w=6   l=0.5 ad=1.74  as=1.74  pd=12.58 ps=12.58
xnl   first dn    avss  avss sky130_fd_pr__nfet_01v8_lvt w=6   l=0.5 ad=1.74  as=1.74  pd=12.58 ps=12.58

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* driver, 5.5 times the load at its current density, so no systematic offset
* size: gm/ID 12.2235, 206 uA
xno   out   first avss  avss sky130_fd_pr__nfet_01v8_lvt w=33  l=0.5 ad=9.57  as=9.57  pd=66.58 ps=66.58
* current source, 22 units, about 200 uA
xpo   out   pbias avdd  avdd sky130_fd_pr__pfet_01v8     w=176 l=0.5 ad=51.04 as=51.04 pd=352.6 ps=352.6

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* 0.5 pF Miller capacitor, loop crossover 100 to 120 MHz with gm1 of 0.45 mS
xcc   comp  out   sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* nulling resistor, about 830 Ohm against 1/gm2 of 400 Ohm, zero near 750 MHz
xrz   first comp avss sky130_fd_pr__res_high_po w=1 l=1.4

.ends ramp_ota
