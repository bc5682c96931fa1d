* =============================================================================
* comp_weighted.spice     Weighted two-pair preamplifier and latches
* =============================================================================

.subckt comp_weighted vdda vddd vss ap an bp bn clk nbias out outb trim sp sn

* =============================================================================
* Preamplifier
* =============================================================================

* loads, one w 2 l 24 segment a side, about 4.1 kohm
XRP vdda on vss sky130_fd_pr__res_high_po w=2 l=24
XRN vdda op vss sky130_fd_pr__res_high_po w=2 l=24

* Both pairs are built from one unit: a W 0.7 L 0.7 regular-Vt device on each
* side and a W 7.6 L 1 tail of 19 uA on nbias. The unit is half the gate
* area of the W 1 L 1 unit that held the offset untrimmed, since the start-up
* trim now removes the offset. Its gates are most of the fold lines' load, so
* the smaller unit raises the folder pole. W/L of 1 keeps the gm, and the
* untrimmed offset of about 4.5 mV sigma stays within the trim's reach. The gm ratio of the two pairs
* is then the ratio of their unit counts at every corner. Each unit is one
* instance, as the layout draws it.

* pair a, large, 7 units
XMA1_0 on ap sa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMA1_1 on ap sa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMA1_2 on ap sa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMA1_3 on ap sa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMA1_4 on ap sa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMA1_5 on ap sa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMA1_6 on ap sa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMA2_0 op an sa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMA2_1 op an sa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMA2_2 op an sa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMA2_3 op an sa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMA2_4 op an sa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMA2_5 op an sa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMA2_6 op an sa vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XTA_0 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.2 as=2.2 pd=15.78 ps=15.78
XTA_1 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.2 as=2.2 pd=15.78 ps=15.78
XTA_2 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.2 as=2.2 pd=15.78 ps=15.78
XTA_3 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.2 as=2.2 pd=15.78 ps=15.78
XTA_4 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.2 as=2.2 pd=15.78 ps=15.78
XTA_5 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.2 as=2.2 pd=15.78 ps=15.78
XTA_6 sa nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.2 as=2.2 pd=15.78 ps=15.78

* pair b, small, 3 units
XMB1_0 on bp sb vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMB1_1 on bp sb vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMB1_2 on bp sb vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMB2_0 op bn sb vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMB2_1 op bn sb vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMB2_2 op bn sb vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 ad=0.203 as=0.203 pd=1.98 ps=1.98
XTB_0 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.2 as=2.2 pd=15.78 ps=15.78
XTB_1 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.2 as=2.2 pd=15.78 ps=15.78
XTB_2 sb nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=1 ad=2.2 as=2.2 pd=15.78 ps=15.78

* sign cascodes of the offset trim
* Only their drains touch op and on, so the trim wire and the DAC stay off
* the preamplifier outputs. Minimum width for the least drain capacitance.
* L 0.52 lets the drawn gate and drain stubs share one channel, and the
* source still sits near 0.6 V at ss_cold under the full 31-unit sink.
XTP op sp trim vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTN on sn trim vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* =============================================================================
* StrongARM latch
* =============================================================================

* clock switch
XS0  st clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, regular Vt for matching: 3.4 mV of pair offset, about 1.2 mV
* at the preamplifier input
XS1  dp op st vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS2  dn on st vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The nmos cross pair moves the threshold by 0.17 mV per mV of its own
* mismatch, nearly as much as the input pair, so it is sized for offset too.
XS3  lp ln dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4  ln lp dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos cross pair, no measurable offset weight
XS5  lp ln vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6  ln lp vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
