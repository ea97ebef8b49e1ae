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
| rst_n | input | asynchronous reset, low active, starts the calibration on release |
| start | input | starts a conversion of the four channels |
| trim_load, trim_in[6:0] | input | load a trim code in place of the search; held high while reset ends, it is verified at once with no start-up wait, so rst_n must then stay low until 2 us after the supplies are in range |
| delay_load, delay_in[1:0] | input | count-start delay, 1 to 4 half-periods (default 2) |
| code0 to code3[6:0] | output | latched codes, binary |
| cal_code[6:0], trim[6:0] | output | calibration channel code of the last conversion, trim in use |
| cal_done, cal_fault, busy | output | calibration finished, search ended at trim 0 or 127, conversion running |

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
the stock OpenROAD flow. All figures are from `signoff run --release
signoff/rowramp.toml` on commit bf8dd95, which doc/datasheet.rst also
reads.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowrc | ff_hot_highrc | Bench |
|---|---|---|---|---|---|---|---|
| conversion_typical | at most 2 LSB | 1 LSB | | | | | typ, trim 59 from make calib |
| analog_power | at most 3 mW | 1.615 mW | | | | | typ |
| channels_calibrated | at most 2 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB | calibrated |
| conversion_time | at most 330 ns | 325.0 ns | 325.0 ns | 325.0 ns | 325.0 ns | 325.0 ns | calibrated |
| reference_code | at most 1 LSB | 1 LSB | 1 LSB | 1 LSB | 0 LSB | 1 LSB | calibrated, trim from the model |
| model_agreement | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB | calibrated |
| ramp_linearity | at most 0.5% | 0.0020% | 0.0019% | 0.018% | 0.0012% | 0.017% | ramp |
| comparator_offset | within 5 mV at 3 sigma | -1.28 to -0.33 mV | | | | | offset, 30 samples |
| reference_startup | at most 2 us | 1.46 us | 1.58 us | 1.28 us | 1.59 us | 1.46 us | startup |
| ota_phase_margin | at least 60 deg | 83.4 deg | 85.9 deg | 81.0 deg | 80.6 deg | 86.0 deg | ota_loop |
| calibration_time | at most 8 us | 6.62 us | 6.62 us | 6.62 us | 6.62 us | 6.62 us | model |
| dnl (stretch) | at most 0.5 LSB | 0.030 LSB | 0.031 LSB | 0.031 LSB | 0.026 LSB | 0.030 LSB | model |
| logic_bench | 0 failures | 1 (listed miss) | | | | | logic |
| logic_reset | 0 unknown outputs | 0 | | | | | logic |
| flow_violations | 0 | 0 | | | | | flow |
| flow_setup_slack | at least 0 ns | +0.166 ns | | | | | flow |
| flow_hold_slack | at least 0 ns | +0.226 ns | | | | | flow |
| trim_window | 8 to 119 | 59 | 99 | 23 | 20 | 103 | calibrated |
| ramp_start_shift | within 0.5 mV | -0.075 mV | -0.262 mV | -0.007 mV | -0.056 mV | -0.098 mV | ramp |
| comparator_offset_corners | within 5 mV at 3 sigma | | -0.75 to -0.29 mV | -3.89 to -0.21 mV | | | offset, 30 samples |
| sample_settling | within 0.3125 mV | 0.000 mV | 0.0045 mV | 0.000 mV | -0.0002 mV | 0.000 mV | sample_settle |
| supply_drift | at most 2 LSB | 1 LSB | 1 LSB | 1 LSB | 1 LSB | 1 LSB | supply |
| count_start_offset | within 1.5 ns | -1.17 ns | +0.23 ns | -0.98 ns | -0.04 ns | -0.30 ns | model |
| dac_step (unmet) | at most 1.04 units | 1.03 to 1.78 units | | | | | dac, 30 samples |

That run ends SIGNOFF FAIL, because a release run fails on every open
item. The open items are the logic bench's listed miss (a trim strapped
through reset skips the start-up wait, kept by design and described in
doc/notes/controller_strapped_wait.rst), the planted logic fault that the
logic bench reports but signoff cannot count while that row fails, and
dac_step, which is recorded as out of reach after three attempts. A run
without --release ends SIGNOFF OPEN on the same items. The drawn core
passes `signoff run --release signoff/ramp_integrator.toml` (SIGNOFF PASS:
zero DRC errors in both decks, an LVS match, and a loop margin of at
least 80 degrees on its extraction).

The model and the transistors read the same codes at every corner. The
table below gives the codes of the four pattern channels and the
reference, each at its code centre, with the trim that the model's search
found.

