reference and ramp current start-up from a supply ramp
* ============================================================================
* startup.sp: reference and DAC start-up from a supply ramp
* ============================================================================
* Every node starts at 0 V (uic), which is the zero-current state. The run
* ends 7 us after the supply ramp. A bias current settles when it stays
* within 1% of its value at the end, and the DAC output when it stays within
* 0.1% of its mean over the last 0.2 us, which must agree within 0.02% with
* its mean 1 us earlier. The window check keeps a reference that is stuck or
* far off from passing on a quick settle. The DAC error is read at the first
* trial after the last rise of bias_good, because the controller restarts its
* count whenever bias_good falls. The DAC figures are printed only when
* bias_good rises and ends high.

* The controller's first steering edge comes SETTLE_CYCLES + 25 rising
* edges after the first clock edge that samples bias_good high, so at least
* that many 5 ns cycles after the rise.
.param tramp          = 1u
.param settle_cycles  = 16
.param first_trial_ns = {(settle_cycles + 25)*5}

* ----------------------------------------------------------------------------
* Supplies, 10 ohm source
* ----------------------------------------------------------------------------

vsup    supply  0  pwl(0 0 {tramp} {vdd})
rsup    supply  avdd  10
vdsup   dsupply 0  pwl(0 0 {tramp} {dvdd})
rdsup   dsupply dvdd  10
vbotsrc vbot_s  0  0.45
rbot    vbot_s  vbot  100
cbot    vbot    0  10p

* run length and first trial, read back in the control block
vtramp  tramp_n 0  {tramp}
rtramp  tramp_n 0  1meg
vtrial  trial_n 0  {first_trial_ns}
rtrial  trial_n 0  1meg

* ----------------------------------------------------------------------------
* Reference and its loads
* ----------------------------------------------------------------------------
* Each bias line ends in a receiving NMOS diode with 0.1 pF of wire.
* bias_good drives 20 fF of wire into the controller.

xref  avdd 0 ota cmp0 cmp1 cmp2 cmp3 cmp4 ramp sense bias_good cgm_reference
cbg   bias_good 0 20f

vmota  ota  dota  0
vm0    cmp0 dcmp0 0
vm1    cmp1 dcmp1 0
vm2    cmp2 dcmp2 0
vm3    cmp3 dcmp3 0
vm4    cmp4 dcmp4 0
vmramp ramp dramp 0

xdota  dota  dota  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp0 dcmp0 dcmp0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp1 dcmp1 dcmp1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp2 dcmp2 dcmp2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp3 dcmp3 dcmp3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp4 dcmp4 dcmp4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
cwota  ota  0 0.1p
cw0    cmp0 0 0.1p
cw1    cmp1 0 0.1p
cw2    cmp2 0 0.1p
cw3    cmp3 0 0.1p
cw4    cmp4 0 0.1p
cwramp ramp 0 0.1p

* ----------------------------------------------------------------------------
* Trim DAC at code 64, half cell off, current to the dump
* ----------------------------------------------------------------------------
* Both outputs return to vbot, so every unit is counted whatever the code.

xdac   avdd 0 dramp dvdd 0 0 0 0 0 0 0 0 dvdd dsum ddump sense trim_dac
vmsum  dsum  vbot 0
vmdump ddump vbot 0

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
set num_threads=1
* Gear integration, because the trapezoidal rule left ringing currents in the
* DAC's 3.2 pF loop capacitor that read as a drift of iref_ramp of up to 2% for
* microseconds while every node voltage had settled.
option method=gear
save vsup#branch vmota#branch vm0#branch vm1#branch vm2#branch vm3#branch vm4#branch vmramp#branch
save vmsum#branch vmdump#branch avdd bias_good vbot
let tramp = @vtramp[dc]
let first_trial = @vtrial[dc]*1e-9
let tend = tramp + 7e-6
tran 2n $&tend 0 5n uic

let last = length(time) - 1
let stop = time[last]
let fine = 1
if stop < tend - 1e-9
  echo "startup: transient stopped early"
  let fine = 0
end

* settle time of each current, window of each final value
let settle = 0
let ibias_sum = 0
foreach probe vmota vm0 vm1 vm2 vm3 vm4
  let current = i($probe)
  let final = current[last]
  let late = (abs(current / final - 1) gt 0.01) * time
  let settle = max(settle, vecmax(late))
  let ibias_sum = ibias_sum + final
  if (final lt 6e-6) | (final gt 15e-6)
    echo "startup: $probe out of its 6 to 15 uA window"
    let fine = 0
  end
end

let current = i(vmramp)
let final = current[last]
let late = (abs(current / final - 1) gt 0.01) * time
let settle = max(settle, vecmax(late))
let iref_ramp_ua = final * 1e6
if (final lt 4e-6) | (final gt 8e-6)
  echo "startup: iref_ramp out of its 4 to 8 uA window"
  let fine = 0
end

* a current that starts from zero is late at least once
if settle le 0
  echo "startup: no settle time found"
  let fine = 0
end

* DAC output, both currents into vbot
let idac = -(i(vmsum) + i(vmdump))
let t_final = tend - 0.2e-6
let t_early = tend - 1.2e-6
let t_early_end = tend - 1e-6
let window = time ge t_final
let dac_final = mean(idac*window)/mean(window)
let window = (time ge t_early) & (time le t_early_end)
let dac_early = mean(idac*window)/mean(window)
let dac_drift = abs(dac_early/dac_final - 1)
let dac_ok = fine
if dac_drift gt 2e-4
  echo "startup: DAC output still moving 1 us before the end"
  let dac_ok = 0
end
let late = (abs(idac/dac_final - 1) gt 0.001) * time
let dac_settle = vecmax(late)

* last rise of bias_good, which must end high
let high = v(bias_good) gt (v(avdd)/2)
let rises = 0
let k = 1
let bg = 0
while k le last
  if high[k] gt high[k-1]
    let rises = rises + 1
    let bg = time[k]
  end
  let k = k + 1
end
if rises eq 0
  echo "startup: bias_good never rose"
  let dac_ok = 0
end
if high[last] eq 0
  echo "startup: bias_good ends low"
  let dac_ok = 0
end
echo "startup: bias_good rose $&rises times"

let ibias_ua = ibias_sum / 6 * 1e6
let supply = i(vsup)
let supply_ua = -supply[last] * 1e6
let settle_us = settle * 1e6
if fine
  echo "settle_us = $&settle_us"
  echo "ibias_ua = $&ibias_ua"
  echo "iref_ramp_ua = $&iref_ramp_ua"
  echo "supply_ua = $&supply_ua"
end
let t_trial = bg + first_trial
if t_trial gt t_final
  echo "startup: first trial after the end of the run"
  let dac_ok = 0
end
if dac_ok
  let bg_us = bg * 1e6
  let dac_settle_us = dac_settle * 1e6
  let dac_after_bg_ns = (dac_settle - bg) * 1e9
  let bg_after_dac_us = (bg - dac_settle) * 1e6
  let dac_final_ua = dac_final * 1e6
  let trial_index = floor(mean(time lt t_trial)*length(time))
  let at_trial = idac[trial_index]
  let ramp_current_error_pct = 100*(at_trial/dac_final - 1)
  echo "bg_us = $&bg_us"
  echo "dac_settle_us = $&dac_settle_us"
  echo "dac_after_bg_ns = $&dac_after_bg_ns"
  echo "bg_after_dac_us = $&bg_after_dac_us"
  echo "ramp_current_error_pct = $&ramp_current_error_pct"
  echo "dac_final_ua = $&dac_final_ua"
end
.endc

.end
