* comp_weighted.spice
* =============================================================================
* comp_weighted.spice     Weighted two-pair preamplifier and latches
* =============================================================================

.subckt comp_weighted vdda vddd vss ap an bp bn clk nbias out outb

* Pair a has three units and pair b one, out of the four of comp_equal.
* Both pairs are built from the same input and tail fingers, so they run at
* the same current density and the gm ratio of b to a is 1/3 at every corner.

* =============================================================================
* Preamplifier
* =============================================================================

* loads, as in comp_equal
XRP1 vdda rp1 vss sky130_fd_pr__res_high_po w=1 l=11
XRP2 rp1  on  vss sky130_fd_pr__res_high_po w=1 l=11
XRN1 vdda rn1 vss sky130_fd_pr__res_high_po w=1 l=11
XRN2 rn1  op  vss sky130_fd_pr__res_high_po w=1 l=11

* pair a, large: three 2 um units a side, each two 1 um fingers
XMA1_1 on ap sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1_2 on ap sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1_3 on ap sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1_4 on ap sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1_5 on ap sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1_6 on ap sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2_1 op an sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2_2 op an sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2_3 op an sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2_4 op an sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2_5 op an sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2_6 op an sa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* three 3 um tail units, 43 uA, each two 1.5 um fingers
XTA_1 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTA_2 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTA_3 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTA_4 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTA_5 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTA_6 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* pair b, small: one unit a side
XMB1_1 on bp sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1_2 on bp sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2_1 op bn sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2_2 op bn sb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTB_1 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XTB_2 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* =============================================================================
* StrongARM latch
* =============================================================================

* clock switch
XS0  st clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 4.9 mV of pair offset, 1.3 mV at the preamplifier input
XS1  dp op st vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2  dn on st vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* The nmos cross pair moves the threshold by 0.17 mV per mV of its own
* mismatch, nearly as much as the input pair, so it is sized for offset too.
XS3  lp ln dp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4  ln lp dn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

.ends comp_weighted
