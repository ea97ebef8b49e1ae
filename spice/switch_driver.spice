* ============================================================================
* switch_driver.spice: both phases of one switch control
* ============================================================================
* out follows in after two stages, out_b after three. The middle stage is
* kept small and fast so that the two phases cross within about 30 ps.

.subckt switch_driver dvdd dvss in out out_b

* input stage, minimum load on the controller bridge
xn1 in_b in dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xp1 in_b in dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3

* phase restore for out_b
xn2 in_buf in_b dvss dvss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.3 ps=2.3
xp2 in_buf in_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.48 as=0.48 pd=3.9 ps=3.9

* output stages: five channels of gates and 100 um of wire, about 60 fF
xn3 out in_b dvss dvss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xp3 out in_b dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6
xn4 out_b in_buf dvss dvss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xp4 out_b in_buf dvdd dvdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6

.ends switch_driver
