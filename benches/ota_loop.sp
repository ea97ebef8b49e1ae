ota_loop: ramp integrator loop gain in four switch states with real loads
* ============================================================================
* ota_loop.sp: integrator loop gain with its real loads in every mode
* ============================================================================
* The loop is opened between out and fb by Tian's method (a series voltage
* injection and a shunt current injection at fb, two AC runs a mode), so
* the loading of both sides is kept. rhold holds the output near mid-ramp
* while the DAC sinks its current. It is over 100 times the reactance of
* C_f at 100 MHz, so it leaves the crossover alone.
*
* The integrator drives the five channels, the trim DAC and the bus wire of
* rowramp_core, each in the switch state of the mode:
*   reset  ramp_reset, samp and az on, sel off, DAC current to the dump
*   hold   ramp_reset off, az still on, so every C_c+ sees a held node
*   ramp   az off, sel on, DAC current from the summing node, out mid-span
*   top    as ramp, with rhold raised so that out sits 0.8 V above vbot

.include $ROOT/spice/cgm_reference.spice
.include $ROOT/spice/trim_dac.spice
.include $ROOT/spice/channel.spice

.param rhold  = 89k
.param rstv   = 1
.param sampv  = 1
.param azv    = 1
.param selv   = 0
.param steerv = 0
.param vbot_v = 0.45
.param lsb    = 0.00625

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
vavdd   avdd   0      {vdd}
vbotsrc vbot_s 0      {vbot_v}
rbot    vbot_s vbot   100
cbot    vbot   0      10p
vin0    vin0_s 0      {vbot_v + 1.5*lsb}
vin1    vin1_s 0      {vbot_v + 40.5*lsb}
vin2    vin2_s 0      {vbot_v + 85.5*lsb}
vin3    vin3_s 0      {vbot_v + 124.5*lsb}
vcal    vcal_s 0      {vbot_v + 0.7}
rin0    vin0_s vin0   100
rin1    vin1_s vin1   100
rin2    vin2_s vin2   100
rin3    vin3_s vin3   100
rcal    vcal_s vcal   100

* ----------------------------------------------------------------------------
* Switch states of the mode
* ----------------------------------------------------------------------------
vrst    rst    0      {rstv*dvdd}
vrstb   rst_b  0      {(1-rstv)*dvdd}
vsamp   samp   0      {sampv*dvdd}
vsampb  samp_b 0      {(1-sampv)*dvdd}
vaz     az     0      {azv*dvdd}
vazb    az_b   0      {(1-azv)*dvdd}
vsel    sel    0      {selv*dvdd}
vselb   sel_b  0      {(1-selv)*dvdd}
vsteer  steer  0      {steerv*dvdd}
vsteerb steer_b 0     {(1-steerv)*dvdd}

* trim 51 with the half-unit cell on, the typical calibrated code
vt6     trim6  0      0
vt5     trim5  0      {dvdd}
vt4     trim4  0      {dvdd}
vt3     trim3  0      0
vt2     trim2  0      0
vt1     trim1  0      {dvdd}
vt0     trim0  0      {dvdd}
vhalf   half   0      {dvdd}

* ----------------------------------------------------------------------------
* Reference, DAC and integrator
* ----------------------------------------------------------------------------
xref    avdd 0 ibias_ota ibias_cmp0 ibias_cmp1 ibias_cmp2 ibias_cmp3 ibias_cmp4 iref_ramp sense bias_good
+       cgm_reference
cw_bota ibias_ota  0 40f
cw_b0   ibias_cmp0 0 60f
cw_b1   ibias_cmp1 0 60f
cw_b2   ibias_cmp2 0 60f
cw_b3   ibias_cmp3 0 60f
cw_b4   ibias_cmp4 0 60f
cw_bref iref_ramp  0 30f

