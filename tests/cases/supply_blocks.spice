* =============================================================================
* supply_blocks.spice     Small core for the supply current walk
* =============================================================================
.subckt spanfold_core vdda vddd vss inp ibias clk
cw_inp inp vss 60f
Xp0 vdda vss inp pre_out preamp
Xbias vdda vss ibias bias
Xclk vddd vss clk clk_i clock_buffer
Xf0 vdda vddd vss pre_out clk_i comp_equal
.ends

.subckt preamp vdda vss inp out
XRL1 vdda out vss sky130_fd_pr__res_high_po w=2.5 l=40
XRL2 outb vdda vss sky130_fd_pr__res_high_po w=2.5 l=40
XM1 out inp s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
XM2 outb inp s vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
.ends

.subckt bias vdda vss ibias
XI1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
XPG pg pg vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2
XCAP vdda pg vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10
.ends

.subckt clock_buffer vddd vss in out
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 mid in vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xinv mid out vddd vss inverter
.ends

.subckt inverter in out vdd vss
XN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP vdd in out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends

* extracted form: numbered devices, drain and source in either order
.subckt comp_equal vdda vddd vss in clk
X0 vddd clk dp vddd sky130_fd_pr__pfet_01v8 ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=0.15
X1 vdda on vss sky130_fd_pr__res_high_po w=2 l=24
X2 on in sa vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 vdda on 1.2f
.ends
