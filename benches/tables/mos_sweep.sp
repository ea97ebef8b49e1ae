mos_sweep: drain current, gm, gds and gate capacitance against V_GS
* ============================================================================
* mos_sweep.sp: MOS sweep for the gm/ID and fT tables
* ============================================================================
* Run in its own folder next to conditions.spice (kit corner, temperature,
* vdd, vds and the sweep end vgs_stop) and devices.spice (one instance per
* model and length, each with an ammeter in its drain and gate). The pfets
* see the same magnitudes with both signs reversed.
*
* gm and C_gg come from an AC run at 1 MHz with the gate driven, and gds from
* a second with the drain driven. The op-point cgg of the kit's models leaves
* out the overlap capacitance, which is about a fifth of C_gg at L = 0.5 um.

.include conditions.spice
.include devices.spice

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
vgn  gn  0  0      ac 1
vdn  dn  0  {vds}  ac 0
egp  gp  0  gn 0   -1
edp  dp  0  dn 0   -1

.control
set num_threads=1
set filetype=ascii

* drain current
dc vgn 0 $&vgs_stop 5m
write dc.raw

* small signal, one operating point at a time
* Each analysis opens a new plot, so the loop keeps its state in variables.
set appendwrite
let points = floor(vgs_stop/5m + 0.5) + 1
set points = $&points
set vg = 0
repeat $points
  alter vgn dc = $vg

  alter @vgn[acmag] = 1
  alter @vdn[acmag] = 0
  ac lin 1 1meg 1meg
  write gate.raw
  destroy

  alter @vgn[acmag] = 0
  alter @vdn[acmag] = 1
  ac lin 1 1meg 1meg
  write drain.raw
  destroy

  let next = $vg + 5m
  set vg = $&next
end
echo "sweep_points = $points"
.endc
.end
