* =============================================================================
* bias.spice     Constant-gm reference and tail bias lines
* =============================================================================
.subckt bias vdda vss ibf ibp itrim nbias_pre nbias_a nbias_b nbias_cmp
+ params: rb_l=17

* -----------------------------------------------------------------------------
* Constant-gm core
* -----------------------------------------------------------------------------
* The loop sets gm of XG1 to a fixed multiple of 1/R of XRB, so every tail
* mirrored from it holds gm*R of its stage over corners. XG1 runs at the
* array and folding devices' current density (1 uA/um at L 1), so their gm
* follows XG1's. ibp injects a start-up current into ng1, so the loop never
* rests at zero current.
XG1  ng1 ng1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=22 ps=33
XG2  pg  ng1 sg2 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=16 ad=11.6 as=13.05 pd=88 ps=99
XRB  sg2 vss vss sky130_fd_pr__res_high_po w=2 l={rb_l}
XPG1 ng1 pg vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPG2 pg  pg vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Rstart ibp ng1 1

* bench current of the earlier bias, terminated
XMX  ibf ibf vss vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* -----------------------------------------------------------------------------
* Array tails
* -----------------------------------------------------------------------------
* 20 uA into a W 12.5 L 1 diode; the 80 uA tails are W 50
XPP  npraw pg vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP  npraw npraw vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=1 ad=3.63 as=3.63 pd=25.58 ps=25.58
XRFP npraw nbias_pre vss sky130_fd_pr__res_high_po w=1 l=60
XCFP vss nbias_pre vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* -----------------------------------------------------------------------------
* Folder tails
* -----------------------------------------------------------------------------
* folder A, 30 uA into the diode of a half-tail
XPA  naraw pg vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
XMA  naraw naraw vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRFA naraw nbias_a vss sky130_fd_pr__res_high_po w=1 l=60
XCFA vss nbias_a vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folder B: 96 % of folder A, the trim DAC adds 0 to 7.5 %
XPB  nbraw pg vdda vdda sky130_fd_pr__pfet_01v8 w=14.4 l=2 ad=4.18 as=4.18 pd=29.38 ps=29.38
XMB  nbraw nbraw vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xitrim itrim nbraw vss sky130_fd_pr__res_high_po w=4 l=1
XRFB nbraw nbias_b vss sky130_fd_pr__res_high_po w=1 l=60
XCFB vss nbias_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* -----------------------------------------------------------------------------
* Comparator tails
* -----------------------------------------------------------------------------
* 10 uA into a W 4 unit; a 12.5 uA tail unit is W 5
XPC  ncraw pg vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMC  ncraw ncraw vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRFC ncraw nbias_cmp vss sky130_fd_pr__res_high_po w=1 l=60
XCFC vss nbias_cmp vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bias
