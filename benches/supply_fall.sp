bias_good on a collapsing supply, slow and fast falls and a stalled start
* ============================================================================
* supply_fall.sp: bias_good against a falling or stalled supply
* ============================================================================

* ----------------------------------------------------------------------------
* Supply sequence
* ----------------------------------------------------------------------------
* 0 to 1 us    power-up to 1.8 V
* 5 to 58 us   fall to 1.0 V at 15 mV/us
* 60 to 61 us  power-up from 1.0 to 1.8 V
* 66 us        fall to 1.0 V at 1 V/us, held to 68 us
* 68 to 69 us  drop to 0 V, then a power-up that stalls at 1.3 V from 71 us
vsup    supply  0  pwl(0 0 1u 1.8 5u 1.8 58.333u 1.0 60u 1.0 61u 1.8 66u 1.8 66.8u 1.0 68u 1.0
+                   68.2u 0 70u 0 71u 1.3 80u 1.3)
rsup    supply  avdd  10
vdsup   dsupply 0  pwl(0 0 1u 1.8)
rdsup   dsupply dvdd  10
vbotsrc vbot_s  0  0.45
rbot    vbot_s  vbot  100
cbot    vbot    0  10p

* ----------------------------------------------------------------------------
* Reference, loads and trim DAC at code 64
* ----------------------------------------------------------------------------

xref  avdd 0 ota cmp0 cmp1 cmp2 cmp3 cmp4 ramp sense bias_good cgm_reference
cbg   bias_good 0 20f

xdota  ota  ota  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp0 cmp0 cmp0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp1 cmp1 cmp1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp2 cmp2 cmp2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp3 cmp3 cmp3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp4 cmp4 cmp4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
cwota  ota  0 0.1p
cw0    cmp0 0 0.1p
cw1    cmp1 0 0.1p
cw2    cmp2 0 0.1p
cw3    cmp3 0 0.1p
cw4    cmp4 0 0.1p
cwramp ramp 0 0.1p

xdac   avdd 0 ramp dvdd 0 0 0 0 0 0 0 0 dvdd dsum ddump sense trim_dac
vmsum  dsum  vbot 0
vmdump ddump vbot 0

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------
* The DAC output is averaged over the last 100 ns, as a ramp integrates it,
* and compared with its mean at 1.8 V just before each fall. bias_good is
* read against half of dvdd, as the controller reads it. A fall margin is
* the supply at bias_good's fall less the supply at which the DAC output
* first leaves 1%. A false rise is any rise of bias_good after the first
* fall, other than the one after the power-up at 60 us.

.control
set num_threads=1
option method=gear
save vmsum#branch vmdump#branch avdd dvdd bias_good
tran 5n 80u 0 20n uic

linearize
let fine = 1
if time[length(time) - 1] lt 79.99e-6
  echo "supply_fall: transient stopped early"
  let fine = 0
end
let n = length(time)
let step = time[1] - time[0]
let m = floor(100e-9/step + 0.5)
let idac = -(i(vmsum) + i(vmdump))
let charge = integ(idac)
let dac = (charge[m, n-1] - charge[0, n-1-m])/(m*step)
let now = time[m, n-1]
let supply = v(avdd)[m, n-1]
let high = v(bias_good)[m, n-1] gt (v(dvdd)[m, n-1]/2)
let k = length(now)
let change = high[1, k-1] - high[0, k-2]
let later = now[1, k-1]
let level = supply[1, k-1]
let output = dac[1, k-1]

let window = (now ge 4.5e-6) & (now le 5e-6)
let ref_slow = mean(dac*window)/mean(window)
let high_slow = mean(high*window)/mean(window)
let window = (now ge 65.5e-6) & (now le 66e-6)
let ref_fast = mean(dac*window)/mean(window)
let high_fast = mean(high*window)/mean(window)
if (high_slow lt 1) | (high_fast lt 1)
  echo "supply_fall: bias_good not high before a fall"
  let fine = 0
end

* first events after each fall starts
let slow = (later gt 5e-6) & (later lt 60e-6)
let fast = later gt 66e-6
let fall = change lt 0
let event = fall & slow
let t_bg_slow = vecmin(event*later + (1 - event))
let event = (abs(output/ref_slow - 1) gt 0.01) & slow
let t_dac_slow = vecmin(event*later + (1 - event))
let event = fall & fast
let t_bg_fast = vecmin(event*later + (1 - event))
let event = (abs(output/ref_fast - 1) gt 0.01) & fast
let t_dac_fast = vecmin(event*later + (1 - event))
if (t_bg_slow ge 1) | (t_bg_fast ge 1)
  echo "supply_fall: bias_good never fell"
  let fine = 0
end
if (t_dac_slow ge 1) | (t_dac_fast ge 1)
  echo "supply_fall: DAC output never left 1%"
  let fine = 0
end
let rise = (change gt 0) & (slow | fast)
let false_rises = mean(rise)*length(rise)
if false_rises gt 0
  let t_false = vecmin(rise*later + (1 - rise))*1e6
  let v_false = vecmax((later eq vecmin(rise*later + (1 - rise)))*level)
  echo "supply_fall: first false rise at $&t_false us, avdd $&v_false V"
end

if fine
  let bg_slow_v = vecmax((later eq t_bg_slow)*level)
  let dac_slow_v = vecmax((later eq t_dac_slow)*level)
  let bg_fast_v = vecmax((later eq t_bg_fast)*level)
  let dac_fast_v = vecmax((later eq t_dac_fast)*level)
  let slow_fall_margin_mv = (bg_slow_v - dac_slow_v)*1000
  let fast_fall_margin_mv = (bg_fast_v - dac_fast_v)*1000
  echo "bg_slow_v = $&bg_slow_v"
  echo "dac_slow_v = $&dac_slow_v"
  echo "bg_fast_v = $&bg_fast_v"
  echo "dac_fast_v = $&dac_fast_v"
  echo "slow_fall_margin_mv = $&slow_fall_margin_mv"
  echo "fast_fall_margin_mv = $&fast_fall_margin_mv"
  echo "false_rises = $&false_rises"
end
.endc

.end
