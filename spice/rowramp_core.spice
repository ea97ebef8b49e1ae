* ============================================================================
* rowramp_core.spice: analog top level, four channels and calibration
* ============================================================================
* Included by the benches. The leaf blocks come from their own files. Wire
* loads are estimates for a core about 300 um wide: 0.2 fF/um and 0.1
* ohm/um on the ramp bus, bias lines and control fan-out.

.subckt rowramp_core avdd avss dvdd dvss vin0 vin1 vin2 vin3 vcal vbot
+ samp az sel ramp_reset steer half trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ trip0 trip1 trip2 trip3 trip4 ramp bias_good

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xref avdd avss ibias_ota ibias_cmp0 ibias_cmp1 ibias_cmp2 ibias_cmp3 ibias_cmp4 iref_ramp dac_sense bias_good
+ cgm_reference
cw_bota ibias_ota avss 40f
cw_b0   ibias_cmp0 avss 60f
cw_b1   ibias_cmp1 avss 60f
cw_b2   ibias_cmp2 avss 60f
cw_b3   ibias_cmp3 avss 60f
cw_b4   ibias_cmp4 avss 60f
cw_bref iref_ramp avss 30f
cw_bsen dac_sense avss 30f
cw_bg   bias_good avss 20f

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
xd_samp  dvdd dvss samp       samp_d  samp_db  switch_driver
xd_az    dvdd dvss az         az_d    az_db    switch_driver
xd_sel   dvdd dvss sel        sel_d   sel_db   switch_driver
xd_rst   dvdd dvss ramp_reset rst_d   rst_db   switch_driver
xd_steer dvdd dvss steer      steer_d steer_db switch_driver
xd_half  dvdd dvss half       half_d  half_db  switch_driver
xd_t6    dvdd dvss trim6      trim6_d trim6_db switch_driver
xd_t5    dvdd dvss trim5      trim5_d trim5_db switch_driver
xd_t4    dvdd dvss trim4      trim4_d trim4_db switch_driver
xd_t3    dvdd dvss trim3      trim3_d trim3_db switch_driver
xd_t2    dvdd dvss trim2      trim2_d trim2_db switch_driver
xd_t1    dvdd dvss trim1      trim1_d trim1_db switch_driver
xd_t0    dvdd dvss trim0      trim0_d trim0_db switch_driver

* channel control fan-out, 300 um each phase
cw_samp  samp_d  dvss 60f
cw_sampb samp_db dvss 60f
cw_az    az_d    dvss 60f
cw_azb   az_db   dvss 60f
cw_sel   sel_d   dvss 60f
cw_selb  sel_db  dvss 60f
cw_rst   rst_d   dvss 20f
cw_rstb  rst_db  dvss 20f
cw_st    steer_d  dvss 20f
cw_stb   steer_db dvss 20f

* ----------------------------------------------------------------------------
* Ramp
* ----------------------------------------------------------------------------
xdac avdd avss iref_ramp trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d half_d
+ steer_d steer_db isum vbot dac_sense trim_dac
xint avdd avss vbot isum ramp_out ramp_out rst_d rst_db ibias_ota ramp_integrator

* ramp bus, 300 um in two sections
rw_bus1 ramp_out ramp_mid 15
cw_bus1 ramp_mid avss 30f
rw_bus2 ramp_mid ramp 15
cw_bus2 ramp avss 30f

* ----------------------------------------------------------------------------
* Channels
* ----------------------------------------------------------------------------
xch0 avdd avss vin0 vbot ramp ibias_cmp0 trip0 samp_d samp_db az_d az_db sel_d sel_db channel
xch1 avdd avss vin1 vbot ramp ibias_cmp1 trip1 samp_d samp_db az_d az_db sel_d sel_db channel
xch2 avdd avss vin2 vbot ramp ibias_cmp2 trip2 samp_d samp_db az_d az_db sel_d sel_db channel
xch3 avdd avss vin3 vbot ramp ibias_cmp3 trip3 samp_d samp_db az_d az_db sel_d sel_db channel
xcal avdd avss vcal vbot ramp ibias_cmp4 trip4 samp_d samp_db az_d az_db sel_d sel_db channel

* trip lines to the controller
cw_tr0 trip0 avss 20f
cw_tr1 trip1 avss 20f
cw_tr2 trip2 avss 20f
cw_tr3 trip3 avss 20f
cw_tr4 trip4 avss 20f

.ends rowramp_core
