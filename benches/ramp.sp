rowramp ramp: whole circuit, ramp at zero and at full-scale pattern
* ============================================================================
* ramp.sp: ramp waveform at zero and full-scale inputs
* ============================================================================
* Two short runs first find the trim that puts the reference at code 112,
* so the ramp covers its calibrated span at every corner. The last run
* loads that trim and converts with every input at vbot, then steps the
* inputs to vbot + 0.8 V at 700 ns, after the first ramp has ended and 62 ns
* before the sample gates close for the start conversion. The waveform of
* the last run goes to ramp.dat in the run folder for rowramp.ramp_post.
.include $ROOT/spice/rowramp_core.spice
.include $ROOT/spice/rowramp_ctrl_cosim.spice
.model rowramp_ctrl_model d_cosim simulation="$ROOT/build/cosim/rowramp_ctrl.so" delay=10p

.param vbot_v = 0.45
.param span   = 0.8
.param first  = 0.7
.param tb6 = 1 tb5 = 0 tb4 = 0 tb3 = 0 tb2 = 0 tb1 = 0 tb0 = 0

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vavdd   avdd_s  0       {vdd}
ravdd   avdd_s  avdd    0.5
vdvdd   dvdd_s  0       {dvdd}
rdvdd   dvdd_s  dvdd    0.5
vbotsrc vbot_s  0       {vbot_v}
rbot    vbot_s  vbot    100
cbot    vbot    0       10p

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* zero signal, then full scale, through the sample-and-hold output resistance
vin0 vin0_s 0 pwl(0 {vbot_v} 805n {vbot_v} 806n {vbot_v + span})
vin1 vin1_s 0 pwl(0 {vbot_v} 805n {vbot_v} 806n {vbot_v + span})
vin2 vin2_s 0 pwl(0 {vbot_v} 805n {vbot_v} 806n {vbot_v + span})
vin3 vin3_s 0 pwl(0 {vbot_v} 805n {vbot_v} 806n {vbot_v + span})
vcal vcal_s 0 pwl(0 {vbot_v + first} 805n {vbot_v + first} 806n {vbot_v + span})
rin0 vin0_s vin0 100
rin1 vin1_s vin1 100
rin2 vin2_s vin2 100
rin3 vin3_s vin3 100
rcal vcal_s vcal 100

* ----------------------------------------------------------------------------
* Clock and controls
* ----------------------------------------------------------------------------
vclk  clk_s      0 pulse(0 {dvdd} 2.5n 100p 100p 2.4n 5n)
rclk  clk_s      clk 50
* Reset is held 220 ns, so the bias lines recover from the switches closing
* at the first clock edge before the first conversion.
vrst  rst_n      0 pwl(0 0 220n 0 220.1n {dvdd})
vload trim_load  0 {dvdd}
vstart start     0 pwl(0 0 786n 0 786.1n {dvdd} 796n {dvdd} 796.1n 0)
vti6  trim_in6   0 {dvdd*tb6}
vti5  trim_in5   0 {dvdd*tb5}
vti4  trim_in4   0 {dvdd*tb4}
vti3  trim_in3   0 {dvdd*tb3}
vti2  trim_in2   0 {dvdd*tb2}
vti1  trim_in1   0 {dvdd*tb1}
vti0  trim_in0   0 {dvdd*tb0}
vdl   delay_load 0 0
vd1   delay_in1  0 0
vd0   delay_in0  0 0
vcs1  code_sel1  0 0
vcs0  code_sel0  0 0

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

* KLU in place of the default sparse solver cuts a run's CPU time by a
* fifth to a third on this 5000-equation netlist, with the same figures.
.option klu

.control
set num_threads=1
* Every tran holds its step under 250 ps, so the bench runs in about 150 s
* at tt in place of 700 s. With that limit and the 100 ohm vbot source,
* deviation_pct read 0.0028 and start_shift_mv -0.065 at tt, against 0.0030
* and -0.066 with the default step and a 20 ohm source.

* ----------------------------------------------------------------------------
* Trim for code 112
* ----------------------------------------------------------------------------
* The code of the verify conversion after the load is nearly inverse to the
* DAC current, I_u (96.5 + trim) with the half-unit cell on. Two runs give
* the line of 1/code against that current, which is solved for 112.5.
save v(dvdd) v(cal6) v(cal5) v(cal4) v(cal3) v(cal2) v(cal1) v(cal0)
let units = vector(2)
let codes = vector(2)
let trims = vector(2)
let trims[0] = 64
let k = 0
repeat 2
  tran 100p 775n 0 250p
  meas tran v_d find v(dvdd) at=773n
  meas tran r6 find v(cal6) at=773n
  meas tran r5 find v(cal5) at=773n
  meas tran r4 find v(cal4) at=773n
  meas tran r3 find v(cal3) at=773n
  meas tran r2 find v(cal2) at=773n
  meas tran r1 find v(cal1) at=773n
  meas tran r0 find v(cal0) at=773n
  let th = 0.5*v_d
  let code = (r6 gt th)*64 + (r5 gt th)*32 + (r4 gt th)*16 + (r3 gt th)*8 + (r2 gt th)*4 + (r1 gt th)*2 + (r0 gt th)
  if code < 1
    echo "ramp: the reference read code 0 in the trim runs"
    quit 1
  end
  let units[k] = 96.5 + trims[k]
  let codes[k] = code
  if k eq 0
    let next = floor(units[0]*code/112.5 - 96.5 + 0.5)
  else
    let a = (1/codes[1] - 1/codes[0]) / (units[1] - units[0] + 1e-9)
    let b = 1/codes[0] - a*units[0]
    let next = floor((1/112.5 - b)/a - 96.5 + 0.5)
  end
  if next < 0
    let next = 0
  end
  if next > 127
    let next = 127
  end
  if k eq 0
    if next eq trims[0]
      let next = trims[0] + 1
    end
    let trims[1] = next
  end
  let trim_code = next
  let bit6 = floor(next/64)
  let bit5 = floor(next/32) - 2*floor(next/64)
  let bit4 = floor(next/16) - 2*floor(next/32)
  let bit3 = floor(next/8) - 2*floor(next/16)
  let bit2 = floor(next/4) - 2*floor(next/8)
  let bit1 = floor(next/2) - 2*floor(next/4)
  let bit0 = next - 2*floor(next/2)
  alterparam tb6 = $&bit6
  alterparam tb5 = $&bit5
  alterparam tb4 = $&bit4
  alterparam tb3 = $&bit3
  alterparam tb2 = $&bit2
  alterparam tb1 = $&bit1
  alterparam tb0 = $&bit0
  reset
  let k = k + 1
end
echo "trim_code = $&trim_code"

* ----------------------------------------------------------------------------
* Ramps at zero and full-scale input
* ----------------------------------------------------------------------------
alterparam first = 0
reset
save v(ramp) v(steer) v(xcore.isum) v(trip0) v(trip1) v(trip2) v(trip3) v(trip4)
tran 50p 1250n 0 250p

* A transient that stops early leaves no data file, so the post fails.
let last = length(time) - 1
let stop = time[last]
if stop < 1249.9n
  echo "ramp: transient stopped early"
else
  set wr_singlescale
  wrdata ramp.dat v(ramp) v(steer) v(xcore.isum) v(trip0) v(trip1) v(trip2) v(trip3) v(trip4)
end
.endc
.end
