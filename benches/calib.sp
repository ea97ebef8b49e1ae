rowramp calib: start-up trim search on transistors
* ============================================================================
* calib.sp: full start-up search from reset
* ============================================================================
.include $ROOT/spice/rowramp_core.spice
.include $ROOT/spice/rowramp_ctrl_cosim.spice
.model rowramp_ctrl_model d_cosim simulation="$ROOT/build/cosim/rowramp_ctrl.so" delay=10p

.param vbot_v = 0.45

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 0.5
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 0.5
vbotsrc vbot_s 0 {vbot_v}
rbot vbot_s vbot 100
cbot vbot 0 10p

* pattern inputs idle at the bottom of the span
vin vin_s 0 {vbot_v}
rin0 vin_s vin0 100
rin1 vin_s vin1 100
rin2 vin_s vin2 100
rin3 vin_s vin3 100
vcal vcal_s 0 {vbot_v + 0.7}
rcal vcal_s vcal 100

* ----------------------------------------------------------------------------
* Clock and controls
* ----------------------------------------------------------------------------
* trim_load stays low, so the controller searches once bias_good has risen
* and its settle count has run.
vclk clk_s 0 pulse(0 {dvdd} 2.5n 100p 100p 2.4n 5n)
rclk clk_s clk 50
vrst rst_n 0 pwl(0 0 20n 0 20.1n {dvdd})
vlow low 0 0

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
xcore avdd 0 dvdd 0 vin0 vin1 vin2 vin3 vcal vbot
+ samp az sel ramp_reset steer half trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trip0 trip1 trip2 trip3 trip4 ramp bias_good rowramp_core
xctrl dvdd 0 clk rst_n bias_good low low
+ low low low low low low low low low low
+ trip4 trip3 trip2 trip1 trip0 low low
+ samp az sel ramp_reset steer half trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ busy cal_done cal_fault bias_lost cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ code6 code5 code4 code3 code2 code1 code0 rowramp_ctrl_cosim

.control
set num_threads=1
save v(cal_done) v(cal_fault) v(dvdd) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(cal6) v(cal5) v(cal4) v(cal3) v(cal2) v(cal1) v(cal0)
tran 100p 4200n

meas tran t_done when v(cal_done)=0.9 rise=1
meas tran v_d find v(dvdd) at=4150n
let th = 0.5*v_d

* trim and reference code after the verify conversion
meas tran t6 find v(trim6) at=4150n
meas tran t5 find v(trim5) at=4150n
meas tran t4 find v(trim4) at=4150n
meas tran t3 find v(trim3) at=4150n
meas tran t2 find v(trim2) at=4150n
meas tran t1 find v(trim1) at=4150n
meas tran t0 find v(trim0) at=4150n
meas tran r6 find v(cal6) at=4150n
meas tran r5 find v(cal5) at=4150n
meas tran r4 find v(cal4) at=4150n
meas tran r3 find v(cal3) at=4150n
meas tran r2 find v(cal2) at=4150n
meas tran r1 find v(cal1) at=4150n
meas tran r0 find v(cal0) at=4150n
meas tran fault find v(cal_fault) at=4150n

let trim_code = (t6 gt th)*64 + (t5 gt th)*32 + (t4 gt th)*16 + (t3 gt th)*8 + (t2 gt th)*4 + (t1 gt th)*2 + (t0 gt th)
let ref_code = (r6 gt th)*64 + (r5 gt th)*32 + (r4 gt th)*16 + (r3 gt th)*8 + (r2 gt th)*4 + (r1 gt th)*2 + (r0 gt th)
let cal_fault = fault gt th
let calibration_us = (t_done - 20.1n) * 1e6
echo "trim_code = $&trim_code"
echo "reference_code = $&ref_code"
echo "cal_fault = $&cal_fault"
echo "calibration_us = $&calibration_us"
.endc
.end
