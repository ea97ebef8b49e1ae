* ============================================================================
* trim_dac.spice: 7-bit ramp current DAC with half-unit cell
* ============================================================================
* I_sink = I_u (96 + code + half/2), with I_u = iref_ramp / 192.

* ----------------------------------------------------------------------------
* Unit sink
* ----------------------------------------------------------------------------
* W/L = 1/8 gives gm/ID 21 at 30.8 nA, so V_DSsat is 60 mV and the unit keeps
* 0.3 V of margin under vbot at ss and -20 C. The 8 um2 gate holds the unit's
* own mismatch near 3.5% (sigma).

.subckt trim_dac_unit drain gate source bulk
xn drain gate source bulk sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trim_dac_unit

.subckt trim_dac_unit8 drain gate avss
x0 drain gate avss avss trim_dac_unit
x1 drain gate avss avss trim_dac_unit
x2 drain gate avss avss trim_dac_unit
x3 drain gate avss avss trim_dac_unit
x4 drain gate avss avss trim_dac_unit
x5 drain gate avss avss trim_dac_unit
x6 drain gate avss avss trim_dac_unit
x7 drain gate avss avss trim_dac_unit
.ends trim_dac_unit8

* ----------------------------------------------------------------------------
* Steering cell
* ----------------------------------------------------------------------------
* on_b = NAND(steer, enable) and on = NOR(steer_b, enable_b) switch on the
* two complementary edges of the switch driver, so both gates move together
* and the group node stays near vbot. A half-width dummy on isum, driven by
* on_b, cancels the overlap charge that xtosum couples into the summing node.

.subckt trim_dac_steer avdd avss steer steer_b enable enable_b group isum idump

* nand
xna1  on_b steer    avdd  avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna2  on_b enable   avdd  avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna3  on_b steer    nand  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna4  nand enable   avss  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nor
xno1  nor  steer_b  avdd  avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, twice the NAND width
xno2  on   enable_b nor   avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xno3  on   steer_b  avss  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno4  on   enable_b avss  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switches
xtosum  isum  on   group avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 3 mV drop at 3 uA, small overlap
xdummy  isum  on_b isum  avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ half of xtosum
xtodump idump on_b group avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ matches xtosum

.ends trim_dac_steer

* ----------------------------------------------------------------------------
* Inverter for the complements
* ----------------------------------------------------------------------------

.subckt trim_dac_invert avdd avss in out
xn out in avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp out in avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends trim_dac_invert

* ----------------------------------------------------------------------------
* DAC
* ----------------------------------------------------------------------------

.subckt trim_dac avdd avss iref_ramp trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ half steer steer_b isum idump isense

* ----------------------------------------------------------------------------
* Gate line buffer
* ----------------------------------------------------------------------------
* A native follower drives the unit gates (about 20 pF) from the drain of the
* 192-unit diode, so the line slews on the follower's current at power-up
* instead of on iref_ramp alone. xcomp makes the diode drain the dominant
* pole, and the loads keep the follower's pole above it. The native device
* holds the diode drain within about 0.3 V of the gate line, so the mirror
* ratio stays within about 1% of that of a plain diode.
*
* The follower's drain is cascoded. On avdd it moved the diode drain by
* 29 mV/V through its DIBL, which doubled the supply sensitivity of the DAC
* output. xcasc takes its gate from a diode stack fed by a copy of the gate
* line, and xbst lifts the stack at power-up while the gate line is still low.

xfollow0 fdrain iref_ramp gate avss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.9 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ two of W 60, V_GS near 0 V at 15 uA each
xfollow1 fdrain iref_ramp gate avss sky130_fd_pr__nfet_03v3_nvt w=60 l=0.9 ad=17.4 as=17.4 pd=120.6 ps=120.6
xcasc0   avdd vcasc fdrain avss sky130_fd_pr__nfet_05v0_nvt w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6  $ 5 V native for L 2, the 3.3 V one ends at L 0.9
xcasc1   avdd vcasc fdrain avss sky130_fd_pr__nfet_05v0_nvt w=60 l=2 ad=17.4 as=17.4 pd=120.6 ps=120.6
xload0   gate gate avss avss  sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6          $ follower bias, about 30 uA at tt, none while the line is low
xload1   gate gate avss avss  sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xload2   gate gate avss avss  sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xload3   gate gate avss avss  sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
xcomp    iref_ramp avss sky130_fd_pr__cap_mim_m3_1 w=40 l=40                                                $ 3.2 pF, dominant pole of the loop

* cascode bias
xbpu0    boost avss bpu1 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbpu1    bpu1 avss bpu2 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbpu2    bpu2 avss bpu3 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbpu3    bpu3 avss avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbpd     boost gate avss avss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbst     avdd boost vcasc avss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcasc0  pcasc pcasc avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpcasc1  vcasc pcasc avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncasc   pcasc gate avss avss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdcasc0  vcasc vcasc cmid avss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdcasc1  cmid cmid avss avss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcvc     vcasc avss sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                          $ 0.5 pF against the overlap of xcasc to avdd, small for a quick start-up

* ----------------------------------------------------------------------------
* Units
* ----------------------------------------------------------------------------

