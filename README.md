# rowramp bias

rowramp bias is a SKY130 hard macro for a silicon-strip readout chip. It
digitises four held samples with one shared ramp, a 7-bit Wilkinson
conversion of 0.8 V (6.25 mV a code) in 330 ns from a 200 MHz clock. A
constant-gm reference and a 7-bit trim DAC set the ramp current, which a
two-stage Miller OTA integrates on a MIM capacitor. Each channel compares
its sample with the ramp in an auto-zeroed preamp comparator that stores
the ramp's held start level against a dummy storage capacitor, so zero
signal trips at the ramp start. A Gray count on both clock edges is latched
per channel. At start-up the controller binary-searches the trim until a
reference at 0.875 of full scale converts to code 112, which ties the ramp
slope to the clock. Supply is 1.71 to 1.89 V and temperature -20 to 85 C.

## 1 Block diagram

```
 vin0..vin3, vcal --> channel x5 --> trip[4:0] ---------+
                        ^ ramp                          v
 cgm_reference --> trim_dac --> ramp_integrator    rowramp_ctrl
       |  bias lines   ^ trim[6:0]   ^ reset, steer    | Gray count, latches,
       +--> OTA, preamps             +-- switch_driver <-+ trim search
```

The blocks are one SPICE file each in spice/, and rowramp_core.spice joins
them with estimated wire loads. The ramp integrator core is drawn
(layout/ramp_integrator.py) and every bench simulates its extraction. The
controller is synthesisable SystemVerilog in rtl/ and runs in ngspice
through d_cosim, built by Verilator from source.

## 2 Pins

The macro has the pins below. The trim DAC returns its current into vbot
outside the ramp phase (4.5 uA at the typical trim, about 7 uA at trim 127)
and stops at the steering edge, so vbot steps by that current times its
source resistance at the start of every ramp. A source of at most 100 ohm
keeps the step under 0.7 mV (about 0.1 LSB). Every bench drives vbot
through 100 ohm with 10 pF at the pin.

| Pin | Direction | Description |
|---|---|---|
| avdd, avss | supply | analog, 1.71 to 1.89 V |
| dvdd, dvss | supply | switch drivers and controller |
| vin0 to vin3 | analog input | held samples, vbot to vbot + 0.8 V, 100 ohm source or less |
| vcal | analog input | calibration reference, vbot + 0.7 V |
| vbot | analog input | bottom of the span, 0.45 V, source resistance at most 100 ohm with 10 pF at the pin |
| clk | input | 200 MHz, both edges used |
| rst_n | input | reset, low active; asserts at once and releases through a two-flop synchroniser, then starts the calibration |
| start | input | synchronous to clk: driven from a rising edge and settled within 1 ns of it; requests a conversion of the four channels |
| trim_load, trim_in[6:0] | input | loads a trim code in place of the search, through the load capture of section 2.2 |
| delay_load, delay_in[1:0] | input | count-start delay through the load capture of section 2.2: delay_in 0 gives 1 half-period, 1 to 3 give 2 (the default) |
| code0 to code3[6:0] | output | codes of the last pattern conversion, binary, at the pins 327.5 ns after the steering edge; 0 from reset until the first pattern conversion |
| cal_code[6:0] | output | calibration channel code of the last conversion of any kind |
| bias_lost | output | the last pattern conversion ran while bias_good was low (section 2.3); 1 from reset until the first pattern conversion |
| trim[6:0] | output | trim in use |
| cal_done, cal_fault | output | calibration finished; the search ended at trim 0 or 127 |
| busy | output | a request is accepted and its codes or verify are not yet in (section 2.2) |

Codes, cal_code and bias_lost are read together once busy is low. A
reader that needs every pattern conversion good repeats the ones with
bias_lost set.

### 2.1 Start-up

