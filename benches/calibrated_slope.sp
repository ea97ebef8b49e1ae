calibrated slope: one ramp of the core at a fixed trim code, no controller
* ============================================================================
* calibrated_slope.sp: ramp slope and calibration trip at one trim code
* ============================================================================
* Template filled by rowramp.calibrated; @NAME@ fields are replaced.
* The control edges follow the controller's phases on a 5 ns clock and
* leave through 200 ohm with 80 ps edges, as from its bridges. The run
* starts from the sample phase at its operating point.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rowramp_core.spice

.param vbot_v = 0.45
.param lsb    = 0.00625
.param tsteer = @STEER_NS@n
.param tstop  = @STOP_NS@n

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
vavdd   avdd_s 0 {vdd}
ravdd   avdd_s avdd 0.5
vdvdd   dvdd_s 0 {dvdd}
rdvdd   dvdd_s dvdd 0.5
vbotsrc vbot_s 0 {vbot_v}
rbot    vbot_s vbot 100
cbot    vbot 0 10p

* pattern of the whole-circuit run, so the ramp carries the same kickback
vin0 vin0_s 0 {vbot_v + 1.5*lsb}
vin1 vin1_s 0 {vbot_v + 40.5*lsb}
vin2 vin2_s 0 {vbot_v + 85.5*lsb}
vin3 vin3_s 0 {vbot_v + 124.5*lsb}
vcal vcal_s 0 {vbot_v + 0.7}
rin0 vin0_s vin0 100
rin1 vin1_s vin1 100
rin2 vin2_s vin2 100
rin3 vin3_s vin3 100
rcal vcal_s vcal 100

* ----------------------------------------------------------------------------
* Control edges
* ----------------------------------------------------------------------------
* samp falls 25 ns before the steering edge, reset 20 ns, az 15 ns, and sel
* rises 5 ns before it, as in the controller's cycles 16 to 21.
vsamp  samp_s  0 pwl(0 {dvdd} {tsteer-25n} {dvdd} {tsteer-25n+80p} 0)
vrst   rst_s   0 pwl(0 {dvdd} {tsteer-20n} {dvdd} {tsteer-20n+80p} 0)
vaz    az_s    0 pwl(0 {dvdd} {tsteer-15n} {dvdd} {tsteer-15n+80p} 0)
vsel   sel_s   0 pwl(0 0      {tsteer-5n}  0      {tsteer-5n+80p}  {dvdd})
vsteer steer_s 0 pwl(0 0      {tsteer}     0      {tsteer+80p}     {dvdd})
rsamp  samp_s  samp       200
rrst   rst_s   ramp_reset 200
raz    az_s    az         200
rsel   sel_s   sel        200
rsteer steer_s steer      200

* trim code and half-unit cell
vhalf half_s  0 {@HALF@*dvdd}
vt6   trim6_s 0 {@TRIM6@*dvdd}
vt5   trim5_s 0 {@TRIM5@*dvdd}
vt4   trim4_s 0 {@TRIM4@*dvdd}
vt3   trim3_s 0 {@TRIM3@*dvdd}
vt2   trim2_s 0 {@TRIM2@*dvdd}
vt1   trim1_s 0 {@TRIM1@*dvdd}
vt0   trim0_s 0 {@TRIM0@*dvdd}
rhalf half_s  half  200
rt6   trim6_s trim6 200
rt5   trim5_s trim5 200
rt4   trim4_s trim4 200
rt3   trim3_s trim3 200
rt2   trim2_s trim2 200
rt1   trim1_s trim1 200
rt0   trim0_s trim0 200

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
xcore avdd 0 dvdd 0 vin0 vin1 vin2 vin3 vcal vbot
+ samp az sel ramp_reset steer half trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trip0 trip1 trip2 trip3 trip4 ramp bias_good rowramp_core

* The operating point starts from the sense line in triode near avss and
* bias_good high, where it rests. From a cold guess it needs gmin stepping,
* which took a fifth to a third of a short run.
.nodeset v(xcore.dac_sense)=0.03 v(bias_good)={vdd}

* KLU in place of the default sparse solver cuts a run's CPU time by a
* fifth to a third on this 5000-equation netlist, with the same figures.
.option klu

.control
set num_threads=1
set wr_singlescale
* preamp inputs, for the ramp level at each channel's decision
save v(ramp) v(steer) v(trip0) v(trip1) v(trip2) v(trip3) v(trip4)
save v(xcore.xch0.inp) v(xcore.xch0.inn) v(xcore.xch1.inp) v(xcore.xch1.inn)
save v(xcore.xch2.inp) v(xcore.xch2.inn) v(xcore.xch3.inp) v(xcore.xch3.inn)
save v(xcore.xcal.inp) v(xcore.xcal.inn)
* The 250 ps step limit moved the trip count values by at most 0.01 LSB
* against 50 ps (ss_cold, trim 92) and runs two to four times faster.
tran 50p @STOP_NS@n 0 250p
wrdata @DATA@ v(ramp) v(steer) v(trip0) v(trip1) v(trip2) v(trip3) v(trip4)
+ v(xcore.xch0.inp) v(xcore.xch0.inn) v(xcore.xch1.inp) v(xcore.xch1.inn)
+ v(xcore.xch2.inp) v(xcore.xch2.inn) v(xcore.xch3.inp) v(xcore.xch3.inn)
+ v(xcore.xcal.inp) v(xcore.xcal.inn)
echo "slope_run_done = 1"
quit 0
.endc
.end
