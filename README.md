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
| trim_load, trim_in[6:0] | input | load a trim code in place of the search |
| delay_load, delay_in[1:0] | input | count-start delay, 1 to 4 half-periods (default 2) |
| code0 to code3[6:0] | output | latched codes, binary |
| cal_code[6:0], trim[6:0] | output | calibration channel code of the last conversion, trim in use |
| cal_done, cal_fault, busy | output | calibration finished, search ended at trim 0 or 127, conversion running |

## 3 Results

The table gives each row of the specification, and two rows that the
project adds from its design review, with the figures that the named
bench printed. Every figure so far is from the schematic (transistors with
junction areas and estimated wire loads). No layout is drawn and no model
exists yet.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| conversion_typical | at most 2 LSB | 0 LSB | | | typ, trim 51 from make calib |
| analog_power | at most 3 mW | 1.569 mW | | | typ |
| channels_calibrated | at most 2 LSB | 0 LSB | 0 LSB | 1 LSB | calibrated |
| conversion_time | at most 330 ns | 325.0 ns | 325.0 ns | 325.0 ns | calibrated |
| reference_code | at most 1 LSB | 0 LSB | 1 LSB | 0 LSB | calibrated, trim from the slope characterisation |
| ramp_linearity | at most 0.5% | 0.0030% | 0.0018% | 0.020% | ramp |
| comparator_offset | within 5 mV at 3 sigma | -2.09 to +0.14 mV (mean -0.97, sigma 0.37) | | | offset, 30 samples |
| reference_startup | at most 2 us | 1.04 us | 1.10 us | 1.02 us | startup |
| ota_phase_margin | at least 60 deg | 77.1 deg | 82.4 deg | 74.8 deg | ota_loop |
| trim_window (project) | 8 to 119 | 51 | 92 | 15 | calibrated |
| ramp_start_shift (project) | within 0.5 mV | -0.066 mV | -0.258 mV | -0.0002 mV | ramp |
| model_agreement, calibration_time, dnl | | not built | | | model |
| logic_bench, logic_reset, flow rows | | not built | | | logic, flow |

Each figure was printed by `signoff sim signoff/rowramp.toml BENCH
--corner CORNER` on the schematic, and the whole `signoff run` of CI on a
clean clone gave the same figures. In the calibrated bench an input
0.825 V above vbot reads 127 and one 25 mV below vbot reads 0 at every
corner. The calibrated bench finds its trim from short runs of the
transistor core and the controller's search rule, because the model does
not exist yet.

The transistor start-up search (make calib) is recorded in
tests/cases/calib_record.csv. It set cal_done 6.62 us after reset at each
condition run, as the table below shows.

| Condition | Trim code | Reference code | cal_fault |
|---|---|---|---|
| tt, 1.8 V, 27 C | 51 | 112 | 0 |
| ss_cold, 1.71 V, -20 C | 92 | 111 | 0 |
| ff_hot, 1.89 V, 85 C | 15 | 112 | 0 |

## 4 Tools

The project needs these tools on PATH, all present on the design machines:

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at its corners and holds each figure to the specification |
| ngspice 45 with d_cosim | every bench |
| Verilator | the controller in d_cosim |
| Magic, Netgen and KLayout | DRC, LVS and extraction of the drawn core, run by signoff; KLayout's Python draws the layout picture |
| SKY130 PDK under PDK_ROOT | device models, layers and rule decks |
| Python 3 with NumPy, gdstk and pytest | measurements, the layout script and their tests |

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
| make model datasheet | not built yet, listed in signoff/pending |

## 6 Files

| Folder | Contents |
|---|---|
| spice/ | one block a file, and rowramp_core.spice |
| layout/ | gdstk script of the ramp integrator core and the picture script |
| rtl/ | controller, trip latch and the d_cosim wrapper |
| benches/ | ngspice decks and the command benches' deck templates |
| rowramp/ | Python measurements, tables, sizing and records |
| tests/ | pytest; tests/cases holds the inputs and records that the project writes, tests/faults the planted faults |
| signoff/ | configurations, the copied limits and the pending list |
| doc/ | design review, layout, sizing flow and one note for each design failure |
