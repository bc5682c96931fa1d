* =============================================================================
* comp_coarse.spice     Coarse comparator on one array output
* =============================================================================

.subckt comp_coarse vdda vddd vss inp inn clk nbias out outb

* =============================================================================
* Preamplifier
* =============================================================================

* loads
* 19 kohm: 10 uA a side, gain near 3. A coarse threshold may sit up to
* 4 LSB off, so offset and bandwidth are relaxed here.
XRP vdda on vss sky130_fd_pr__res_high_po w=1 l=58
XRN vdda op vss sky130_fd_pr__res_high_po w=1 l=58

* input pair, regular Vt, on a tail of two comparator diode widths
XMA1 on inp sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 op inn sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA  sa nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* delay match
* The coarse path skips the folders and the fold-line gates, so its
* preamplifier outputs carry W 1.2 L 2 gate capacitors that add their delay.
* The remaining skew is 0.13 to 0.14 ns over the corners in stage_ac,
* within the fold correction at high slew, and never negative.
XCP vss op vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=3.98 ps=3.98
XCN vss on vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=3.98 ps=3.98

* wire to the latch
* 26 um of met1 at 0.3 um, 0.0889 fF/um: Floorplan of the core, net comp_coarse/op (kit Magic tech file)
cw_op op vss 2.3f
* 26 um of met1 at 0.3 um, 0.0889 fF/um: Floorplan of the core, net comp_coarse/on (kit Magic tech file)
cw_on on vss 2.3f

* =============================================================================
* StrongARM latch
* =============================================================================

* clock switch
XS0  st clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, regular Vt, half the fine comparators' latch width: the coarse
* thresholds need only stay inside the fold correction
XS1  dp op st vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2  dn on st vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos cross pair
XS3  lp ln dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4  ln lp dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos cross pair, no measurable offset weight
XS5  lp ln vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS6  ln lp vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
XS7  lp clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XS8  ln clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XS9  dp clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XS10 dn clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* =============================================================================
* SR latch
* =============================================================================

* Buffer lp and ln before the NAND pair. A NAND input's gate capacitance
* depends on the latch state, and on lp and ln directly it repeated the
* previous decision against a 0.1 LSB input.
XI1 lpi lp  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2 lpi lp  vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI3 lni ln  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI4 lni ln  vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI5 lpb lpi vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI6 lpb lpi vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XI7 lnb lni vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI8 lnb lni vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* NAND pair
XL1 out  lpb  vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2 out  outb vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3 out  lpb  xp   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4 xp   outb vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5 outb lnb  vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL6 outb out  vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL7 outb lnb  xn   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL8 xn   out  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comp_coarse
