* comp_weighted.spice
* =============================================================================
* comp_weighted.spice     Weighted two-pair preamplifier and latches
* =============================================================================

.subckt comp_weighted vdda vddd vss ap an bp bn clk nbias out outb
+ params: small_units=1.92

* small_units is the small pair's tail in 2 um units of the bias diode (10 uA
* each), and the large pair takes the rest of six. 1.83 gives a gm ratio of
* 0.413 at tt on the cell alone, the tangent of 22.5 degrees. In the whole
* front end the 22.5-degree crossings fall on their ideal places at tt with
* 1.92 (doc/weight_sweep.py), which is the default. Tail widths that are not
* whole units carry a narrow-width error of a few percent, which the
* simulated weight already includes.

* =============================================================================
* Preamplifier
* =============================================================================

* loads, as in comp_equal
XRP vdda on vss sky130_fd_pr__res_high_po w=1 l=22
XRN vdda op vss sky130_fd_pr__res_high_po w=1 l=22

* Input devices are scaled with their tails rather than kept identical, so
* both pairs run at the same current density and gm/ID. The gm ratio then
* follows the tail ratio at every corner, where identical devices would put
* the small pair deeper in weak inversion and let the weight drift with it.

* pair a, large
* gm/ID 17.8 at L 0.25, 3.8 uA/um, 1.32 um of gate per 10 uA of tail
XMA1 on ap sa vss sky130_fd_pr__nfet_01v8_lvt w={4*(6-small_units)/3} l=0.25 ad={4*(6-small_units)/3*0.29} as={4*(6-small_units)/3*0.29} pd={2*(4*(6-small_units)/3+0.29)} ps={2*(4*(6-small_units)/3+0.29)}
XMA2 op an sa vss sky130_fd_pr__nfet_01v8_lvt w={4*(6-small_units)/3} l=0.25 ad={4*(6-small_units)/3*0.29} as={4*(6-small_units)/3*0.29} pd={2*(4*(6-small_units)/3+0.29)} ps={2*(4*(6-small_units)/3+0.29)}
XTA  sa nbias vss vss sky130_fd_pr__nfet_01v8 w={2*(6-small_units)} l=1 ad={2*(6-small_units)*0.29} as={2*(6-small_units)*0.29} pd={2*(2*(6-small_units)+0.29)} ps={2*(2*(6-small_units)+0.29)}

* pair b, small
XMB1 on bp sb vss sky130_fd_pr__nfet_01v8_lvt w={4*small_units/3} l=0.25 ad={4*small_units/3*0.29} as={4*small_units/3*0.29} pd={2*(4*small_units/3+0.29)} ps={2*(4*small_units/3+0.29)}
XMB2 op bn sb vss sky130_fd_pr__nfet_01v8_lvt w={4*small_units/3} l=0.25 ad={4*small_units/3*0.29} as={4*small_units/3*0.29} pd={2*(4*small_units/3+0.29)} ps={2*(4*small_units/3+0.29)}
XTB  sb nbias vss vss sky130_fd_pr__nfet_01v8 w={2*small_units} l=1 ad={2*small_units*0.29} as={2*small_units*0.29} pd={2*(2*small_units+0.29)} ps={2*(2*small_units+0.29)}

* wire to the latch
cw_op op vss 2f
cw_on on vss 2f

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
