dac: trim DAC steps over all codes with the reference
* ============================================================================
* dac.sp: trim DAC code steps with the reference
* ============================================================================
* Steps are in trim units of the sample, (I(127) - I(0)) / 127, and the
* worst step is the largest over all codes. The shares of the ramp current
* are taken over the codes that the trim window allows (8 to 119), with the
* half cell on.

* ----------------------------------------------------------------------------
* Supplies and summing node
* ----------------------------------------------------------------------------
vdd    avdd     0  {vdd}
vdv    dvdd_src 0  {dvdd}
rdv    dvdd_src dvdd 100
vsum   isum     0  0.45
vbs    vbot_src 0  0.45
rbot   vbot_src vbot 100

* ----------------------------------------------------------------------------
* Reference and its loads
* ----------------------------------------------------------------------------
* Each bias line ends in a receiving NMOS diode, as in the startup testbench.
xref   avdd 0 ota cmp0 cmp1 cmp2 cmp3 cmp4 iref_ramp sense bias_good cgm_reference
xdota  ota  ota  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp0 cmp0 cmp0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp1 cmp1 cmp1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp2 cmp2 cmp2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp3 cmp3 cmp3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xdcmp4 cmp4 cmp4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6

* The sense line is split and each end held by a source. Joined, it rests in
* triode near avss between the reference's source and the DAC's sink, and
* every operating point then needs gmin stepping. Neither end feeds the
* gate line or the reference core, so the code currents do not move.
vrsense sense     0  0.3
vdsense dac_sense 0  1.2

* ----------------------------------------------------------------------------
* Trim inputs, steer and DAC
* ----------------------------------------------------------------------------
* The control inputs are gates, so the sources carry no current.
vt6    trim6   0  0
vt5    trim5   0  0
vt4    trim4   0  0
vt3    trim3   0  0
vt2    trim2   0  0
vt1    trim1   0  0
vt0    trim0   0  0
vhalf  half    0  0
vst    steer   dvdd 0
vstb   steer_b 0  0

xdac   avdd 0 iref_ramp trim6 trim5 trim4 trim3 trim2 trim1 trim0 half steer steer_b
+ isum vbot dac_sense trim_dac

* Each operating point starts from zero. Allowed 1000 Newton iterations,
* every code converges without gmin stepping, and KLU then halves the CPU
* time of a sample. Both leave the figures unchanged.
.option itl1=1000 klu

.control
set num_threads=1

* Save only what the steps need. Every op writes its saved vectors into a new
* plot, and with all nodes saved that took two thirds of the run.
save vsum#branch dvdd

* Results live in the constant plot, because every op opens a new plot and
* hides the vectors made in the last one.
let logic = 0
let with_half = 0
let current = vector(128)
let code = 0

op
let logic[0] = v(dvdd)
if logic < 1
  echo "dac: logic supply missing"
  quit 1
end

* all codes, half cell off
while code < 128
  let rest = code
  let bit = floor(rest/64)
  alter vt6 = bit*logic
  let rest = rest - 64*bit
  let bit = floor(rest/32)
  alter vt5 = bit*logic
  let rest = rest - 32*bit
  let bit = floor(rest/16)
  alter vt4 = bit*logic
  let rest = rest - 16*bit
  let bit = floor(rest/8)
  alter vt3 = bit*logic
  let rest = rest - 8*bit
  let bit = floor(rest/4)
  alter vt2 = bit*logic
  let rest = rest - 4*bit
  let bit = floor(rest/2)
  alter vt1 = bit*logic
  let rest = rest - 2*bit
  alter vt0 = rest*logic
  op
  let current[code] = -i(vsum)
  let code = code + 1
end

* half cell at code 64
alter vt6 = logic
alter vt5 = 0
alter vt4 = 0
alter vt3 = 0
alter vt2 = 0
alter vt1 = 0
alter vt0 = 0
alter vhalf = logic
op
let with_half[0] = -i(vsum)

* steps in units of the sample
let unit = (current[127] - current[0])/127
if unit < 1e-9
  echo "dac: no code current"
  quit 1
end
let step = (current[1,127] - current[0,126])/unit
let worst = vecmax(step)
let least = vecmin(step)
let monotonic = least gt 0
let half_units = (with_half - current[64])/unit
let zero_units = current[0]/unit

* Steps and residual against the ramp current, codes 8 to 119. The half
* cell adds a fixed current, so the residual after centring is the larger
* of the half cell and the step less the half cell.
let ramp_units = current[8,119]/unit + half_units
let share = 100*step[8,119]/ramp_units
let worst_pct = vecmax(share)
let excess = step[8,119] - half_units
let residual = (excess gt half_units)*excess + (excess le half_units)*half_units
let worst_residual = vecmax(100*residual/ramp_units)
let worst_code = 0
let k = 0
while k < 112
  let this = share[k]
  if this >= worst_pct
    let worst_code = k + 8
  end
  let k = k + 1
end

let unit_na = 1e9*unit
echo "unit_na = $&unit_na"
echo "zero_code_units = $&zero_units"
echo "worst_step_units = $&worst"
echo "min_step_units = $&least"
echo "monotonic = $&monotonic"
echo "half_units = $&half_units"
echo "worst_step_pct = $&worst_pct"
echo "worst_step_code = $&worst_code"
echo "worst_residual_pct = $&worst_residual"
.endc
.end
