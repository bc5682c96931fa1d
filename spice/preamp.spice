* =============================================================================
* preamp.spice     Array preamplifier quad on one tap pair
* =============================================================================
* outp - outn = gm*RL*(Vd - (tp - tn)), so the output crosses zero exactly at
* the tap pair's threshold and the input common mode cancels.

.subckt preamp vdda vss inp inn tp tn nbias outp outn

* loads
* 5.4 kohm at w 2.5 l 40: 77 uA drops 0.42 V and gm*RL stays at 3.2 to 3.4
* over corners, since the tails follow the constant-gm bias current. The area holds
* the load mismatch to 0.3 mV at the input.
XRL1 vdda outp vss sky130_fd_pr__res_high_po w=2.5 l=40
XRL2 vdda outn vss sky130_fd_pr__res_high_po w=2.5 l=40

* input pair against the top tap
* W 40 L 1 lvt in eight fingers, 1 uA/um, gm/ID 18 at tt. WL of 40 um2 gives
* about 1.3 mV of quad offset. Low Vt keeps the tails saturated with both
* gates at 0.85 V. Larger gates would load the ladder taps and the input
* further, which the input_settling bench holds.
XM1 outn inp  s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=46.32 ps=57.9
XM2 outp tp   s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=46.32 ps=57.9

* input pair against the bottom tap
XM3 outn tn   s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=46.32 ps=57.9
XM4 outp inn  s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=46.32 ps=57.9

* tails, 77 uA each at tt
* four W 12.5 units of the bias diode, gm/ID 15, Vdsat 0.11 V, so the tail
* stays saturated with both gates at 0.85 V
XMT1 s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMT2 s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* wire loads
* 106 um of met1 at 0.3 um, 0.0889 fF/um: Floorplan of the core, net preamp/outp (kit Magic tech file)
cw_outp outp vss 9.4f
* 106 um of met1 at 0.3 um, 0.0889 fF/um: Floorplan of the core, net preamp/outn (kit Magic tech file)
cw_outn outn vss 9.4f
.ends preamp
