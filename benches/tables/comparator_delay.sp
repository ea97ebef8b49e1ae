comparator_delay: channel decision delay against overdrive
* ============================================================================
* comparator_delay.sp: channel decision delay against overdrive
* ============================================================================
* Run in its own folder next to conditions.spice and blocks.spice (channel
* and switch driver). The channel auto-zeroes at zero signal with the ramp
* held at 0.45 V, as the integrator holds it in reset.
*
* The threshold is the ramp level at the trip under a slow ramp of 20 mV/us,
* which lags the true threshold by under 0.1 mV. Each overdrive is then a
* step from rest to threshold plus overdrive, and the delay runs from the
* ramp input crossing the threshold to trip crossing half the supply.

.include conditions.spice
.include blocks.spice

.param vrest = 0.45
.csparam rest_level = {vrest}

* ----------------------------------------------------------------------------
* Supplies, bias and inputs
* ----------------------------------------------------------------------------
vavdd  avdd_s   0  {vdd}
ravdd  avdd_s   avdd 0.5
vdv    dvdd     0  {vdd}
vbs    vbot_s   0  0.45
rbot   vbot_s   vbot 100
vis    vin_s    0  0.45
rin    vin_s    vin  100
icmp   avdd     ibias 10u

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* samp falls at 50 ns, az at 55 ns, sel rises at 60 ns, the ramp moves at 70 ns
vsm    samp_in  0  pwl(0 {vdd}  50n {vdd}  50.1n 0)
vaz    az_in    0  pwl(0 {vdd}  55n {vdd}  55.1n 0)
vsl    sel_in   0  pwl(0 0      60n 0      60.1n {vdd})
xdsmp  dvdd 0 samp_in samp samp_b switch_driver
xdaz   dvdd 0 az_in   az   az_b   switch_driver
xdsel  dvdd 0 sel_in  sel  sel_b  switch_driver

* ----------------------------------------------------------------------------
* Ramp and channel
* ----------------------------------------------------------------------------
* The ramp source stands for the integrator output, 100 ohm with the bus and
* the other four channels as load.
vramp  ramp_s   0  pwl(0 {vrest} 70n {vrest} 470n {vrest + 8m})
rramp  ramp_s   ramp 100
cbus   ramp     0  1.4p
xch    avdd 0 vin vbot ramp ibias trip samp samp_b az az_b sel sel_b channel
ctrip  trip     0  60f

.control
set num_threads=1
save v(trip) v(ramp) v(avdd)

* threshold
tran 0.1n 470n
let supply = -1
let early = -1
meas tran supply find v(avdd) at=69n
meas tran early find v(trip) at=69n
if supply < 0 or early < -1
  echo "comparator_delay: rest measure failed"
  quit 1
end
if early > 0.5*supply
  echo "comparator_delay: trip is high before the ramp moves"
  quit 1
end
let half = 0.5*supply
let t_trip = -1
meas tran t_trip when v(trip)=$&half rise=1 from=70n
if t_trip < 0
  echo "comparator_delay: no trip within 8 mV of slow ramp"
  quit 1
end
let level = -1
meas tran level find v(ramp) at=$&t_trip
let threshold = 1000*(level - rest_level)
echo "threshold_mv = $&threshold"
set level = $&level
set half = $&half
set rest = $&rest_level

* overdrive steps
set index = 0
foreach overdrive 1 2 5 10 20 50
  let top = $level + $overdrive*1m
  alter @vramp[pwl] = [ 0 $rest 70n $rest 70.1n $&top 200n $&top ]
  tran 0.1n 130n
  let t_cross = -1
  let t_trip = -1
  meas tran t_cross when v(ramp)=$level rise=1 from=69n
  meas tran t_trip when v(trip)=$half rise=1 from=69n
  if t_cross < 0 or t_trip < 0
    echo "comparator_delay: no trip at $overdrive mV of overdrive"
    quit 1
  end
  let delay = 1e9*(t_trip - t_cross)
  echo "overdrive_mv_$index = $overdrive"
  echo "delay_ns_$index = $&delay"
  let next = $index + 1
  set index = $&next
end
echo "points = $index"
.endc
.end
