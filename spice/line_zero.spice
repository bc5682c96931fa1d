* =============================================================================
* line_zero.spice     Series and zero gates of the fold lines
* =============================================================================
* The lines sit near 1.56 to 1.67 V, where the nfet of a gate is nearly off
* at ss_cold and the pfet carries the signal. Low-Vt pfets hold the series
* resistance within 10 % over corners, where that of a regular-Vt pfet
* doubles from ff_hot to ss_cold. The series gates are sized for the highest
* folder pole in stage_ac at ss_cold with 0.9 kohm folder loads and W 30
* folding pairs (249 MHz at W 16, 241 at W 8 and 243 at W 24): the resistance charges the forty
* comparator unit gates behind it, and the gate's own capacitance loads the
* folder output.

.subckt line_zero vdda vddd vss ap_f an_f bp_f bn_f zero ap an bp bn

* select inverter
XIP zerob zero vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN zerob zero vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Series gates
* -----------------------------------------------------------------------------
* an and bn open while zero is high, ap and bp always on as their match
XAPp  ap vss   ap_f vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XAPn  ap vddd  ap_f vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XANp  an zero  an_f vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XANn  an zerob an_f vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBPp  bp vss   bp_f vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XBPn  bp vddd  bp_f vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBNp  bn zero  bn_f vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XBNn  bn zerob bn_f vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* -----------------------------------------------------------------------------
* Zero gates
* -----------------------------------------------------------------------------
* While zero is high, an is driven from ap_f through a gate of the series
* gates' size, so an and ap see the same source and the same impedance and
* the latches' kickback moves them alike (W 1 shorting gates between an and
* ap left an at a higher impedance and gave comparators 0 to 4 a false trim
* of 2 to 3 steps, design note 55). An always-off dummy of the same size
* from ap to an_f gives both lines and both folder outputs the same
* junctions. Folder B's lines alike.
XZAp  an zerob ap_f vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XZAn  an zero  ap_f vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDAp  ap vdda  an_f vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XDAn  ap vss   an_f vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XZBp  bn zerob bp_f vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XZBn  bn zero  bp_f vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDBp  bp vdda  bn_f vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XDBn  bp vss   bn_f vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire between the gates, both sides of each line alike
* 11 um of met1 at 0.3 um, 0.0889 fF/um: Floorplan of the core, net line_zero/ap (kit Magic tech file)
cw_ap ap vss 0.9f
* 11 um of met1 at 0.3 um, 0.0889 fF/um: Floorplan of the core, net line_zero/an (kit Magic tech file)
cw_an an vss 0.9f
* 11 um of met1 at 0.3 um, 0.0889 fF/um: Floorplan of the core, net line_zero/bp (kit Magic tech file)
cw_bp bp vss 0.9f
* 11 um of met1 at 0.3 um, 0.0889 fF/um: Floorplan of the core, net line_zero/bn (kit Magic tech file)
cw_bn bn vss 0.9f
* 42 um of met1 at 0.3 um, 0.0889 fF/um: Floorplan of the core, net line_zero/zero (kit Magic tech file)
cw_zero zero vss 3.8f
.ends line_zero
