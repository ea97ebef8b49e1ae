* ============================================================================
* cgm_reference.spice: constant-gm reference and ramp current
* ============================================================================
* The ramp branch adds a V_GS/R current to the constant-gm current, so that
* iref_ramp times R stays flat over process and temperature and the ramp
* slope follows R and C_f alone.

.subckt cgm_reference avdd avss ibias_ota ibias_cmp0 ibias_cmp1 ibias_cmp2
+ ibias_cmp3 ibias_cmp4 iref_ramp isense bias_good

* ----------------------------------------------------------------------------
* Beta multiplier, 10 uA a branch
* ----------------------------------------------------------------------------
* Both NMOS sit near weak inversion (gm/ID about 22), so the current leans
* towards n VT ln(4) / R and its process spread stays near that of R.
* The drains of xn2 and xp1 are cascoded. Uncascoded, xn2 saw every change
* of avdd on its drain, and its drain conductance against the 45 mV across
* xr1 moved the ramp current by 12.5%/V.

* size: gm/ID 21.9562, 10 uA
xn1   vn  vn  avss  avss  sky130_fd_pr__nfet_01v8  w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6   $ gm/ID 22 at 10 uA, L 0.5 sets the vn level that xsense needs
xn2a  n2d vn  ns    avss  sky130_fd_pr__nfet_01v8  w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6   $ K = 4, one of four equal devices
xn2b  n2d vn  ns    avss  sky130_fd_pr__nfet_01v8  w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xn2c  n2d vn  ns    avss  sky130_fd_pr__nfet_01v8  w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xn2d  n2d vn  ns    avss  sky130_fd_pr__nfet_01v8  w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xr1   ns  avss avss       sky130_fd_pr__res_high_po w=1 l=12.6                                  $ 4.4 kohm, sets 10 uA at tt with xn2 at 0.19 V of V_DS
* size: gm/ID 7.114, 10 uA
xp1   p1d vp  avdd  avdd  sky130_fd_pr__pfet_01v8  w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6     $ gm/ID 7, strong inversion for mirror match
xp2   vp  vp  avdd  avdd  sky130_fd_pr__pfet_01v8  w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* cascodes
xcn   vp  vnc n2d   avss  sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6     $ weak inversion, L 1 for a small drain at vp
xrc   vnc vn  avss        sky130_fd_pr__res_high_po w=1 l=53                                    $ 18 kohm, lifts vnc 0.18 V above vn, so that n2d stays at 0.23 V
xcp   vnc vp  p1d   avdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6    $ lvt, so that vp leaves xp1 0.4 V of V_SD

* supply rejection
* A supply edge pulls charge out of the drain capacitance of xcn at vp, and
* the loop amplifies the current step that follows. xcbal draws a matching
* charge from p1d, so that the diode side sees the same step and the loop
* holds. A MIM capacitor there missed the balance by a factor of three at
* ss_cold_lowrc, because its corner does not follow the drain junctions.
* xcvp keeps V_SG of every mirror on vp steady above a few MHz.
xcbal p1d avss avss avss sky130_fd_pr__nfet_01v8 w=180 l=1 ad=52.2 as=52.2 pd=360.6 ps=360.6 $ off, its drain tracks that of xcn over the corners, W set for the least 1 MHz error
xcvp  vp  avdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                             $ 2 pF

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* A weak pull-up holds st high while vn is low, and xkick then pulls vp down.
* Once the core runs, xsense holds st within 30 mV of avss. The pull-up is a
* stack of four devices because a single pfet_01v8 longer than 8 um fails the
* model's parameter check at ss and -20 C.

xpu1  st   avss pu1  avdd  sky130_fd_pr__pfet_01v8  w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ 0.35 uA at tt, all four
xpu2  pu1  avss pu2  avdd  sky130_fd_pr__pfet_01v8  w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu3  pu2  avss pu3  avdd  sky130_fd_pr__pfet_01v8  w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpu4  pu3  avss avdd avdd  sky130_fd_pr__pfet_01v8  w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsense st  vn   avss avss  sky130_fd_pr__nfet_01v8  w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6       $ sinks 10 times the pull-up with the core on
xkick vp   st   avss avss  sky130_fd_pr__nfet_01v8  w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ off below 30 mV, a few uA at st = avdd

* ----------------------------------------------------------------------------
* Bias outputs
* ----------------------------------------------------------------------------
* Not cascoded. At ss and -20 C the mirror needs 0.35 V of V_SD out of the
* 0.8 V left above a 0.9 V receiver, too little for a second device. These
* lines move by 1.4%/V with avdd, which the ramp slope does not follow.