xdac    avdd 0 iref_ramp trim6 trim5 trim4 trim3 trim2 trim1 trim0 half
+       steer steer_b isum vbot sense trim_dac
xdut    avdd 0 vbot isum out fb rst rst_b ibias_ota ramp_integrator
rh      fb isum {rhold}

* ----------------------------------------------------------------------------
* Bus and channels
* ----------------------------------------------------------------------------
* bus wire of rowramp_core, 300 um in two sections
rw_bus1 out      ramp_mid 15
cw_bus1 ramp_mid 0        30f
rw_bus2 ramp_mid ramp     15
cw_bus2 ramp     0        30f

xch0    avdd 0 vin0 vbot ramp ibias_cmp0 trip0 samp samp_b az az_b sel sel_b channel
xch1    avdd 0 vin1 vbot ramp ibias_cmp1 trip1 samp samp_b az az_b sel sel_b channel
xch2    avdd 0 vin2 vbot ramp ibias_cmp2 trip2 samp samp_b az az_b sel sel_b channel
xch3    avdd 0 vin3 vbot ramp ibias_cmp3 trip3 samp samp_b az az_b sel sel_b channel
xcal    avdd 0 vcal vbot ramp ibias_cmp4 trip4 samp samp_b az az_b sel sel_b channel
cw_tr0  trip0 0 20f
cw_tr1  trip1 0 20f
cw_tr2  trip2 0 20f
cw_tr3  trip3 0 20f
cw_tr4  trip4 0 20f

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
vinj    fb out dc 0 ac 0
iinj    0  fb dc 0 ac 0

.control
set num_threads=1
set modes = ( reset hold ramp top )
* switch states of the modes; vector(n) counts from 0, so the tables are
* composed
compose rst_of values 1 0 0 0
compose az_of  values 1 1 0 0
compose sel_of values 0 0 1 1
compose pm_deg values 0 0 0 0
compose ugf_hz values 0 0 0 0
compose ok     values 0 0 0 0
let mode = 0
let rhold_top = 89k

foreach name $modes
  let rst_now = rst_of[mode]
  let az_now = az_of[mode]
  let sel_now = sel_of[mode]
  alterparam rstv = $&rst_now
  alterparam sampv = $&rst_now
  alterparam azv = $&az_now
  alterparam selv = $&sel_now
  alterparam steerv = $&sel_now
  if mode = 3
    alterparam rhold = $&rhold_top
  end
  reset

  * The operating point must hold the summing node at vbot, else the AC
  * runs below are about a railed amplifier.
  op
  let summing_error = abs(v(isum) - v(vbot))
  let out_level = v(out)
  echo "out_$name = $&out_level"
  if mode = 2
    let rhold_top = 0.8/(out_level - v(isum))*89k
  end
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

if ok[0] = 1 and ok[1] = 1 and ok[2] = 1 and ok[3] = 1
  let pm_reset_deg = pm_deg[0]
  let pm_hold_deg = pm_deg[1]
  let pm_ramp_deg = pm_deg[2]
  let pm_top_deg = pm_deg[3]
  let phase_margin_deg = vecmin(pm_deg)
  let ugf_reset_mhz = ugf_hz[0]/1e6
  let ugf_hold_mhz = ugf_hz[1]/1e6
  let ugf_ramp_mhz = ugf_hz[2]/1e6
  let ugf_top_mhz = ugf_hz[3]/1e6
  echo "pm_reset_deg = $&pm_reset_deg"
  echo "pm_hold_deg = $&pm_hold_deg"
  echo "pm_ramp_deg = $&pm_ramp_deg"
  echo "pm_top_deg = $&pm_top_deg"
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "ugf_reset_mhz = $&ugf_reset_mhz"
  echo "ugf_hold_mhz = $&ugf_hold_mhz"
  echo "ugf_ramp_mhz = $&ugf_ramp_mhz"
  echo "ugf_top_mhz = $&ugf_top_mhz"
else
  echo "ota_loop: loop gain crossover not found"
  quit 1
end
.endc
.end
