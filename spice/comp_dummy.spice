* =============================================================================
* comp_dummy.spice     Array output load where no coarse comparator hangs
* =============================================================================
* The input pair and tail of comp_coarse, biased alike so their gate
* capacitance matches, with the drains on vdda.

.subckt comp_dummy vdda vss inp inn nbias
XMA1 vdda inp sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 vdda inn sa vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTA  sa nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends comp_dummy
