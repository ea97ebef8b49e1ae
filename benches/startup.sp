reference start-up from a supply ramp
* ============================================================================
* startup.sp: reference start-up from a 1 us supply ramp
* ============================================================================
* Every node starts at 0 V (uic), which is the zero-current state. A current
* settles when it stays within 1% of its value at 8 us. The window check keeps
* a reference that is stuck or far off from passing on a quick settle.

* ----------------------------------------------------------------------------
* Supplies, 10 ohm source
* ----------------------------------------------------------------------------

vsup    supply  0  pwl(0 0 1u {vdd})
rsup    supply  avdd  10
vdsup   dsupply 0  pwl(0 0 1u {dvdd})
rdsup   dsupply dvdd  10
vbotsrc vbot_s  0  0.45
rbot    vbot_s  vbot  100
cbot    vbot    0  10p

* ----------------------------------------------------------------------------
* Reference and its loads
* ----------------------------------------------------------------------------
* Each bias line ends in a receiving NMOS diode with 0.1 pF of wire.

xref  avdd 0 ota cmp0 cmp1 cmp2 cmp3 cmp4 ramp cgm_reference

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
* Trim DAC at code 50, current to the dump
* ----------------------------------------------------------------------------

xdac  avdd 0 dramp 0 dvdd dvdd 0 0 dvdd 0 0 0 dvdd vbot vbot trim_dac

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------

.control
set num_threads=1
save vsup#branch vmota#branch vm0#branch vm1#branch vm2#branch vm3#branch vm4#branch vmramp#branch
tran 2n 8u 0 5n uic

let last = length(time) - 1
let stop = time[last]
let fine = 1
if stop < 7.99e-6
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
.endc

.end
