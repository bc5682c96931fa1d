* =============================================================================
* bias.spice     Tail bias lines from the bench currents
* =============================================================================
.subckt bias vdda vss ibf ibp itrim nbias_pre nbias_a nbias_b nbias_cmp

* array tails, ibp = 15 uA
* one 10 um unit, gm/ID 15 at L 1; the tails use four
XMP ibp ibp vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRFP ibp nbias_pre vss sky130_fd_pr__res_high_po w=1 l=60
XCFP vss nbias_pre vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folder reference, ibf = 20 uA, mirrored once into a pmos diode
XMF  ibf ibf vss vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFM pbias ibf vss vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPD pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Folder A and B diodes both hang on pmos mirrors of pbias, so their
* currents differ only by the mirror ratio and not by an extra mirror.
* folder A tails, 20 uA
XMPA naraw pbias vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMA  naraw naraw vss vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRFA naraw nbias_a vss sky130_fd_pr__res_high_po w=1 l=60
XCFA vss nbias_a vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folder B tails: 96 % of folder A, the trim DAC adds 0 to 7.5 %
XMPB nbraw pbias vdda vdda sky130_fd_pr__pfet_01v8 w=15.36 l=1 ad=4.45 as=4.45 pd=31.3 ps=31.3
XMB nbraw nbraw vss vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xitrim itrim nbraw vss sky130_fd_pr__res_high_po w=4 l=1
XRFB nbraw nbias_b vss sky130_fd_pr__res_high_po w=1 l=60
XCFB vss nbias_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* comparator tails, 10 uA into a W 4 unit; a 12.5 uA tail unit is W 5
XMPC ncraw pbias vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC ncraw ncraw vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRFC ncraw nbias_cmp vss sky130_fd_pr__res_high_po w=1 l=60
XCFC vss nbias_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bias