Inside the macro the reference raises bias_good (avdd domain) once it has
started, the trim DAC's gate line carries most of its current, a bandgap
supply detector reads avdd above its rising threshold (about 1.61 V), and
an analog timer has then run for 0.38 to 0.63 us. bias_good falls when a
condition fails, for example avdd below the falling threshold (1.54 to
1.60 V over the corners), and then waits for the whole sequence again. A
droop of avdd more than about 63 mV below its own mean of the last 0.5 us
holds bias_good low while it lasts, without restarting the timer, which
catches a fall at 1 V/us before the DAC output is 1% off. The controller
synchronises bias_good, counts 16 clock cycles while it stays high and
only then starts the search or verifies a loaded trim, whether the trim is
searched, strapped high through reset or loaded during the wait. The DAC
already carries the code of that first conversion during the count (trim
64 with the half-unit cell off for the search). A fall of bias_good clears
the count. A search trial or a verify during which bias_good fell (the
window of section 2.3) starts the calibration again from the wait, so
cal_code is undisturbed whenever cal_done is high and busy is low. Trials
and verifies leave bias_lost unchanged, because it belongs to the pattern
codes.

busy is high from reset until the verify has ended. A start or a load that
arrives during the start-up is held and served after it, a load ahead of a
start, with busy high throughout. A load held during the search lets
cal_done rise for three cycles when the search ends and fall as the held
verify begins. A delay load during the start-up is applied when the
controller goes idle after the verify, so the search always runs at the
default delay of 2 half-periods. Until the first pattern conversion the
code pins read 0, as an empty strip would, and bias_lost reads 1.

The board must ramp avdd and dvdd monotonically from 0 V into their range
in 1 to 20 us, and keep avdd within 1.71 to 1.89 V with no more than 30 mV
of ripple. rst_n may be released at any time, before or after the supplies
are in range, because the controller waits for bias_good. A 50 mV step, 30
mV of ripple at 10 or 100 MHz, or a slew from 1.80 to 1.89 V in 5 us moves
the DAC output by at most 0.09% (100 ns mean) and leaves bias_good high,
while a droop of 100 mV for 200 ns moves it 0.13 to 0.18% and pulls
bias_good low. After a 20 us supply ramp bias_good can rise up to 0.4 us
before the DAC output is within 0.1% of its final value, or up to 1.5 us
after it (row bias_good_delay, listed as unmet).

### 2.2 Requests and busy

Every request raises busy on a stated rising edge and holds it with no gap
until that request's codes or verify are in. busy then falls on the rising
edge 138 half-periods (345 ns) after the steering edge of the last
conversion served, unless another request is waiting. The table gives the
accepting edge of each pin.

| Pin | Accepted on | busy high |
|---|---|---|
| start | the rising edge that samples it high after a low, or samples it high while the controller is idle or ends a conversion | after the accepting edge |
| trim_load | the third rising edge that samples it high, the first after its two-flop synchroniser | after the accepting edge, until the verify at the new trim ends |
| delay_load | the same edge as trim_load | never, the delay is a register write |

A start held high converts back to back. A start during a conversion, a
trial or a verify is held (one request) and served when the controller is
next idle. A start while bias_good is not ready after the calibration is
held with busy high until the bias has settled again. The held inputs are
sampled when the conversion runs, 16 rising edges after the edge that
begins it, so a held start digitises the inputs present then.

The load pins share one capture. The data word passes two flops in step
with the load's synchroniser, and the word taken is the one present at the
first rising edge that samples the load high. The rule on the pins is
therefore the following.

* The load must be high across at least one rising edge of clk (one period
  when it is driven from clk, one period and 1 ns otherwise).
* The data must be valid from before the load rises until it falls.

A load or start pulse that no rising edge samples is refused and leaves
busy low. A sampled pulse, however short, is taken with the word of its
first sampling edge and never with a later word. A second load that
arrives while the first is still held replaces it. A trim load is served
at once during the start-up wait, and otherwise when the controller is
idle with the bias ready, where it lowers cal_done until its verify ends.
A delay load is applied at once when the controller is idle and otherwise
on the first idle edge, so no conversion changes its delay. A trim_load
strapped high through reset loads once.

### 2.3 Bias status

bias_lost is set for a pattern conversion when the synchronised bias_good
was low at any rising edge from two cycles before the edge that begins
the conversion through the rising edge 132 half-periods after its
steering edge, the first after the code hold. Earlier samples hold the
conversion back through the settle count, and the ramp ends on the edge
at 130 half-periods. The flag is loaded with the codes on their hold edge
(131 half-periods) and may still rise on the falling edges at 133 and 135,
because the last samples leave the synchroniser only then. It is final
when busy falls. A disturbed pattern conversion is not repeated. The
search uses the same window, ending at the read edge (134 half-periods,
samples up to the end of the ramp).