xpo0  ibias_ota   vp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ copies of xp2
xpo1  ibias_cmp0  vp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpo2  ibias_cmp1  vp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpo3  ibias_cmp2  vp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpo4  ibias_cmp3  vp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpo5  ibias_cmp4  vp avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ----------------------------------------------------------------------------
* CTAT current, V_GS(xvgs) over xr2
* ----------------------------------------------------------------------------
* xvgs runs deep in weak inversion so that its V_GS falls by about 1 mV/K.
* The follower is lvt so that it keeps its headroom at ss and 1.71 V.

xpb   vx   vp   avdd avdd  sky130_fd_pr__pfet_01v8     w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a quarter of the core current, L 4 for supply rejection
xvgs  vx   vr   avss avss  sky130_fd_pr__nfet_01v8     w=80 l=0.5 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ gm/ID 24 at 2.5 uA
xfol  pc   vx   vr   avss  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6    $ gm/ID 20, low V_GS
xr2   vr   avss avss       sky130_fd_pr__res_high_po   w=0.35 l=200                             $ 0.49 V / 2.5 uA
xpc   pc   pc   avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 6, mirrors the CTAT current out

* ----------------------------------------------------------------------------
* Ramp branch, PTAT plus CTAT
* ----------------------------------------------------------------------------
* The CTAT part is set a little above half, so that iref_ramp falls by
* about 0.8% from 27 to 85 C and rises as much at -20 C. The trim DAC's
* mirror ratio moves the other way by about as much, because its diode's
* drain follows the gate line plus the native follower's V_GS, both falling
* with temperature, while the outputs sit at vbot. The widths set 5.9 uA,
* that is 192 units of the trim DAC at 30.8 nA. The shared cascode takes
* its gate from vp, so the two mirrors keep a V_SD of V_SG(xp2) - V_SG(xcr),
* about 0.4 V at every supply.

xpr1  prd       vp  avdd avdd sky130_fd_pr__pfet_01v8     w=1.845 l=2 ad=0.54 as=0.54 pd=4.27 ps=4.27 $ PTAT share 0.50 at 27 C
xpr2  prd       pc  avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2.535 l=2 ad=0.74 as=0.74 pd=5.65 ps=5.65 $ CTAT share 0.50, TC of the total -0.016%/K
xcr   iref_ramp vp  prd  avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6    $ lvt, small drain because its well couples avdd into iref_ramp

* A supply edge adds charge to iref_ramp through the well of xcr and through
* the drain capacitance of xfol at pc, which xpr2 mirrors. xcprd takes about
* as much out of prd, and the cascode passes that to iref_ramp.
xcprd prd  avss avss avss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6     $ off, a drain like that of xfol

* ----------------------------------------------------------------------------
* Bias good
* ----------------------------------------------------------------------------
* Three conditions must hold together: st is low, the supply detector reads
* avdd above its threshold, and the DAC's 24-unit copy (isense) sinks more
* than about half of its share of iref_ramp. While they hold, copies of the
* ramp current's shares charge xctim, and a failed condition discharges it
* at once. bias_good is high when the timer has passed and avdd is not in a
* droop.
*
* The supply detector takes its threshold from a bandgap comparison of two
* substrate PNP branches fed from avdd, so it needs no current from the core
* that it guards.

* gate line against the reference
xmt1  mt   vp   avdd avdd sky130_fd_pr__pfet_01v8     w=0.42 l=6.9 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ W/L 0.066 of xpr1
xmt2  mt   pc   avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6.4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ W/L 0.052 of xpr2, with xmt1 about half of the 24-unit share
xmtc  isense vp mt   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply divider, Thevenin source of the two branches
* xrdh is shorted while the supply reads good, which gives the hysteresis.
* It is short because the timer must start within about 0.1 us of the DAC's
* own 0.1% point on a 20 us ramp, while the falling threshold must stay above
* the supply at which the DAC output is 1% low.
xrdu  avdd dtop avss      sky130_fd_pr__res_high_po w=0.35 l=136                                     $ sets the rising threshold near 1.61 V
xrdh  dtop dtap avss      sky130_fd_pr__res_high_po w=0.35 l=3
xrdl  dtap avss avss      sky130_fd_pr__res_high_po w=0.35 l=406
xdh   dtop low_supply dtap avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PNP branches, 1 to 8, 1 uA each at the trip
* The branches cross where xrq drops VT ln 8. The series resistors give the
* PTAT part about ten times that, which cancels the fall of V_BE.
xra1  dtap dq1  avss      sky130_fd_pr__res_high_po w=0.35 l=290
xra2  dtap dq2  avss      sky130_fd_pr__res_high_po w=0.35 l=290
xrq   dq2  de2  avss      sky130_fd_pr__res_high_po w=0.35 l=55                                      $ 54 kohm, VT ln 8 at 1 uA
xq1   avss avss dq1       sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a  avss avss de2       sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b  avss avss de2       sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c  avss avss de2       sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d  avss avss de2       sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e  avss avss de2       sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f  avss avss de2       sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g  avss avss de2       sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h  avss avss de2       sky130_fd_pr__pnp_05v5_W3p40L3p40

