* ============================================================================
* channel.spice: sample gates and auto-zeroed ramp comparator
* ============================================================================
* Offset is stored at the outputs: the preamp's on c_om and c_op, the second
* stage's and the output threshold on c_x. The preamp inputs are reset to
* the bias line (0.92 V at tt), so that both can rise 0.7 V with the ramp
* and leave the lvt pair and its tail in saturation at ss, -20 C, 1.71 V.

.subckt channel avdd avss vin vbot ramp ibias trip samp samp_b az az_b sel sel_b

* ----------------------------------------------------------------------------
* Sample gates and storage
* ----------------------------------------------------------------------------
* lvt gates, because standard ones leave a dead band near 0.9 V. Both gates
* are weakest near 0.95 V at ss_cold and near 1.15 V at tt, where tau on C_s
* peaks at 6.8 ns and 3.3 ns. Width 1 gave 19 ns at ss_cold and left 4.4 mV
* of a step unsettled after the 75 ns sample phase.
xsn_s  vin  samp   store avss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ under 5 uV left of any step at ss_cold
xsp_s  vin  samp_b store avdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ lvt pfet minimum length, opposite charge
xsn_d  vbot samp   dummy avss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ copy of the signal gate
xsp_d  vbot samp_b dummy avdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ copy of the signal gate

xc_s   store avss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21                                             $ C_s 1 pF
xc_d   dummy avss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21                                             $ C_d 1 pF

* ----------------------------------------------------------------------------
* Node P select
* ----------------------------------------------------------------------------
xpn_d  plate sel_b dummy avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum, P only moves charge
xpp_d  plate sel   dummy avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ lvt pfet minimum length
xpn_s  plate sel   store avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ same as the dummy side
xpp_s  plate sel_b store avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ same as the dummy side

* ----------------------------------------------------------------------------
* Coupling capacitors
* ----------------------------------------------------------------------------
xc_cp  ramp  inp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                              $ C_c+ 0.25 pF
xc_cm  plate inn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03                                              $ C_c- 0.25 pF
xc_p   plate avss sky130_fd_pr__cap_mim_m3_1 w=6.78 l=6.78                                               $ 96 fF, sets g to 0.9 by charge sharing

* ----------------------------------------------------------------------------
* Bias and reset level
* ----------------------------------------------------------------------------
* The bias line itself is the reset level for all four reset gates.
xr_vr  ibias vbn avss sky130_fd_pr__res_high_po w=0.35 l=6                                               $ 7 kOhm, reset level 70 mV above vbn
xmb    vbn vbn avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ gm/ID 6.5 at 10 uA, V_GS 0.85 V tracks the pair

* ----------------------------------------------------------------------------
* Input reset
* ----------------------------------------------------------------------------
* Lone nfets. The inputs float up to 0.1 V under avdd at the top of the
* span, where a reset pfet with its gate at avdd still leaks into the bias
* line and makes the top codes trip early at ff, 85 C, 1.71 V. A pfet also
* added its own release charge mismatch to the residual offset.
xan_p  inp az   ibias avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ settles in the 5 ns after reset release
xan_m  inn az   ibias avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ copy of the + side

* ----------------------------------------------------------------------------
* Preamp
* ----------------------------------------------------------------------------
* size: gm/ID 11.803, 32 uA
xm1    o1m inp tail1 avss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ gm/ID 12 at 32 uA, 10 um2 for 2.4 mV pair sigma
xm2    o1p inn tail1 avss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ matched to xm1
xr1m   avdd o1m avss sky130_fd_pr__res_high_po w=0.35 l=13                                               $ 13 kOhm, gain 5, 0.4 V drop, 1 ns pole
xr1p   avdd o1p avss sky130_fd_pr__res_high_po w=0.35 l=13                                               $ matched to xr1m
xmt1   tail1 vbn avss avss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58            $ 6 x bias, 64 uA, long for ro

* ----------------------------------------------------------------------------
* Offset storage
* ----------------------------------------------------------------------------
xc_om  o1m g3 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72                                                   $ 30 fF, six times the stage-2 gate
xc_op  o1p g4 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72                                                   $ matched to xc_om
xon_m  g3 az   ibias avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ minimum, residual divides by the preamp gain
xop_m  g3 az_b ibias avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ lvt pfet minimum length
xon_p  g4 az   ibias avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ copy
xop_p  g4 az_b ibias avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ copy

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
xm3    d3   g3 tail2 avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ gm/ID 11 at 15 uA, small gate for c_om
xm4    out2 g4 tail2 avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ matched to xm3
xm5    d3   d3 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ gm/ID 9.5, lvt keeps out2 near 1.25 V at rest
xm6    out2 d3 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58         $ matched to xm5
xmt2   tail2 vbn avss avss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58             $ 3 x bias, 30 uA

* ----------------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------------
* The first inverter is held at its own threshold during auto-zero and
* AC-coupled to out2, so the second stage's offset and the inverter's
* threshold are stored on c_x with the rest. The hold switch is a lone
* pfet, so its release charge always lifts buf_in, and the second inverter
* switches well above the first one's threshold, so trip rests low.
xc_x   out2 buf_in sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01                                              $ 20 fF, light load on out2
xxp    buf_in az_b out3 avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ pfet alone, its charge lifts buf_in on release
xmn1   out3 buf_in avss avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1         $ strong, threshold low, 17 uA during auto-zero only
xmp1   out3 buf_in avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26       $ short, the decision node is fast
xmn2   out4 out3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ weak, threshold above out3 at rest
xmp2   out4 out3 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ strong, threshold 0.35 V above out3 at rest
xmn3   trip out4 avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 60 fF in about 0.1 ns
xmp3   trip out4 avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ equal rise and fall into 60 fF

.ends channel
