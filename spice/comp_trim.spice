* =============================================================================
* comp_trim.spice     Sign and 5-bit current sink of one comparator trim
* =============================================================================
* A unit is two W 2 L 9 devices in series on the comparator tail bias, about
* 11 % more than the L 10 unit that served the W 1 L 1 comparator units.
* 31 steps must reach 3.5 sigma of the untrimmed offset of the W 0.7 L 0.7
* units (4.3 mV sigma at ss_cold), and the largest step must stay under
* 0.85 mV at ff_hot. W 2 holds the spread over corners to
* 1.54 times, where a W 1 unit spreads 1.8 times.

.subckt comp_trim vdda vddd vss nbias trim sp sn t5 t4 t3 t2 t1 t0

* -----------------------------------------------------------------------------
* Sign
* -----------------------------------------------------------------------------
* t5 high puts the sink on op (sp high), low on on (sn high)
XSNP sn t5 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNN sn t5 vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSPP sp sn vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPN sp sn vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* -----------------------------------------------------------------------------
* Bit inverters
* -----------------------------------------------------------------------------
XIP4 bar4 t4 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4 bar4 t4 vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP3 bar3 t3 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3 bar3 t3 vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2 bar2 t2 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 bar2 t2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1 bar1 t1 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 bar1 t1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP0 bar0 t0 vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 bar0 t0 vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* -----------------------------------------------------------------------------
* Steering switches
* -----------------------------------------------------------------------------
* A set bit takes its units to trim, a clear one dumps them into vdda, so no
* unit ever turns off and the bias line sees the same load at every code.
XS4a trim t4   u4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4b vdda bar4 u4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3a trim t3   u3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3b vdda bar3 u3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2a trim t2   u2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2b vdda bar2 u2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1a trim t1   u1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS1b vdda bar1 u1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0a trim t0   u0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS0b vdda bar0 u0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Units
* -----------------------------------------------------------------------------
* bit k has 2^k units
XU4_0a u4 nbias m4_0 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_0b m4_0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_1a u4 nbias m4_1 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_1b m4_1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_2a u4 nbias m4_2 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_2b m4_2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_3a u4 nbias m4_3 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_3b m4_3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_4a u4 nbias m4_4 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_4b m4_4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_5a u4 nbias m4_5 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_5b m4_5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_6a u4 nbias m4_6 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_6b m4_6 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_7a u4 nbias m4_7 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_7b m4_7 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_8a u4 nbias m4_8 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_8b m4_8 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_9a u4 nbias m4_9 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_9b m4_9 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_10a u4 nbias m4_10 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_10b m4_10 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_11a u4 nbias m4_11 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_11b m4_11 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_12a u4 nbias m4_12 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_12b m4_12 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_13a u4 nbias m4_13 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_13b m4_13 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_14a u4 nbias m4_14 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_14b m4_14 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_15a u4 nbias m4_15 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4_15b m4_15 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58

XU3_0a u3 nbias m3_0 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_0b m3_0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_1a u3 nbias m3_1 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_1b m3_1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_2a u3 nbias m3_2 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_2b m3_2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_3a u3 nbias m3_3 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_3b m3_3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_4a u3 nbias m3_4 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_4b m3_4 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_5a u3 nbias m3_5 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_5b m3_5 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_6a u3 nbias m3_6 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_6b m3_6 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_7a u3 nbias m3_7 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_7b m3_7 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58

XU2_0a u2 nbias m2_0 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_0b m2_0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_1a u2 nbias m2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_1b m2_1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_2a u2 nbias m2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_2b m2_2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_3a u2 nbias m2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_3b m2_3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58

XU1_0a u1 nbias m1_0 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1_0b m1_0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1_1a u1 nbias m1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1_1b m1_1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58

XU0_0a u0 nbias m0_0 vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU0_0b m0_0 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Dummies
* -----------------------------------------------------------------------------
* One dummy unit row at each end of the drawn column, both devices and their
* middle on vss. Their gates stay on the nbias plates, so they are real loads.
XD0a vss nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD0b vss nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1a vss nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1b vss nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends comp_trim
