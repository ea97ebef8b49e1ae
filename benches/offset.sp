offset: residual comparator offset after auto-zero
* ============================================================================
* offset.sp: residual comparator offset after auto-zero
* ============================================================================
* Zero signal: the integrator holds its start level and vin is bisected to
* the flip in eight runs of 130 ns over +-5 mV. The result is exact to
* 0.04 mV, and a sample whose flip lies outside the bracket fails the run.
* Top of span: the ramp runs at 4.5 uA into C_f with vin at the centre of
* code 124, once with the sample's mismatch and once with MC_MM_SWITCH at 0.
* The difference of the two ramp increments at the trip is the offset.
* Both figures are in ramp volts, g (vin - vbot), positive for an early trip.
* stored_offset_mv is the preamp output offset held during auto-zero, an
* analog figure that shows the mismatch acting.

.param vsig  = 0
.param isink = 0

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
vdd    avdd     0   {vdd}
vdv    dvdd     0   {dvdd}
vbs    vbot_src 0   0.45
rbot   vbot_src vbot 100
vis    vin_src  0   {0.45 + vsig}
rin    vin_src  vin  100
iota   avdd     ibias_ota 10u
icmp   avdd     ibias_cmp 10u

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* samp falls at 5 ns, rst at 10 ns, az at 15 ns, sel rises at 25 ns and
* the ramp current starts at 35 ns, as in the controller. The operating
* point is already the settled sample phase, so a longer sample phase only
* adds run time (89 of the 90 samples printed the same figures with samp
* falling at 75 ns, and one moved its top residual by 0.002 mV).
vrs    rst_in  0 pwl(0 {dvdd}  10n {dvdd}  10.1n 0)
vsm    samp_in 0 pwl(0 {dvdd}  5n  {dvdd}  5.1n  0)
vaz    az_in   0 pwl(0 {dvdd}  15n {dvdd}  15.1n 0)
vsl    sel_in  0 pwl(0 0       25n 0       25.1n {dvdd})
xdrst  dvdd 0 rst_in  rst  rst_b  switch_driver
xdsmp  dvdd 0 samp_in samp samp_b switch_driver
xdaz   dvdd 0 az_in   az   az_b   switch_driver
xdsel  dvdd 0 sel_in  sel  sel_b  switch_driver

* ----------------------------------------------------------------------------
* Ramp and channel
* ----------------------------------------------------------------------------
xint   avdd 0 vbot isum ramp ramp rst rst_b ibias_ota ramp_integrator
isnk   isum 0 pwl(0 0 35n 0 35.5n {isink})
xch    avdd 0 vin vbot ramp ibias_cmp trip samp samp_b az az_b sel sel_b channel

* other four channels and bus wiring, trip wire and logic input
cbus   ramp 0 1.4p
ctrip  trip 0 60f

.control
set num_threads=1
save v(trip) v(ramp) v(avdd) v(xch.o1m) v(xch.o1p)

* Values carried from one run to the next are kept as variables, because
* every tran opens a new plot and hides the vectors of the last one.
set gshare = 0.904
set vtop = 0.778
set lo = -0.005
set hi = 0.005

* zero signal, ramp held
let k = 0
while k < 8
  let mid = 0.5*($lo + $hi)
  alterparam vsig = $&mid
  reset
  tran 0.1n 130n
  let vt = -99
  let vs = -99
  meas tran vt find v(trip) at=125n
  meas tran vs find v(avdd) at=125n
  if vt < -1 or vs < 0
    echo "offset: trip measure failed"
    quit 1
  end
  if k = 0
    let minus = -99
    let plus = -99
    meas tran minus find v(xch.o1m) at=14n
    meas tran plus find v(xch.o1p) at=14n
    if minus < -1 or plus < -1
      echo "offset: stored offset measure failed"
      quit 1
    end
    let stored = 1000*(minus - plus)
    set stored = $&stored
  end
  if vt > 0.5*vs
    set lo = $&mid
  else
    set hi = $&mid
  end
  let k = k + 1
end
* flip inside the bracket
let edge = abs($lo + $hi)
if edge > 0.0099
  echo "offset: flip outside the +-5 mV bracket"
  quit 1
end
let zero = 1000*$gshare*0.5*($lo + $hi)
set zero = $&zero

* top of span with the sample's mismatch
alterparam vsig = $vtop
alterparam isink = 4.5e-6
reset
tran 0.1n 470n
let vs = -99
let start = -99
let tm = -1
meas tran vs find v(avdd) at=34n
meas tran start find v(ramp) at=34n
let vh = 0.5*vs
meas tran tm when v(trip)=$&vh rise=1
if tm < 0 or vs < 0 or start < 0
  echo "offset: no trip at the top of span"
  quit 1
end
let ramp_trip = -99
meas tran ramp_trip find v(ramp) at=$&tm
if ramp_trip < 0
  echo "offset: ramp measure failed"
  quit 1
end
let step = ramp_trip - start
set stepm = $&step

* same run without mismatch
alterparam MC_MM_SWITCH = 0
reset
tran 0.1n 470n
let vs = -99
let start = -99
let tn = -1
meas tran vs find v(avdd) at=34n
meas tran start find v(ramp) at=34n
let vh = 0.5*vs
meas tran tn when v(trip)=$&vh rise=1
if tn < 0 or vs < 0 or start < 0
  echo "offset: no trip at the top of span without mismatch"
  quit 1
end
let ramp_trip = -99
meas tran ramp_trip find v(ramp) at=$&tn
if ramp_trip < 0
  echo "offset: ramp measure failed"
  quit 1
end
let step = ramp_trip - start
let top = 1000*(step - $stepm)

if abs($zero) > abs(top)
  let worst = $zero
else
  let worst = top
end
echo "stored_offset_mv = $stored"
echo "residual_zero_mv = $zero"
echo "residual_top_mv = $&top"
echo "residual_mv = $&worst"
.endc
.end