* comparator, dq2 against dq1
* The diode of the mirror sits on the dq2 side. Below about 1.15 V the
* mirror runs out of headroom and its diode side drops into triode, which
* must read as a failed supply. With the diode on the dq1 side it read good.
xdc1  dcd   dq2  avss avss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ long for a small offset
xdc2  dgood dq1  avss avss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp1  dcd   dcd  avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdp2  dgood dcd  avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdi1  low_supply dgood avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdi2  low_supply dgood avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* supply droop
* The direct tap sits 3.5% above the filtered one, so the comparator trips
* when avdd falls about 63 mV below its mean of the last 0.5 us, and 30 mV
* of ripple at 10 MHz or more stays clear of the trip. The direct divider
* is kept short because the poly's own capacitance made a 1.8 Mohm divider
* lag avdd by about 20 ns.
xrfu1 avdd fu   avss      sky130_fd_pr__res_high_po w=0.35 l=125
xrfu2 fu   fhi  avss      sky130_fd_pr__res_high_po w=0.35 l=125
xrfl1 fhi  fl1  avss      sky130_fd_pr__res_high_po w=0.35 l=100
xrfl2 fl1  avss avss      sky130_fd_pr__res_high_po w=0.35 l=100                                     $ fhi at 0.444 of avdd
xrgu1 avdd gu   avss      sky130_fd_pr__res_high_po w=0.35 l=514
xrgu2 gu   favg avss      sky130_fd_pr__res_high_po w=0.35 l=514
xrgl1 favg gl   avss      sky130_fd_pr__res_high_po w=0.35 l=386
xrgl2 gl   avss avss      sky130_fd_pr__res_high_po w=0.35 l=386                                     $ favg at 0.429, 3.5% below fhi
xcf   favg avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                 $ 1 pF on 0.44 Mohm

* droop comparator, fhi against favg
* The mirror's diode is on the fhi side, so a supply too low for the
* comparator reads as a droop.
xfn0  ftail vn   avss avss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58       $ 3 uA, for a fast decision
xfn1  fcd   fhi  ftail avss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn2  fout  favg ftail avss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfp1  fcd   fcd  avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp2  fout  fcd  avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfi1  droop fout avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfi2  droop fout avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* any condition failed
xnr1  ok_n1 st    avdd  avdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnr2  ok_n2 isense ok_n1 avdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnr3  ok    low_supply ok_n2 avdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnr4  ok    st    avss  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr5  ok    isense avss  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr6  ok    low_supply avss  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiok1 ok_b  ok    avss  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiok2 ok_b  ok    avdd  avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* timer
xtim1 tsrc  vp    avdd  avdd sky130_fd_pr__pfet_01v8     w=0.42 l=2.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ PTAT and CTAT shares as in xpr1 and xpr2
xtim2 tsrc  pc    avdd  avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xton  tim   ok_b  tsrc  avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrst tim   ok_b  avss  avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xctim tim   avss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                          $ 1 pF, passes 0.38 to 0.63 us after the conditions hold

* output, full avdd swing
* A droop holds bias_good low only while it lasts and leaves the timer
* running, because the DAC output recovers within about 0.1 us of a short
* droop, while a restarted timer kept bias_good low for 0.6 us after it.
* The output stage is long so that bias_good rises in about 10 ns into
* 20 fF. With a 1 ns edge the charge drawn through the supply source kicked
* the DAC output by 0.7% for 1 ns.
xfi3  steady droop avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfi4  steady droop avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib1  bg_b  tim   nand  avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib5  nand  steady avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib2  bg_b  tim   avdd  avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib6  bg_b  steady avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib3  bias_good bg_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slow edge
xib4  bias_good bg_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends cgm_reference
