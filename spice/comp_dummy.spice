* =============================================================================
* comp_dummy.spice     Array output load where no coarse comparator hangs
* =============================================================================
* The input pairs and tails of comp_equal, biased alike so their gate
* capacitance matches, with the drains on vdda.

.subckt comp_dummy vdda vss inp inn nbias
XMA1 vdda inp sa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 vdda inn sa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTA  sa nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB1 vdda inp sb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 vdda inn sb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTB  sb nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends comp_dummy
