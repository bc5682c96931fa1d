* =============================================================================
* bias.spice     Tail bias lines from the bench currents
* =============================================================================
.subckt bias vdda vss ibf ibp itrim nbias_pre nbias_a nbias_b nbias_cmp

* array tails, ibp = 15 uA
* one 10 um unit, gm/ID 15 at L 1; the tails use four
XMP ibp ibp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRFP ibp nbias_pre vss sky130_fd_pr__res_high_po w=1 l=60
XCFP vss nbias_pre vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folder A tails, ibf = 20 uA
* two 4 um units; a folder tail uses four
XMF ibf ibf vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRFA ibf nbias_a vss sky130_fd_pr__res_high_po w=1 l=60
XCFA vss nbias_a vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pmos reference, 20 uA
* gm/ID 10 at L 1, 1.25 uA/um
XMFM pbias ibf vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPD pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* folder B tails: 96 % of folder A, the trim DAC adds 0 to 7.5 %
XMPB nbraw pbias vdda vdda sky130_fd_pr__pfet_01v8 w=15.36 l=1 ad=4.45 as=4.45 pd=31.3 ps=31.3
XMB nbraw nbraw vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xitrim itrim nbraw vss sky130_fd_pr__res_high_po w=4 l=1
XRFB nbraw nbias_b vss sky130_fd_pr__res_high_po w=1 l=60
XCFB vss nbias_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* comparator tails, 10 uA into a 2 um unit
XMPC ncraw pbias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC ncraw ncraw vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRFC ncraw nbias_cmp vss sky130_fd_pr__res_high_po w=1 l=60
XCFC vss nbias_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bias
