* =============================================================================
* bias.spice     Tail bias lines from the bias current
* =============================================================================
.subckt bias vdda vss ibias itref nbias_pre nbias_a nbias_t nbias_cmp

* -----------------------------------------------------------------------------
* Reference
* -----------------------------------------------------------------------------
* ibias is a constant-gm current from the chip's bias generator (PTAT over
* res_high_po), so every tail mirrored from pg holds gm*R of its stage over
* corners. Long devices keep the mirror ratios within 1 %.
XI1  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XI2  pg    ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPG2 pg    pg    vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* -----------------------------------------------------------------------------
* Array tails
* -----------------------------------------------------------------------------
* 20 uA into a W 12.5 L 1 diode; the W 50 tails carry 77 uA
XPP  npraw pg vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP  npraw npraw vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.63 as=3.63 pd=25.58 ps=25.58
XRFP npraw nbias_pre vss sky130_fd_pr__res_high_po w=1 l=60
XCFP vss nbias_pre vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* -----------------------------------------------------------------------------
* Folder tails
* -----------------------------------------------------------------------------
* 30 uA into the diode of a half-tail, whose L 8 keeps the tails matched
* in strong inversion. Folder A's tails and folder B's main tails (W 7.6,
* 76 %) share this line.
XPA  naraw pg vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMA  naraw naraw vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRFA naraw nbias_a vss sky130_fd_pr__res_high_po w=1 l=60
XCFA vss nbias_a vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Folder B trim line. Each of folder B's 18 half-tails carries a W 2 L 4
* trim device, and this W 36 L 4 diode carries their total: a 43.2 uA base
* (8 %) plus the DAC's 0 to 15 steps of 10.8 uA, so a step moves folder
* B by 2 % and code 1000 matches folder A. The line has no filter, and the
* base keeps the diode's gm up, so a trim step settles in a few ns.
XPT  nbias_t pg vdda vdda sky130_fd_pr__pfet_01v8 w=21.6 l=2 nf=2 ad=3.13 as=6.26 pd=22.18 ps=44.36
XMT  nbias_t nbias_t vss vss sky130_fd_pr__nfet_01v8 w=36 l=4 nf=18 ad=5.22 as=5.8 pd=41.2 ps=45.8

* trim DAC reference, 21.6 uA out of its four-unit diode (2.16 times XMC)
XMR  itref ncraw vss vss sky130_fd_pr__nfet_01v8 w=8.64 l=1 ad=2.51 as=2.51 pd=17.86 ps=17.86

* -----------------------------------------------------------------------------
* Comparator tails
* -----------------------------------------------------------------------------
* 10 uA into a W 4 diode; a comparator tail unit of W 7.6 carries 19 uA
XPC  ncraw pg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC  ncraw ncraw vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRFC ncraw nbias_cmp vss sky130_fd_pr__res_high_po w=1 l=60
XCFC vss nbias_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bias
