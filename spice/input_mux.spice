* =============================================================================
* input_mux.spice     Input and calibration transmission gates
* =============================================================================
* Sized at 1.7 V and -40 C, where near 0.95 V neither device has much
* overdrive. Low-Vt devices on both sides for that reason.

.subckt input_mux vdda vddd vss vinp vinn t34 t30 cal_en inp inn

* select inverter
XIP cal_enb cal_en vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN cal_enb cal_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* signal gates, on while cal_en is low
* W 80 and 160: at most about 50 ohm at tt and 105 ohm at ss_cold over
* 0.85 to 1.25 V, in series with the 25 ohm source. The larger array gates
* made the earlier W 40 and 80 the main input delay.
XSPn inp cal_enb vinp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=13.05 pd=87.2 ps=98.1
XSPp inp cal_en vinp vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=174.4 ps=196.2
XSNn inn cal_enb vinn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=13.05 pd=87.2 ps=98.1
XSNp inn cal_en vinn vdda sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=174.4 ps=196.2

* calibration gates to T34 and T30, threshold 34 on the core
* smaller, because the ladder tap resistance dominates
XCPn inp cal_en t34 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCPp inp cal_enb t34 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCNn inn cal_en t30 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCNp inn cal_enb t30 vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends input_mux
