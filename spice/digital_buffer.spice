* digital_buffer.spice
* =============================================================================
* digital_buffer.spice     Two-inverter buffer for bridge nets
* =============================================================================

.subckt digital_buffer vddd vss in out

* input stage, about 4 fF on the driving net
XN1 mid in  vss  vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP1 mid in  vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output stage, about 100 ps edges into 50 fF
XN2 out mid vss  vss  sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP2 out mid vddd vddd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

.ends digital_buffer
