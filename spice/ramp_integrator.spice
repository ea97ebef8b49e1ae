* ============================================================================
* ramp_integrator.spice: ramp integrator with reset switch
* ============================================================================
* out and fb are joined at the level above. Keeping them apart lets a
* testbench open the integrating and the reset loop at one point.

.subckt ramp_integrator avdd avss vbot isum out fb rst rst_b ibias

xota  avdd avss vbot isum out ibias ramp_ota

* 2 pF feedback capacitor, 31.47 um square plus the kit's edge growth.
* The top plate (c0) goes to isum, so the bottom plate's substrate
* capacitance hangs on the driven node.
xcf   isum fb   sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* ----------------------------------------------------------------------------
* Reset switch
* ----------------------------------------------------------------------------
* Both nodes sit near vbot during reset, where only the NMOS conducts.
* W=4 keeps it near 250 Ohm, so the reset loop keeps the phase margin of
* the integrating loop. The PMOS has the same gate area, and its opposite
* edge takes back part of the NMOS feedthrough at release.
xsn   fb   rst   isum avss sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp   fb   rst_b isum avdd sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 ad=0.49 as=0.49 pd=3.98 ps=3.98

.ends ramp_integrator
