dac_temp: trim DAC output current against temperature at a fixed trim
* ============================================================================
* dac_temp.sp: trim DAC output current from -20 to 85 C
* ============================================================================
* The DAC sinks its ramp current from a summing node held at vbot, with the
* trim fixed at 64 and the half cell on. The drift is the largest departure
* from the 27 C current over seven temperatures across the range.

vdd    avdd     0  {vdd}
vdv    dvdd     0  {dvdd}
vsum   isum     0  0.45
vbot   vbot     0  0.45

* ----------------------------------------------------------------------------
* Reference and its loads
* ----------------------------------------------------------------------------
* Each bias line ends in a receiving NMOS diode, as in the dac testbench.
xref   avdd 0 ota cmp0 cmp1 cmp2 cmp3 cmp4 iref_ramp sense bias_good cgm_reference
xdota  ota  ota  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp0 cmp0 cmp0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp1 cmp1 cmp1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp2 cmp2 cmp2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp3 cmp3 cmp3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp4 cmp4 cmp4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* ----------------------------------------------------------------------------
* DAC at trim 64, half cell on, steered to the summing node
* ----------------------------------------------------------------------------
xdac   avdd 0 iref_ramp dvdd 0 0 0 0 0 0 dvdd dvdd 0 isum vbot sense trim_dac

.control
set num_threads=1

* Results live in the constant plot, because every op opens a new plot.
let current = vector(7)
let temps = vector(7)
let temps[0] = -20
let temps[1] = -5
let temps[2] = 10
let temps[3] = 27
let temps[4] = 45
let temps[5] = 65
let temps[6] = 85
let point = 0
foreach t -20 -5 10 27 45 65 85
  option temp=$t
  op
  let current[point] = -i(vsum)
  let point = point + 1
end

let nominal = current[3]
if nominal < 1e-6
  echo "dac_temp: no DAC current"
  quit 1
end
let drift = 100*(current - nominal)/nominal
let high = vecmax(drift)
let low = vecmin(drift)
let worst = high
if abs(low) > abs(high)
  let worst = low
end
let nominal_ua = 1e6*nominal
let cold = drift[0]
let hot = drift[6]
echo "current_27c_ua = $&nominal_ua"
echo "drift_cold_pct = $&cold"
echo "drift_hot_pct = $&hot"
echo "temperature_drift_pct = $&worst"
.endc
.end
