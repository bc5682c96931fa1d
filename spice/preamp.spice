* =============================================================================
* preamp.spice     Array preamplifier quad on one tap pair
* =============================================================================
* outp - outn = gm*RL*(Vd - (tp - tn)), so the output crosses zero exactly at
* the tap pair's threshold and the input common mode cancels.

.subckt preamp vdda vss inp inn tp tn nbias outp outn
+ params: rl_w=2.5 rl_l=40

* loads
* 7.3 kohm at w 2 l 44: gm*RL near 3.9 at tt. The area keeps the load
* mismatch near 0.3 mV at the input.
XRL1 vdda outp vss sky130_fd_pr__res_high_po w={rl_w} l={rl_l}
XRL2 vdda outn vss sky130_fd_pr__res_high_po w={rl_w} l={rl_l}

* input pair against the top tap
* W 24 L 1 lvt in four fingers, 1.25 uA/um, gm/ID 17.5. WL of 24 um2 gives
* about 2 mV of quad offset; larger gates would add input capacitance that
* swings with the signal.
XM1 outn inp  s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=46.32 ps=57.9
XM2 outp tp   s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=46.32 ps=57.9

* input pair against the bottom tap
XM3 outn tn   s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=46.32 ps=57.9
XM4 outp inn  s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=46.32 ps=57.9

* tails, 60 uA each
* four 10 um units of the bias diode (15 uA), gm/ID 15, Vdsat 0.13 V, so the
* tail stays saturated with the input at 0.85 V at ss_cold
XMT1 s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMT2 s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* wire loads
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends preamp
