* clock_buffer.spice
* =============================================================================
* clock_buffer.spice     Tapered clock driver for the comparator row
* =============================================================================

.subckt clock_buffer vddd vss in out

* Load: 15 clk pins of 7 to 12 fF each plus the clk_i wire of the core
* floorplan. Taper about 3 per stage, pmos 2.5 times the nmos for equal edges.
XN1 c1  in vss  vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XP1 c1  in vddd vddd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN2 c2  c1 vss  vss  sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XP2 c2  c1 vddd vddd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XN3 c3  c2 vss  vss  sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XP3 c3  c2 vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output stage, wider pmos for the rising edge that starts evaluation
XN4 out c3 vss  vss  sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XP4 out c3 vddd vddd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

.ends clock_buffer