An upset of the controller's state register into an unused encoding
returns it to idle on the next rising edge. A conversion in progress then
runs to its end without registering pattern codes, so the pins keep the
previous codes and bias_lost, and busy falls as usual.

## 3 Results

The table gives each row of the specification and the rows that the
project adds from its design review, at the five corners of signoff/:
tt, ss_cold and ff_hot, and the two passive crossings ss_cold_lowrc (ss,
-20 C, 1.71 V, low R and C) and ff_hot_highrc (ff, 85 C, 1.71 V, high R
and C). Transistor figures come from schematics with junction areas and
estimated wire loads, with the ramp integrator as its extracted layout in
every bench (signoff prints such mixed runs as "on the schematic"). Model
figures come from the real-number model with parameters fitted at that
corner. The logic rows come from the controller RTL in Icarus and from
the stock OpenROAD flow. The figures are from the clean-clone CI run
(`signoff run signoff/rowramp.toml`) on commit 30a09e5, and a second
clean-clone run on 7df18a0, which doc/datasheet.rst reads, printed the
same figures. Two rows stand unmet after three recorded
attempts each, listed in signoff/pending with their reasons.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowrc | ff_hot_highrc | Bench |
|---|---|---|---|---|---|---|---|
| conversion_typical | at most 2 LSB | 0 LSB | | | | | typ, trim 59 from make calib |
| analog_power | at most 3 mW | 1.70 mW | | | | | typ |
| channels_calibrated | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB | calibrated |
| conversion_time | at most 330 ns | 327.5 ns | 327.5 ns | 327.5 ns | 327.5 ns | 327.5 ns | calibrated |
| reference_code | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | 1 LSB | 0 LSB | calibrated, trim from the model |
| model_agreement | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB | calibrated |
| ramp_linearity | at most 0.5% | 0.0037% | 0.0021% | 0.021% | 0.0024% | 0.016% | ramp |
| comparator_offset | within 5 mV at 3 sigma | -1.28 to -0.33 mV | | | | | offset, 30 samples |
| reference_startup | at most 2 us | 1.47 us | 1.87 us | 1.27 us | 1.72 us | 1.51 us | startup |
| ota_phase_margin | at least 60 deg | 83.4 deg | 85.8 deg | 81.1 deg | 80.6 deg | 86.0 deg | ota_loop |
| calibration_time | at most 8 us | 5.59 us | 6.12 us | 5.26 us | 5.76 us | 5.69 us | model, from the start of a 1 us supply ramp |
| dnl (stretch) | at most 0.5 LSB | 0.026 LSB | 0.059 LSB | 0.027 LSB | 0.028 LSB | 0.030 LSB | model |
| logic_bench | 0 failures | 0 | | | | | logic |
| logic_reset | 0 unknown outputs | 0 | | | | | logic |
| flow_violations | 0 | 0 | | | | | flow |
| flow_setup_slack | at least 0 ns | +0.314 ns | | | | | flow |
| flow_hold_slack | at least 0 ns | +0.092 ns | | | | | flow |
| trim_window | 8 to 119 | 59 | 98 | 24 | 20 | 105 | calibrated |
| ramp_current_settling | within 0.1% | -0.043% | -0.0088% | -0.058% | +0.022% | -0.017% | startup, 1 and 20 us ramps, worst |
| bias_good_delay (unmet) | 0 to 0.5 us | 0.257 / 0.474 us | 0.279 / 0.140 us | 0.065 / -0.392 us | 0.094 / 0.032 us | 0.217 / 1.449 us | startup, 1 / 20 us ramps |
| bias_good_slow_fall | at least 0 mV | 73.5 mV | 91.6 mV | 31.6 mV | 49.8 mV | 84.0 mV | supply_fall |
| bias_good_fast_fall | at least 0 mV | 259.9 mV | 244.9 mV | 239.8 mV | 189.9 mV | 319.8 mV | supply_fall |
| bias_good_false_rises | 0 | 0 | 0 | 0 | 0 | 0 | supply_fall |
| bias_good_ripple_startup | 0 | 0 | 0 | 0 | 0 | 0 | supply_disturb |
| bias_good_disturbance | 0 windows | 0 | 0 | 0 | 0 | 0 | supply_disturb |
| dac_temperature_drift | within 0.6% | -0.160% | -0.190% | +0.448% | -0.152% | +0.422% | dac_temp |
| ramp_start_shift | within 0.5 mV | -0.079 mV | -0.265 mV | -0.012 mV | -0.058 mV | -0.099 mV | ramp |
| comparator_offset_corners | within 5 mV at 3 sigma | | -0.75 to -0.29 mV | -3.89 to -0.21 mV | | | offset, 30 samples |
| sample_settling | within 0.3125 mV | 0.000 mV | 0.0045 mV | 0.000 mV | -0.0002 mV | 0.000 mV | sample_settle |
| supply_drift | at most 2 LSB | 0 LSB | 1 LSB | 0 LSB | 1 LSB | 1 LSB | supply |
| count_start_offset | within 1.5 ns | -1.19 ns | +0.21 ns | -1.10 ns | -0.06 ns | -0.32 ns | model |
| dac_step (unmet) | at most 1.04 units | 1.06 to 1.72 units | | | | | dac, 30 samples |

