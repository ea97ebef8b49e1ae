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
xcn   vp  vnc n2d   avss  sky130_fd_pr__nfet_01v8_lvt w=160 l=4 ad=46.4 as=46.4 pd=320.6 ps=320.6 $ weak inversion, holds n2d near 0.23 V, L 4 for gain
xrc   vnc vn  avss        sky130_fd_pr__res_high_po w=1 l=41                                    $ 14 kohm, lifts vnc 0.13 V above vn
xcp   vnc vp  p1d   avdd  sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6    $ lvt, so that vp leaves xp1 0.4 V of V_SD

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
xcr   iref_ramp vp  prd  avdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6  $ lvt, L 4 for gain

* ----------------------------------------------------------------------------
* Bias good
* ----------------------------------------------------------------------------
* Three conditions must hold together: st is low, sup (avdd less 0.9 V) turns
* xsc on, and the DAC's 24-unit copy (isense) sinks more than about half of
* its share of iref_ramp. While they hold, a copy of the core current charges
* xctim, and the timer passes when xctim reaches the gate threshold. A failed
* condition discharges xctim at once. The delay covers the reference's own
* settling after its kick releases, which no static threshold resolves to
* 0.1%. In the zero-current state xctim has no charging current, so bias_good
* stays low.
*
* bias_good also waits for quiet, which is low while avdd still rises. xcsl
* feeds C dV/dt into xsld, and xslm sinks 12 times that against a small
* copy of the core current from xslp. quiet stayed low through 40 us supply
* ramps at every corner run. After the supply stops, the current in xsld
* decays as 1/t, so quiet rises 1 to 4 us later. Without this check a slow
* supply ramp passes the level checks while the ramp current still follows
* avdd.

* gate line against the reference
xmt1  mt   vp   avdd avdd sky130_fd_pr__pfet_01v8     w=0.42 l=6.9 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ W/L 0.058 of xpr1, half of the 24-unit share
xmt2  mt   pc   avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6.4 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ W/L 0.058 of xpr2
xmtc  isense vp mt   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* supply level
xms1  ms   vp   avdd avdd sky130_fd_pr__pfet_01v8     w=0.525 l=2 ad=0.15 as=0.15 pd=1.63 ps=1.63  $ a quarter of xpr1
xms2  ms   pc   avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.5625 l=2 ad=0.16 as=0.16 pd=1.69 ps=1.69 $ a quarter of xpr2
xmsc  msd  vp   ms   avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd   msd  msd  avss avss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ strong inversion for the 1:1 copy
xss   sup  msd  avss avss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs1  avdd sup1 avss      sky130_fd_pr__res_high_po w=0.35 l=237                                     $ 0.46 Mohm in all, 0.9 V at 1.9 uA
xrs2  sup1 sup  avss      sky130_fd_pr__res_high_po w=0.35 l=237
xsc   supc sup  avss avss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ turns on 0.5 V above avss
xsp   supc vp   avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ weak pull-up from the core

* any condition failed
xnr1  ok_n1 st    avdd  avdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnr2  ok_n2 isense ok_n1 avdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnr3  ok    supc  ok_n2 avdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnr4  ok    st    avss  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr5  ok    isense avss  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr6  ok    supc  avss  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiok1 ok_b  ok    avss  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiok2 ok_b  ok    avdd  avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* timer
xtim  tsrc  vp    avdd  avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.84 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ W/L of an eighth of xp2, small gate
xton  tim   ok_b  tsrc  avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtrst tim   ok_b  avss  avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xctim tim   avss  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                          $ 1 pF, bias_good 0.05 to 0.2 us after the DAC settles

* supply slew
xcsl  slew  avdd  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                          $ 1 pF
xsld  slew  slew  avss  avss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xslm  quiet slew  avss  avss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xslp  quiet vp    avdd  avdd sky130_fd_pr__pfet_01v8 w=0.42 l=6.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output, full avdd swing
* The quiet inputs are long to limit the crowbar current while quiet rises
* slowly, which dipped avdd by 1 mV through a 10 ohm source.
xib1  bg_b  tim   nand  avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib5  nand  quiet avss  avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib2  bg_b  tim   avdd  avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib6  bg_b  quiet avdd  avdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xib3  bias_good bg_b avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xib4  bias_good bg_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.7 ps=3.7

.ends cgm_reference
