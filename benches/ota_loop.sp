ota_loop: ramp integrator loop gain, integrating and in reset
* ============================================================================
* ota_loop.sp: integrator loop gain in both modes
* ============================================================================
* The loop is opened between out and fb by Tian's method (a series voltage
* injection and a shunt current injection at fb, two AC runs a mode), so
* the loading of both sides is kept. rhold holds the output near mid-ramp
* with the sink current flowing. It is over 100 times the reactance of C_f
* at 100 MHz, so it leaves the crossover alone.

.param rstv  = 0
.param rhold = 89k

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vavdd  avdd  0     {vdd}
vbotsrc vbotf 0    0.45
rbot   vbotf vbot  100
ibias  avdd  ibias 10u
rbias  avdd  ibias 5Meg

* ----------------------------------------------------------------------------
* Reset controls
* ----------------------------------------------------------------------------
vrst   rstf  0     {rstv*dvdd}
vrstb  rstbf 0     {(1-rstv)*dvdd}
rrst   rstf  rst   1k
rrstb  rstbf rst_b 1k

* ----------------------------------------------------------------------------
* Integrator, DAC sink and ramp bus
* ----------------------------------------------------------------------------
xdut   avdd 0 vbot isum out fb rst rst_b ibias ramp_integrator
isink  isum  0     4.5u
rsink  isum  0     20Meg
rh     fb    isum  {rhold}

rwire  out   bus   100
cwire  bus   0     0.5p
cc0    bus   in0   0.25p
cc1    bus   in1   0.25p
cc2    bus   in2   0.25p
cc3    bus   in3   0.25p
cc4    bus   in4   0.25p
cin0   in0   0     30f
cin1   in1   0     30f
cin2   in2   0     30f
cin3   in3   0     30f
cin4   in4   0     30f
rin0   in0   0     100Meg
rin1   in1   0     100Meg
rin2   in2   0     100Meg
rin3   in3   0     100Meg
rin4   in4   0     100Meg

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
vinj   fb    out   dc 0 ac 0
iinj   0     fb    dc 0 ac 0

.control
set num_threads=1
set pmlist = ( integrating reset )
let pm_deg  = vector(2)
let ugf_hz  = vector(2)
let ok      = vector(2)
let mode    = 0

foreach name $pmlist
  if mode = 1
    alterparam rstv = 1
    reset
  end

  * The operating point must hold the summing node at vbot, else the AC
  * runs below are about a railed amplifier.
  op
  let summing_error = abs(v(isum) - v(vbot))
  let out_level = v(out)
  if summing_error > 5m or out_level < 0.3 or out_level > 1.5
    echo "ota_loop: operating point off in $name mode"
    quit 1
  end

  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 1e5 3e9
  set voltage_run = $curplot
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 1e5 3e9
  let vinj_v = {$voltage_run}.v(fb)
  let vinj_i = {$voltage_run}.i(vinj)
  let cross = 2*(vinj_i*v(fb) - vinj_v*i(vinj)) + vinj_v + i(vinj)
  let loop = -1/(1 - 1/cross)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)

  let crossover_hz = -1
  let crossover_phase_deg = 999
  meas ac crossover_hz when loop_db = 0 fall = 1
  meas ac crossover_phase_deg find loop_ph at = crossover_hz
  if crossover_hz > 0 and crossover_phase_deg < 900
    let pm_deg[mode] = 180 + crossover_phase_deg
    let ugf_hz[mode] = crossover_hz
    let ok[mode] = 1
  end
  let mode = mode + 1
  alter vinj acmag = 0
end

if ok[0] = 1 and ok[1] = 1
  let pm_integrating_deg = pm_deg[0]
  let pm_reset_deg = pm_deg[1]
  let phase_margin_deg = pm_integrating_deg
  if pm_reset_deg < pm_integrating_deg
    let phase_margin_deg = pm_reset_deg
  end
  let ugf_mhz = ugf_hz[0]/1e6
  let ugf_reset_mhz = ugf_hz[1]/1e6
  echo "pm_integrating_deg = $&pm_integrating_deg"
  echo "pm_reset_deg = $&pm_reset_deg"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "ugf_mhz = $&ugf_mhz"
  echo "ugf_reset_mhz = $&ugf_reset_mhz"
else
  echo "ota_loop: loop gain crossover not found"
  quit 1
end
.endc
.end
