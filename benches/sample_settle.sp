sample_settle: sample gate settling on C_s
* ============================================================================
* sample_settle.sp: sample gate settling on C_s over the span
* ============================================================================
* The gate tracks a start level, holds while vin steps, and then samples for
* 75 ns, the sample phase less the select cycle. The error is C_s against
* the final level just before the gates open. tau is taken from a 20 mV
* step between the 1/e and 1/e^3 points.

.param vstart = 0.45
.param vfinal = 1.25

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
vdd    avdd     0    {vdd}
vdv    dvdd     0    {dvdd}
vbs    vbot_src 0    0.45
rbot   vbot_src vbot 100
vrmp   ramp_src 0    0.45
rrmp   ramp_src ramp 100
vis    vin_src  0    pwl(0 {vstart} 155n {vstart} 155.2n {vfinal})
rin    vin_src  vin  100
icmp   avdd     ibias_cmp 10u

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* vin steps at 155 ns while the gates are open, and the sample phase runs
* from 160 to 235 ns with az on and P on C_d
vsm    samp_in 0 pwl(0 {dvdd} 150n {dvdd} 150.1n 0 160n 0 160.1n {dvdd} 235n {dvdd} 235.1n 0)
vaz    az_in   0 {dvdd}
vsl    sel_in  0 0
xdsmp  dvdd 0 samp_in samp samp_b switch_driver
xdaz   dvdd 0 az_in   az   az_b   switch_driver
xdsel  dvdd 0 sel_in  sel  sel_b  switch_driver

* ----------------------------------------------------------------------------
* Channel and loads
* ----------------------------------------------------------------------------
* control fan-out of five channels and the trip wire
xch    avdd 0 vin vbot ramp ibias_cmp trip samp samp_b az az_b sel sel_b channel
cw_s   samp   0 60f
cw_sb  samp_b 0 60f
ctrip  trip   0 60f

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9
save v(xch.store) v(xch.dummy)

* Results live in the constant plot, because every tran opens a new plot.
let tau_worst = 0
let worst_level = 0
let error_worst = 0
let error_level = 0
let pedestal_low = 0
let pedestal_high = 0
let pedestal_dummy = 0

* small-step tau over the span
foreach level 0.45 0.65 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.23 1.25
  let lower = $level - 0.02
  alterparam vstart = $&lower
  alterparam vfinal = $level
  reset
  tran 0.05n 240n 0 0.05n
  let level1 = $level - 0.02*exp(-1)
  let level3 = $level - 0.02*exp(-3)
  let t1 = -1
  let t3 = -1
  meas tran t1 when v(xch.store)=$&level1 rise=1 from=160n
  meas tran t3 when v(xch.store)=$&level3 rise=1 from=160n
  if t1 < 0 or t3 < 0
    echo "sample_settle: no settling at $level V"
    quit 1
  end
  let tau = 1e9*(t3 - t1)/2
  echo "level $level V tau $&tau ns"
  if tau > tau_worst
    let tau_worst = tau
    let worst_level = $level
  end
end

* steps from either end of the span
foreach start 0.45 1.25
  foreach level 0.45 0.65 0.85 0.9 0.95 1.0 1.05 1.1 1.15 1.2 1.25
    alterparam vstart = $start
    alterparam vfinal = $level
    reset
    tran 0.05n 240n 0 0.05n
    let before = -1
    let after = -1
    let dummy = -1
    meas tran before find v(xch.store) at=235n
    meas tran after find v(xch.store) at=239n
    meas tran dummy find v(xch.dummy) at=239n
    if before < 0 or after < 0 or dummy < 0
      echo "sample_settle: measure failed"
      quit 1
    end
    let error = 1000*(before - $level)
    let pedestal = 1000*(after - before)
    echo "step $start to $level V error $&error mV pedestal $&pedestal mV"
    if abs(error) > abs(error_worst)
      let error_worst = error
      let error_level = $level
    end
    if $level = 0.45
      let pedestal_low = pedestal
      let pedestal_dummy = 1000*(dummy - 0.45)
    end
    if $level = 1.25
      let pedestal_high = pedestal
    end
  end
end

echo "tau_worst_ns = $&tau_worst"
echo "tau_worst_level_v = $&worst_level"
echo "settle_error_mv = $&error_worst"
echo "settle_error_level_v = $&error_level"
echo "pedestal_bottom_mv = $&pedestal_low"
echo "pedestal_top_mv = $&pedestal_high"
echo "pedestal_dummy_mv = $&pedestal_dummy"
.endc
.end