| Corner | Trim | Transistor codes | Model codes |
|---|---|---|---|
| tt | 59 | 1, 40, 85, 124; reference 111 | 1, 40, 85, 124; reference 111 |
| ss_cold | 99 | 1, 40, 85, 124; reference 111 | 1, 40, 85, 124; reference 111 |
| ff_hot | 23 | 1, 40, 85, 124; reference 111 | 1, 40, 85, 124; reference 111 |
| ss_cold_lowrc | 20 | 1, 40, 85, 124; reference 112 | 1, 40, 85, 124; reference 112 |
| ff_hot_highrc | 103 | 1, 40, 85, 124; reference 111 | 1, 40, 85, 124; reference 111 |

The model takes its block parameters from four or five short runs of the
transistor core at each corner (slope against trim, the half-unit cell,
ramp lag and held level, and the charge-sharing gain, offset and decision
delay of the channels, read where the preamp inputs cross). Over the
corners the slope unit is 11.3 to 19.3 mV/us, the half-unit cell 0.51 to
0.53 units, g 0.905 to 0.906, the ramp lag 1.06 to 2.04 ns and the
decision delay 2.27 to 3.90 ns. The model then runs the controller RTL
itself for the search, so its trim is the one the controller would find
on those parameters. Its DNL comes from a slow input ramp of 1037
conversions on four channels and is limited by the 1/32 LSB input step,
because the model's ramp is a straight line. The ramp bench's deviation
of at most 0.018% of full scale (0.02 LSB) supports that.

The converter's transfer is fitted to the trip times of the four pattern
channels. Its offset is -0.41 LSB and its gain error +0.14% at tt, and
over the five corners the offset lies between -0.41 and -0.04 LSB and the
gain error between -0.07% and +0.49%. The calibration channel's input,
vbot + 0.7 V, lies exactly on the edge between codes 111 and 112, and the
half-unit cell centres the search residual on that edge, so the
reference reads 111 or 112. With the trim found at 1.8 V, the ramp slope
moves by 0.25 to 0.37%/V over the corners (supply bench). In the
calibrated bench an input 0.825 V above vbot reads 127, one at code 126.5
reads 126 and trips before the count ends, and one 25 mV below vbot reads
0 at every corner. The time from the last spurious trip after the select
edge to the arming edge is at least 7.5 ns.

The controller routes in the stock flow in 1128 cells including taps, at
the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners with a 5% derate. Both lie outside the macro's range, because the
kit has no views closer to it.

The transistor start-up search (make calib) is recorded in
tests/cases/calib_record.csv, which also keeps the runs of earlier
designs. Its newest runs, on 2026-12-23 at commit 5b90feb (the whole
circuit on transistors, the ramp integrator from its extracted layout and
the other blocks from their schematics), set cal_done 6.62 us after reset
at each condition, as the table below shows. The model's search ends at the
same trims (calibrated and model benches of the release run).

| Condition | Trim code | Reference code | cal_fault |
|---|---|---|---|
| tt, 1.8 V, 27 C | 59 | 111 | 0 |
| ss_cold, 1.71 V, -20 C | 99 | 111 | 0 |
| ff_hot, 1.89 V, 85 C | 23 | 111 | 0 |

make crossings ran the startup, ota_loop, sample_settle and calibrated
benches at five more crossings (ff at 85 C and 1.71 V, ff at -20 C and
1.89 V, ss at 85 C, tt at -20 C and at 85 C), last on commit 5b90feb, with
the trim from the model's search. Every row held there, as
tests/cases/crossings_record.csv shows with the commit that it ran on.
The largest channel error was 1 LSB, at ff, -20 C, 1.89 V, where the
converter's offset is -0.74 LSB, and the model read the transistors'
reference code at all five (model_difference_lsb 0).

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
| make calib CORNER=tt VDD=1.8 T=27 | full start-up search on transistors (about 13 minutes), appended to tests/cases/calib_record.csv; at tt, 1.8 V and 27 C it also rewrites tests/cases/typ_trim.spice |
| make tables CORNER=ss T=-20 | gm/ID, fT and comparator-delay tables in build/tables |
| make size | device widths written from the tables into the tagged SPICE lines |
| make cosim | the Verilated controller library |
| make layout | build/gds/ramp_integrator.gds from layout/ramp_integrator.py |
| make drc, make lvs, make pex | the drawn core's checks through signoff; make pex also writes build/extracted/ramp_integrator.spice |
| make layout_png | doc/ramp_integrator_layout.png from the GDS |
| make crossings | the short benches and the calibrated bench at the supply and temperature crossings that are not corners (about 15 minutes on 4 cores), appended to tests/cases/crossings_record.csv |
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
