rowramp typ: whole circuit at the typical corner with a loaded trim code
* ============================================================================
* typ.sp: reset, reference conversion, pattern conversion
* ============================================================================
.include $ROOT/spice/rowramp_core.spice
.include $ROOT/spice/rowramp_ctrl_cosim.spice
.include $ROOT/tests/cases/typ_trim.spice
.model rowramp_ctrl_model d_cosim simulation="$ROOT/build/cosim/rowramp_ctrl.so" delay=10p

.param vbot_v = 0.45
.param lsb    = 0.00625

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

* held pattern at code centres, through the sample-and-hold output resistance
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
* Clock and controls
* ----------------------------------------------------------------------------
vclk clk_s 0 pulse(0 {dvdd} 2.5n 100p 100p 2.4n 5n)
rclk clk_s clk 50
* Reset is held 220 ns, so the bias lines recover from the switches closing
* at the first clock edge before the reference conversion.
vrst rst_n 0 pwl(0 0 220n 0 220.1n {dvdd})
vload trim_load 0 {dvdd}
vstart start 0 pwl(0 0 786n 0 786.1n {dvdd} 796n {dvdd} 796.1n 0)
vdl delay_load 0 0
vd1 delay_in1 0 0
vd0 delay_in0 0 0
vcs1 code_sel1 0 pwl(0 0 1275n 0 1275.1n {dvdd})
vcs0 code_sel0 0 pwl(0 0 1265n 0 1265.1n {dvdd} 1275n {dvdd} 1275.1n 0 1285n 0 1285.1n {dvdd})

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
xcore avdd 0 dvdd 0 vin0 vin1 vin2 vin3 vcal vbot
+ samp az sel ramp_reset steer half trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trip0 trip1 trip2 trip3 trip4 ramp bias_good rowramp_core
xctrl dvdd 0 clk rst_n bias_good start trim_load
+ trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 delay_load delay_in1 delay_in0
+ trip4 trip3 trip2 trip1 trip0 code_sel1 code_sel0
+ samp az sel ramp_reset steer half trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ busy cal_done cal_fault bias_lost cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ code6 code5 code4 code3 code2 code1 code0 rowramp_ctrl_cosim

.control
set num_threads=1
save v(busy) v(cal_done) v(dvdd) v(avdd) i(vavdd) v(cal6) v(cal5) v(cal4) v(cal3) v(cal2) v(cal1) v(cal0)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(steer) v(ramp)
+ v(trip0) v(trip1) v(trip2) v(trip3)
tran 50p 1305n

* conversion window of the pattern
meas tran t_start when v(busy)=0.9 rise=1 td=785n
meas tran t_end   when v(busy)=0.9 fall=1 td=785n
meas tran t_ref   when v(cal_done)=0.9 rise=1
meas tran i_avg avg i(vavdd) from=t_start to=t_end

* codes: each bit at its own read time
meas tran v_d find v(dvdd) at=1255n
meas tran v_a avg v(avdd) from=t_start to=t_end
let th = 0.5*v_d
meas tran r6 find v(cal6) at=1260n
meas tran r5 find v(cal5) at=1260n
meas tran r4 find v(cal4) at=1260n
meas tran r3 find v(cal3) at=1260n
meas tran r2 find v(cal2) at=1260n
meas tran r1 find v(cal1) at=1260n
meas tran r0 find v(cal0) at=1260n
let code_cal = (r6 gt th)*64 + (r5 gt th)*32 + (r4 gt th)*16 + (r3 gt th)*8 + (r2 gt th)*4 + (r1 gt th)*2 + (r0 gt th)

let codes = vector(4)
let at_times = vector(4)
let at_times[0] = 1263n
let at_times[1] = 1273n
let at_times[2] = 1283n
let at_times[3] = 1293n
let k = 0
repeat 4
  let tread = at_times[k]
  meas tran b6 find v(code6) at=$&tread
  meas tran b5 find v(code5) at=$&tread
  meas tran b4 find v(code4) at=$&tread
  meas tran b3 find v(code3) at=$&tread
  meas tran b2 find v(code2) at=$&tread
  meas tran b1 find v(code1) at=$&tread
  meas tran b0 find v(code0) at=$&tread
  let codes[k] = (b6 gt th)*64 + (b5 gt th)*32 + (b4 gt th)*16 + (b3 gt th)*8 + (b2 gt th)*4 + (b1 gt th)*2 + (b0 gt th)
  let k = k + 1
end

let expected = vector(4)
let expected[0] = 1
let expected[1] = 40
let expected[2] = 85
let expected[3] = 124
let errors = abs(codes - expected)
let err_cal = abs(code_cal - 112)
let worst = vecmax(errors)
if err_cal > worst
  let worst = err_cal
end
* Effective inputs from the trip times of the pattern conversion. The count
* enters code n at (2 + n) half-periods after the clock edge that raised
* steer, which lies 50 ps before steer crosses half supply, and a trip
* reaches the latch 20 ps after it crosses the bridge threshold.
meas tran t_steer when v(steer)=0.9 rise=1 td=785n
let t_arm = t_steer - 50p
let th_trip = 0.6*v_d
meas tran t_trip0 when v(trip0)=$&th_trip rise=1 td=$&t_arm
meas tran t_trip1 when v(trip1)=$&th_trip rise=1 td=$&t_arm
meas tran t_trip2 when v(trip2)=$&th_trip rise=1 td=$&t_arm
meas tran t_trip3 when v(trip3)=$&th_trip rise=1 td=$&t_arm
let effective = vector(4)
let effective[0] = (t_trip0 + 20p - t_arm)/2.5n - 2
let effective[1] = (t_trip1 + 20p - t_arm)/2.5n - 2
let effective[2] = (t_trip2 + 20p - t_arm)/2.5n - 2
let effective[3] = (t_trip3 + 20p - t_arm)/2.5n - 2
let inputs = expected + 0.5
let input_mean = mean(inputs)
let effective_mean = mean(effective)
let gain = mean((inputs - input_mean)*(effective - effective_mean))/mean((inputs - input_mean)^2)
let offset_lsb = effective_mean - gain*input_mean
let gain_error_pct = (gain - 1)*100
let e0 = effective[0]
let e1 = effective[1]
let e2 = effective[2]
let e3 = effective[3]
echo "effective_ch0 = $&e0"
echo "effective_ch1 = $&e1"
echo "effective_ch2 = $&e2"
echo "effective_ch3 = $&e3"
echo "offset_lsb = $&offset_lsb"
echo "gain_error_pct = $&gain_error_pct"

let power = -i_avg * v_a * 1e3
let conv_ns = (t_end - t_start) * 1e9
let ch0 = codes[0]
let ch1 = codes[1]
let ch2 = codes[2]
let ch3 = codes[3]
echo "code_ch0 = $&ch0"
echo "code_ch1 = $&ch1"
echo "code_ch2 = $&ch2"
echo "code_ch3 = $&ch3"
echo "code_cal = $&code_cal"
echo "conversion_ns = $&conv_ns"
if t_end < 1255n
  echo "error_lsb = $&worst"
  echo "analog_power_mw = $&power"
else
  echo "the pattern conversion did not finish before the codes were read"
end
.endc
.end
