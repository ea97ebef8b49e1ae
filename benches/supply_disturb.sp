bias_good through supply disturbances and ripple power-ups
* ============================================================================
* supply_disturb.sp: bias_good through supply disturbances
* ============================================================================

* ----------------------------------------------------------------------------
* Supply sequence
* ----------------------------------------------------------------------------
* Two power-ups to 1.71 V with 30 mV of ripple, at 10 MHz (0 to 3.5 us)
* and at 100 MHz (4.2 to 7.7 us), then a slew to 1.80 V and one
* disturbance per window:
*   A  9.0 to 10.0 us   50 mV step up, and back down at 9.5 us
*   B  10.0 to 11.2 us  30 mV at 10 MHz for 1 us
*   C  11.2 to 12.0 us  30 mV at 100 MHz for 0.5 us
*   D  12.0 to 12.8 us  100 mV droop for 200 ns
*   E  12.8 to 20.8 us  slew to 1.89 V in 5 us, and back in 2 us from 18.3 us
*   F  20.8 to 22.3 us  300 mV droop for 500 ns, below the DAC's 1% point
* Edges take 10 ns. The ripple is a behavioural source in the testbench
* only, ahead of the 10 ohm supply resistor. The sequence ends on a flat
* segment because pwl() in a B source extends its last slope, which took
* avdd past 30 V by the end of window F.
bsup    supply 0 v = pwl(time, 0,0, 1u,1.71, 3.5u,1.71, 3.7u,0, 4.2u,0, 5.2u,1.71, 7.7u,1.71, 8.2u,1.8,
+ 9u,1.8, 9.01u,1.85, 9.5u,1.85, 9.51u,1.8, 12u,1.8, 12.01u,1.7, 12.21u,1.7, 12.22u,1.8,
+ 12.8u,1.8, 17.8u,1.89, 18.3u,1.89, 20.3u,1.8, 20.8u,1.8, 20.81u,1.5, 21.31u,1.5, 21.32u,1.8, 22.3u,1.8)
+ + 30m*sin(6.2832e7*time)*(time < 3.5u)
+ + 30m*sin(6.2832e8*(time - 4.2u))*(time > 4.2u)*(time < 7.7u)
+ + 30m*sin(6.2832e7*(time - 10u))*(time > 10u)*(time < 11u)
+ + 30m*sin(6.2832e8*(time - 11.2u))*(time > 11.2u)*(time < 11.7u)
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
* The DAC output is averaged over the last 100 ns, one period of the slower
* ripple, as a ramp integrates it, and compared with its mean over 8.7 to
* 9.0 us. bias_good is read against half of dvdd. A ripple power-up fails
* when bias_good has not risen by its end or falls after its first rise. A
* window is misjudged when bias_good goes low while the DAC stays within
* 0.1%, or stays high while the DAC leaves 0.1%.

.control
set num_threads=1
option method=gear
save vmsum#branch vmdump#branch avdd dvdd bias_good
tran 2n 22.3u 0 5n uic

linearize
let fine = 1
if time[length(time) - 1] lt 22.29e-6
  echo "supply_disturb: transient stopped early"
  let fine = 0
end
let n = length(time)
let step = time[1] - time[0]
let m = floor(100e-9/step + 0.5)
let idac = -(i(vmsum) + i(vmdump))
let charge = integ(idac)
let dac = (charge[m, n-1] - charge[0, n-1-m])/(m*step)
let now = time[m, n-1]
let high = v(bias_good)[m, n-1] gt (v(dvdd)[m, n-1]/2)
let k = length(now)
let change = high[1, k-1] - high[0, k-2]
let later = now[1, k-1]

let window = (now ge 8.7e-6) & (now le 9e-6)
let ref = mean(dac*window)/mean(window)
if mean(high*window)/mean(window) lt 1
  echo "supply_disturb: bias_good not high before the disturbances"
  let fine = 0
end
let error = abs(dac/ref - 1)

* ripple power-ups
let ripple_fails = 0
let edges = vector(3)
let edges[1] = 3.5e-6
let edges[2] = 7.7e-6
let j = 0
while j lt 2
  let window = (later gt edges[j]) & (later lt edges[j+1])
  let rise = (change gt 0) & window
  let t_rise = vecmin(rise*later + (1 - rise))
  let fall = (change lt 0) & window & (later gt t_rise)
  let rises = mean(rise)*length(rise)
  let falls = mean(fall)*length(fall)
  if (rises eq 0) | (falls gt 0)
    let ripple_fails = ripple_fails + 1
  end
  echo "supply_disturb: ripple power-up $&j, $&rises rises, $&falls falls"
  let j = j + 1
end

* disturbance windows A to F
let edges = vector(7)
let edges[0] = 9e-6
let edges[1] = 10e-6
let edges[2] = 11.2e-6
let edges[3] = 12e-6
let edges[4] = 12.8e-6
let edges[5] = 20.8e-6
let edges[6] = 22.3e-6
let misjudged = 0
let j = 0
while j lt 6
  let window = (now ge edges[j]) & (now lt edges[j+1])
  let worst_pct = vecmax(error*window)*100
  let low = vecmax((1 - high)*window)
  if (low gt 0) & (worst_pct le 0.1)
    let misjudged = misjudged + 1
  end
  if (low eq 0) & (worst_pct gt 0.1)
    let misjudged = misjudged + 1
  end
  echo "supply_disturb: window $&j, DAC $&worst_pct %, bias_good low $&low"
  let j = j + 1
end

if fine
  echo "ripple_startup_fails = $&ripple_fails"
  echo "misjudged_windows = $&misjudged"
end
.endc

.end
