* =============================================================================
* preamp.spice     Array preamplifier quad on one tap pair
* =============================================================================
* outp - outn = gm*RL*(Vd - (tp - tn)), so the output crosses zero exactly at
* the tap pair's threshold and the input common mode cancels.

.subckt preamp vdda vss inp inn tp tn nbias outp outn

* loads
* 7 kohm (w=1 l=20.3): gm*RL = 3.2 at tt (2.6 at ff_hot, 3.9 at ss_cold),
* 40 mV/LSB at the folder gates, so a folding pair is fully switched well
* before its neighbour's crossing 8 LSB away
XRL1 vdda outp vss sky130_fd_pr__res_high_po w=1 l=20.3
XRL2 vdda outn vss sky130_fd_pr__res_high_po w=1 l=20.3

* input pair against the top tap
* gm/ID 16 at L 0.5 and 2.5 uA/um; WL 6 um2 for the offset budget
XM1 outn inp  s1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2 outp tp   s1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input pair against the bottom tap
XM3 outn tn   s2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4 outp inn  s2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tails, 60 uA each
* four 10 um units of the bias diode (15 uA), gm/ID 15, Vdsat 0.13 V, so the
* tail stays saturated with the input at 0.85 V at ss_cold
XMT1 s1 nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMT2 s2 nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* wire loads
cw_outp outp vss 8f
cw_outn outn vss 8f
.ends preamp
