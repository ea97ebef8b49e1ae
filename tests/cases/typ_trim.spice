* ============================================================================
* typ_trim.spice: trim code for the typ bench, written by make calib
* ============================================================================
* code 59, from make calib at tt, 1.8 V, 27 C on 2026-12-24
vti6 trim_in6 0 0
vti5 trim_in5 0 {dvdd}
vti4 trim_in4 0 {dvdd}
vti3 trim_in3 0 {dvdd}
vti2 trim_in2 0 0
vti1 trim_in1 0 {dvdd}
vti0 trim_in0 0 {dvdd}
