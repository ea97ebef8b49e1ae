rowramp powerup: supply ramp, reset release and start-up search on transistors
* ============================================================================
* powerup.sp: whole circuit from zero supply through the search
* ============================================================================
* Every node starts at 0 V (uic). Both supplies ramp in 1 us and rst_n is
* released at the end of the ramp, before the reference has started, so
* the controller waits for bias_good and its settle count.
.include $ROOT/spice/rowramp_core.spice
.include $ROOT/spice/rowramp_ctrl_cosim.spice
.model rowramp_ctrl_model d_cosim simulation="$ROOT/build/cosim/rowramp_ctrl.so" delay=10p

.param vbot_v    = 0.45
.param ramp_time = 1u

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vavdd avdd_s 0 pwl(0 0 {ramp_time} {vdd})
ravdd avdd_s avdd 0.5
vdvdd dvdd_s 0 pwl(0 0 {ramp_time} {dvdd})
rdvdd dvdd_s dvdd 0.5
vbotsrc vbot_s 0 pwl(0 0 {ramp_time} {vbot_v})
rbot vbot_s vbot 100
cbot vbot 0 10p

* pattern inputs idle at the bottom of the span
vin vin_s 0 pwl(0 0 {ramp_time} {vbot_v})
rin0 vin_s vin0 100
rin1 vin_s vin1 100
rin2 vin_s vin2 100
rin3 vin_s vin3 100
vcal vcal_s 0 pwl(0 0 {ramp_time} {vbot_v + 0.7})
rcal vcal_s vcal 100

* ----------------------------------------------------------------------------
* Clock and controls
* ----------------------------------------------------------------------------
vclk clk_s 0 pulse(0 {dvdd} 2.5n 100p 100p 2.4n 5n)
rclk clk_s clk 50
vrst rst_n 0 pwl(0 0 1u 0 1.0001u {dvdd})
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
save v(cal_done) v(cal_fault) v(dvdd) v(bias_good) v(steer) v(trim6) v(trim5) v(trim4) v(trim3)
+ v(trim2) v(trim1) v(trim0) v(cal6) v(cal5) v(cal4) v(cal3) v(cal2) v(cal1) v(cal0)
tran 100p 8u 0 250p uic

let last = length(time) - 1
let stop = time[last]
meas tran t_done when v(cal_done)=0.9 rise=1
meas tran t_good when v(bias_good)=0.9 rise=1
meas tran t_steer when v(steer)=0.9 rise=1
let read = stop - 20n
meas tran v_d find v(dvdd) at=$&read
let th = 0.5*v_d

* trim and reference code after the verify conversion
meas tran t6 find v(trim6) at=$&read
meas tran t5 find v(trim5) at=$&read
meas tran t4 find v(trim4) at=$&read
meas tran t3 find v(trim3) at=$&read
meas tran t2 find v(trim2) at=$&read
meas tran t1 find v(trim1) at=$&read
meas tran t0 find v(trim0) at=$&read
meas tran r6 find v(cal6) at=$&read
meas tran r5 find v(cal5) at=$&read
meas tran r4 find v(cal4) at=$&read
meas tran r3 find v(cal3) at=$&read
meas tran r2 find v(cal2) at=$&read
meas tran r1 find v(cal1) at=$&read
meas tran r0 find v(cal0) at=$&read
meas tran fault find v(cal_fault) at=$&read

let trim_code = (t6 gt th)*64 + (t5 gt th)*32 + (t4 gt th)*16 + (t3 gt th)*8 + (t2 gt th)*4 + (t1 gt th)*2 + (t0 gt th)
let ref_code = (r6 gt th)*64 + (r5 gt th)*32 + (r4 gt th)*16 + (r3 gt th)*8 + (r2 gt th)*4 + (r1 gt th)*2 + (r0 gt th)
let cal_fault = fault gt th
let bias_good_us = t_good * 1e6
let first_steer_us = t_steer * 1e6
let cal_done_us = t_done * 1e6
let calibration_us = (t_done - 1.0001u) * 1e6
echo "bias_good_us = $&bias_good_us"
echo "first_steer_us = $&first_steer_us"
echo "trim_code = $&trim_code"
echo "reference_code = $&ref_code"
echo "cal_fault = $&cal_fault"
echo "cal_done_us = $&cal_done_us"
echo "calibration_us = $&calibration_us"
.endc
.end