The run ended SIGNOFF OPEN. Only dac_step and bias_good_delay (with a
20 us supply ramp at ff_hot and ff_hot_highrc) missed, both recorded out
of reach after three attempts (tests/cases/dac_step and
tests/cases/bias_good_delay) and listed in signoff/pending. The drawn core passes `signoff run signoff/ramp_integrator.toml`
(SIGNOFF PASS: zero DRC errors in both decks, an LVS match, and a loop
margin of at least 80 degrees on its extraction).

The model takes its block parameters from short runs of the transistor
core at each corner and runs the controller RTL itself for the search, so
its trim is the one the controller would find on those parameters. Its
DNL comes from a slow input ramp on four channels at both count delays.
The converter's transfer is fitted to the trip times of the four pattern
channels: its offset lies between -0.43 and -0.05 LSB and its gain error
between +0.21% and +0.54% over the five corners. With the trim found at
1.8 V, the ramp slope moves by 0.39 to 0.57%/V (supply bench). At trim 64
the DAC output stays within 0.45% of its 27 C value from -20 to 85 C at
every corner (dac_temp bench, note "Bias: ramp current against
temperature").

The controller routes in the stock flow with setup timed at
ss_n40C_1v60, the slowest view at or below the macro's lowest supply, and
hold at ff_n40C_1v95 and ff_100C_1v95, each with a 5% derate. At
ss_n40C_1v60 the decoded codes reach their pins about 331 ns after the
ramp starts (note "Controller: code pins past the conversion time").

The transistor start-up search (make calib) is recorded in
tests/cases/calib_record.csv with the runs of earlier designs. Its newest
runs, on the circuit of commit c541be9 (recorded in b14f6f4), started from
the circuit's operating point and set cal_done 3.74 us after reset at
each condition, as the table below shows.

| Condition | Trim code | Reference code | cal_fault |
|---|---|---|---|
| tt, 1.8 V, 27 C | 59 | 112 | 0 |
| ss_cold, 1.71 V, -20 C | 98 | 112 | 0 |
| ff_hot, 1.89 V, 85 C | 24 | 112 | 0 |

make powerup ran the whole circuit from zero supply on commit b14f6f4
(tests/cases/powerup_record.csv). At tt, 1.8 V, 27 C bias_good rose
1.93 us and cal_done 5.66 us after the start of the 1 us supply ramp
(trim 59, reference 112). At ss, 85 C, 1.71 V they rose at 2.31 us and
6.04 us (trim 99, reference 112), within the specification's 8 us.

make crossings ran the startup, supply_fall, supply_disturb, ota_loop,
sample_settle, dac_temp, calibrated and model benches on commit d9859d3
at five more crossings (ff at 85 C and 1.71 V, ff at -20 C and 1.89 V,
ss at 85 C, tt at -20 C and at 85 C), as tests/cases/crossings_record.csv
shows. An earlier run had dropped the temperature from the reference
decks and was not kept (note "Crossings: temperature dropped from the
reference decks"). Every row held there except count_start_offset at ff,
-20 C, 1.89 V (-2.14 ns) and bias_good_delay with a 20 us ramp at ff,
-20 C (-0.43 us), ss, 85 C (1.59 us) and tt, 85 C (0.51 us), both listed
in signoff/pending. No disturbance window was misjudged at any crossing.
The model's calibration ended within 5.29 to 5.98 us of the supply
ramp's start, and the largest channel error was 1 LSB.

## 4 Tools

The project needs these tools on PATH, all present on the design machines:

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at its corners and holds each figure to the specification |
| ngspice 45 with d_cosim | every bench |
| Verilator | the controller in d_cosim |
| Icarus Verilog 13 | the real-number model and the controller's logic bench |
| OpenROAD flow scripts under FLOW_HOME (sky130hd), Yosys and OpenROAD | the controller's place and route and its timing |
| Magic, Netgen and KLayout | DRC, LVS and extraction of the drawn core, run by signoff; KLayout's Python draws the layout picture |
| SKY130 PDK under PDK_ROOT | device models, layers and rule decks |
| Python 3 with NumPy, gdstk, matplotlib and pytest | measurements, the layout script, the datasheet's plots and their tests |

The last line of `signoff run` is the verdict. Only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, the list of rows and parts not yet met or built, which CI
prints.

## 5 Use

Two commands do all the set-up and work on a fresh machine. The first runs
the main job, the whole circuit at the typical corner. The second is the
test command, which builds the layout, runs pytest and then `signoff run`
on each configuration in signoff/ (the macro's rows in rowramp.toml, the
drawn core's DRC, LVS and loop row in ramp_integrator.toml).

```
make typ
make test
```

CI runs `.ci/run`, which installs what is missing, builds the controller
from source, prints signoff/pending and calls `make test`. The other
targets are listed below.

| Target | Action |
|---|---|
| make calib CORNER=tt VDD=1.8 T=27 | full start-up search on transistors (about 8 minutes), appended to tests/cases/calib_record.csv; at tt, 1.8 V and 27 C it also rewrites tests/cases/typ_trim.spice |
| make tables CORNER=ss T=-20 | gm/ID, fT and comparator-delay tables in build/tables |
| make size | device widths written from the tables into the tagged SPICE lines |
| make cosim | the Verilated controller library |
| make layout | build/gds/ramp_integrator.gds from layout/ramp_integrator.py |
| make drc, make lvs, make pex | the drawn core's checks through signoff; make pex also writes build/extracted/ramp_integrator.spice |
| make layout_png | doc/ramp_integrator_layout.png from the GDS |
| make powerup CORNER=tt VDD=1.8 T=27 | the whole circuit from zero supply: supply ramp, reset release, the wait for the bias and the search, appended to tests/cases/powerup_record.csv with its result and commit, failures too |
| make crossings | the short benches, the calibrated bench and the model bench at the supply and temperature crossings that are not corners, appended to tests/cases/crossings_record.csv |
| make model | the real-number model and the logic bench, compiled by Icarus with the default parameters |
| make flow | the controller through the stock OpenROAD flow, into build/flow |
| make datasheet | doc/datasheet.rst and its plots from the last `signoff run` of rowramp.toml and the records |

## 6 Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and rowramp_core.spice |
| layout/ | gdstk script of the ramp integrator core and the picture script |
| rtl/ | controller, trip latch and the d_cosim wrapper |
| model/ | real-number model, its search and density bench, and the controller's logic bench |
| flow/ | OpenROAD flow configuration and SDC of the controller |
| benches/ | ngspice decks and the command benches' deck templates |
| rowramp/ | Python measurements, tables, sizing and records |
| tests/ | pytest; tests/cases holds the inputs and records that the project writes, tests/faults the planted faults |
| signoff/ | configurations, the copied limits and the pending list |
| doc/ | design review, layout, sizing flow and one note for each design failure |