* diode, 192 units
xdiode00 iref_ramp gate avss trim_dac_unit8
xdiode01 iref_ramp gate avss trim_dac_unit8
xdiode02 iref_ramp gate avss trim_dac_unit8
xdiode03 iref_ramp gate avss trim_dac_unit8
xdiode04 iref_ramp gate avss trim_dac_unit8
xdiode05 iref_ramp gate avss trim_dac_unit8
xdiode06 iref_ramp gate avss trim_dac_unit8
xdiode07 iref_ramp gate avss trim_dac_unit8
xdiode08 iref_ramp gate avss trim_dac_unit8
xdiode09 iref_ramp gate avss trim_dac_unit8
xdiode10 iref_ramp gate avss trim_dac_unit8
xdiode11 iref_ramp gate avss trim_dac_unit8
xdiode12 iref_ramp gate avss trim_dac_unit8
xdiode13 iref_ramp gate avss trim_dac_unit8
xdiode14 iref_ramp gate avss trim_dac_unit8
xdiode15 iref_ramp gate avss trim_dac_unit8
xdiode16 iref_ramp gate avss trim_dac_unit8
xdiode17 iref_ramp gate avss trim_dac_unit8
xdiode18 iref_ramp gate avss trim_dac_unit8
xdiode19 iref_ramp gate avss trim_dac_unit8
xdiode20 iref_ramp gate avss trim_dac_unit8
xdiode21 iref_ramp gate avss trim_dac_unit8
xdiode22 iref_ramp gate avss trim_dac_unit8
xdiode23 iref_ramp gate avss trim_dac_unit8

* fixed 96 units
xfixed00 fixed gate avss trim_dac_unit8
xfixed01 fixed gate avss trim_dac_unit8
xfixed02 fixed gate avss trim_dac_unit8
xfixed03 fixed gate avss trim_dac_unit8
xfixed04 fixed gate avss trim_dac_unit8
xfixed05 fixed gate avss trim_dac_unit8
xfixed06 fixed gate avss trim_dac_unit8
xfixed07 fixed gate avss trim_dac_unit8
xfixed08 fixed gate avss trim_dac_unit8
xfixed09 fixed gate avss trim_dac_unit8
xfixed10 fixed gate avss trim_dac_unit8
xfixed11 fixed gate avss trim_dac_unit8

* binary bits
xbit6_0 bit6 gate avss trim_dac_unit8
xbit6_1 bit6 gate avss trim_dac_unit8
xbit6_2 bit6 gate avss trim_dac_unit8
xbit6_3 bit6 gate avss trim_dac_unit8
xbit6_4 bit6 gate avss trim_dac_unit8
xbit6_5 bit6 gate avss trim_dac_unit8
xbit6_6 bit6 gate avss trim_dac_unit8
xbit6_7 bit6 gate avss trim_dac_unit8
xbit5_0 bit5 gate avss trim_dac_unit8
xbit5_1 bit5 gate avss trim_dac_unit8
xbit5_2 bit5 gate avss trim_dac_unit8
xbit5_3 bit5 gate avss trim_dac_unit8
xbit4_0 bit4 gate avss trim_dac_unit8
xbit4_1 bit4 gate avss trim_dac_unit8
xbit3_0 bit3 gate avss trim_dac_unit8
xbit2_0 bit2 gate avss avss trim_dac_unit
xbit2_1 bit2 gate avss avss trim_dac_unit
xbit2_2 bit2 gate avss avss trim_dac_unit
xbit2_3 bit2 gate avss avss trim_dac_unit
xbit1_0 bit1 gate avss avss trim_dac_unit
xbit1_1 bit1 gate avss avss trim_dac_unit
xbit0_0 bit0 gate avss avss trim_dac_unit

* monitor copy, 24 units to the reference's bias-good sense
xsense0 isense gate avss trim_dac_unit8
xsense1 isense gate avss trim_dac_unit8
xsense2 isense gate avss trim_dac_unit8

* half unit, two units in series
xhalf0 halfcell gate halfmid avss trim_dac_unit
xhalf1 halfmid gate avss avss trim_dac_unit

* complements
xinvert6 avdd avss trim6 trim6_b trim_dac_invert
xinvert5 avdd avss trim5 trim5_b trim_dac_invert
xinvert4 avdd avss trim4 trim4_b trim_dac_invert
xinvert3 avdd avss trim3 trim3_b trim_dac_invert
xinvert2 avdd avss trim2 trim2_b trim_dac_invert
xinvert1 avdd avss trim1 trim1_b trim_dac_invert
xinvert0 avdd avss trim0 trim0_b trim_dac_invert
xinverth avdd avss half half_b trim_dac_invert

* switch driver supply
* An on switch couples avdd into isum or idump through its gate, about 16 fF
* over the nine cells. The drivers therefore run from drive, which follows
* avdd with a 150 ns time constant. Their static current is leakage only.
xrdrv    avdd drive avss sky130_fd_pr__res_high_po w=0.35 l=76                                        $ 75 kohm
xcdrv    drive avss sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                                $ 2 pF, the reservoir for the drivers' switching charge

* steering, the fixed group enabled by the supplies so that every group sees the same gate delay
xsteerf drive avss steer steer_b avdd avss fixed isum idump trim_dac_steer
xsteer6 drive avss steer steer_b trim6 trim6_b bit6 isum idump trim_dac_steer
xsteer5 drive avss steer steer_b trim5 trim5_b bit5 isum idump trim_dac_steer
xsteer4 drive avss steer steer_b trim4 trim4_b bit4 isum idump trim_dac_steer
xsteer3 drive avss steer steer_b trim3 trim3_b bit3 isum idump trim_dac_steer
xsteer2 drive avss steer steer_b trim2 trim2_b bit2 isum idump trim_dac_steer
xsteer1 drive avss steer steer_b trim1 trim1_b bit1 isum idump trim_dac_steer
xsteer0 drive avss steer steer_b trim0 trim0_b bit0 isum idump trim_dac_steer
xsteerh drive avss steer steer_b half half_b halfcell isum idump trim_dac_steer

.ends trim_dac
