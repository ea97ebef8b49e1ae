calibrated circuit: whole circuit with the characterised trim loaded
* ============================================================================
* calibrated_circuit.sp: reference, pattern and over-range conversions
* ============================================================================
* Template filled by rowramp.calibrated; @NAME@ fields are replaced.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rowramp_core.spice
.include @ROOT@/spice/rowramp_ctrl_cosim.spice
.model rowramp_ctrl_model d_cosim simulation="@ROOT@/build/cosim/rowramp_ctrl.so" delay=10p

.param vbot_v = 0.45
.param lsb    = 0.00625
.param settle = @SETTLE_NS@n

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
vavdd   avdd_s 0 {vdd}
ravdd   avdd_s avdd 0.5
vdvdd   dvdd_s 0 {dvdd}
rdvdd   dvdd_s dvdd 0.5
vbotsrc vbot_s 0 {vbot_v}
rbot    vbot_s vbot 100
cbot    vbot 0 10p

* held pattern at code centres; after the pattern conversion, while every
* channel tracks its input again, vin0 goes above full scale, vin1 below
* vbot and vin2 to the centre of code 126
vin0 vin0_s 0 pwl(0 {vbot_v + 1.5*lsb} {settle + @OVER_NS@n} {vbot_v + 1.5*lsb}
+                 {settle + @OVER_NS@n + 1n} {vbot_v + @OVER_V@})
vin1 vin1_s 0 pwl(0 {vbot_v + 40.5*lsb} {settle + @OVER_NS@n} {vbot_v + 40.5*lsb}
+                 {settle + @OVER_NS@n + 1n} {vbot_v + @UNDER_V@})
vin2 vin2_s 0 pwl(0 {vbot_v + 85.5*lsb} {settle + @OVER_NS@n} {vbot_v + 85.5*lsb}
+                 {settle + @OVER_NS@n + 1n} {vbot_v + @TOP_V@})
vin3 vin3_s 0 {vbot_v + 124.5*lsb}
vcal vcal_s 0 {vbot_v + 0.7}
rin0 vin0_s vin0 100
rin1 vin1_s vin1 100
rin2 vin2_s vin2 100
rin3 vin3_s vin3 100
rcal vcal_s vcal 100

* ----------------------------------------------------------------------------
* Clock and controls
* ----------------------------------------------------------------------------
* trim_load is high while reset ends, so the controller takes trim_in and
* converts the reference once. Each start pulse covers one rising edge
* after the last conversion has ended.
* The controller's outputs are low at the operating point, so the run
* starts with the integrator and the channel switches out of reset. Reset
* is held for settle + 20 ns so that the channel bias lines recover before
* the first auto-zero (with 20 ns the first conversion read 0.5 LSB low at
* ss_cold).
vclk   clk_s 0 pulse(0 {dvdd} 2.5n 100p 100p 2.4n 5n)
rclk   clk_s clk 50
vrst   rst_n 0 pwl(0 0 {settle + 20n} 0 {settle + 20.1n} {dvdd})
vload  trim_load 0 {dvdd}
vstart start 0 pwl(0 0 {settle + 586n} 0 {settle + 586.1n} {dvdd} {settle + 596n} {dvdd} {settle + 596.1n} 0
+                  {settle + 1046n} 0 {settle + 1046.1n} {dvdd} {settle + 1056n} {dvdd} {settle + 1056.1n} 0)
vdl    delay_load 0 0
vd1    delay_in1 0 0
vd0    delay_in0 0 0
vti6   trim_in6 0 {@TRIM6@*dvdd}
vti5   trim_in5 0 {@TRIM5@*dvdd}
vti4   trim_in4 0 {@TRIM4@*dvdd}
vti3   trim_in3 0 {@TRIM3@*dvdd}
vti2   trim_in2 0 {@TRIM2@*dvdd}
vti1   trim_in1 0 {@TRIM1@*dvdd}
vti0   trim_in0 0 {@TRIM0@*dvdd}

* code_sel steps from channel 3 down to 0 after the pattern conversion,
* stays on channel 0 for the over-range conversion and then shows channel 1
* and channel 2
vcs1 code_sel1 0 pwl(0 {dvdd} {settle + 1085n} {dvdd} {settle + 1085.1n} 0
+                    {settle + @TOP_SELECT_NS@n} 0 {settle + @TOP_SELECT_NS@n + 0.1n} {dvdd})
vcs0 code_sel0 0 pwl(0 {dvdd} {settle + 1070n} {dvdd} {settle + 1070.1n} 0 {settle + 1085n} 0
+                    {settle + 1085.1n} {dvdd} {settle + 1100n} {dvdd} {settle + 1100.1n} 0
+                    {settle + @UNDER_SELECT_NS@n} 0 {settle + @UNDER_SELECT_NS@n + 0.1n} {dvdd}
+                    {settle + @TOP_SELECT_NS@n} {dvdd} {settle + @TOP_SELECT_NS@n + 0.1n} 0)

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
xcore avdd 0 dvdd 0 vin0 vin1 vin2 vin3 vcal vbot
+ samp az sel ramp_reset steer half trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trip0 trip1 trip2 trip3 trip4 ramp bias_good rowramp_core
xctrl dvdd 0 clk rst_n bias_good start trim_load
+ trim_in6 trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0 delay_load delay_in1 delay_in0
+ trip4 trip3 trip2 trip1 trip0 code_sel1 code_sel0
+ samp az sel ramp_reset steer half trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ busy cal_done cal_fault bias_lost cal6 cal5 cal4 cal3 cal2 cal1 cal0
+ code6 code5 code4 code3 code2 code1 code0 rowramp_ctrl_cosim

* KLU in place of the default sparse solver cuts a run's CPU time by a
* fifth to a third on this 5000-equation netlist, with the same figures.
.option klu

.control
set num_threads=1
set wr_singlescale
save v(steer) v(cal_done) v(cal6) v(cal5) v(cal4) v(cal3) v(cal2) v(cal1) v(cal0)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(ramp) v(trip0) v(trip1) v(trip2) v(trip3) v(trip4) v(sel)
* The 250 ps step limit moved the trip count values by at most 0.01 LSB
* against 50 ps (ss_cold, trim 92) and runs two to four times faster.
tran 50p @STOP_NS@n 0 250p
wrdata @DATA@ v(steer) v(cal_done) v(cal6) v(cal5) v(cal4) v(cal3) v(cal2) v(cal1) v(cal0)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(ramp) v(trip0) v(trip1) v(trip2) v(trip3) v(trip4) v(sel)
echo "circuit_run_done = 1"
quit 0
.endc
.end
