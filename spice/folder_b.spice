* =============================================================================
* folder_b.spice     Folding amplifier B, eight pairs and balance pair
* =============================================================================
* Eight alternating pairs on P4 to P60 leave no net current when saturated, so
* a ninth pair adds the missing half-scale current. A replica array quad, held
* at its positive limit, drives its gates (balp, baln), so its bias matches a
* saturated folding pair's and B carries no offset from it. The pair also gives
* B the same load current, common mode and output capacitance as A. B then
* sits at its negative peak beyond either end.

.subckt folder_b vdda vss p4p p4n p12p p12n p20p p20n p28p p28n p36p p36n p44p p44n
+ p52p p52n p60p p60n balp baln nbias ntrim outp outn

* loads
* 0.7 kohm at w 16 l 33.4: 260 uA of common-mode current drops 0.19 V at tt,
* so the fold lines sit at 1.56 to 1.67 V over corners. The load sets the
* folder output pole with the comparator gates. At 0.7 kohm in place of the
* 1.8 kohm that held the offset untrimmed, the pole carries a 25 MHz input
* (10 to 11 mV/LSB of folded slope). The drop times the load mismatch is an
* offset of the folded signal, and at w 8 l 16.7 it took folder B to 3.14 mV
* sigma at its input (ff_hot), so the area is four times that.
XRL1 vdda outp vss sky130_fd_pr__res_high_po w=16 l=33.4
XRL2 vdda outn vss sky130_fd_pr__res_high_po w=16 l=33.4

* folding pairs
* W 20 L 1 lvt in four fingers at 29 uA a side, gm/ID about 15.5, about
* 2 mV of pair offset, which the array gain divides by 3.4. W 30 gave less
* offset, but its gates loaded the array outputs and its drains the folder
* outputs. Each side has its own
* tail, W 10 L 8 in strong inversion so that a saturated pair's current
* matches its neighbours' to 0.2 %. A 0.7 kohm res_high_po joins the
* sources, so a pair switches fully within about 4 LSB of its crossing.
* Folder B's tails are W 7.6 (76 %) on folder A's line, and each carries a
* W 2 L 4 trim device on ntrim that adds 8 to 38 % in steps of 2 % (code
* 0000 to 1111), so folder B matches folder A at code 1000 and the search
* reaches -16 to +14 % (a 1 % step reached about one comparator trim step
* at threshold 34, design note 55). The trim device's area holds
* its share of a half-tail's mismatch near 0.4 % at twice the old current.

* pair on P4, sign +
XM4a outn p4p s4a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM4b outp p4n s4b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR4 s4a s4b vss sky130_fd_pr__res_high_po w=1 l=1
XT4a s4a nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ4a s4a ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4b s4b nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ4b s4b ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair on P12, sign -
XM12a outp p12p s12a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM12b outn p12n s12b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR12 s12a s12b vss sky130_fd_pr__res_high_po w=1 l=1
XT12a s12a nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ12a s12a ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT12b s12b nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ12b s12b ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair on P20, sign +
XM20a outn p20p s20a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM20b outp p20n s20b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR20 s20a s20b vss sky130_fd_pr__res_high_po w=1 l=1
XT20a s20a nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ20a s20a ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT20b s20b nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ20b s20b ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair on P28, sign -
XM28a outp p28p s28a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM28b outn p28n s28b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR28 s28a s28b vss sky130_fd_pr__res_high_po w=1 l=1
XT28a s28a nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ28a s28a ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT28b s28b nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ28b s28b ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair on P36, sign +
XM36a outn p36p s36a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM36b outp p36n s36b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR36 s36a s36b vss sky130_fd_pr__res_high_po w=1 l=1
XT36a s36a nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ36a s36a ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT36b s36b nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ36b s36b ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair on P44, sign -
XM44a outp p44p s44a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM44b outn p44n s44b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR44 s44a s44b vss sky130_fd_pr__res_high_po w=1 l=1
XT44a s44a nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ44a s44a ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT44b s44b nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ44b s44b ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair on P52, sign +
XM52a outn p52p s52a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM52b outp p52n s52b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR52 s52a s52b vss sky130_fd_pr__res_high_po w=1 l=1
XT52a s52a nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ52a s52a ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT52b s52b nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ52b s52b ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair on P60, sign -
XM60a outp p60p s60a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM60b outn p60n s60b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR60 s60a s60b vss sky130_fd_pr__res_high_po w=1 l=1
XT60a s60a nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ60a s60a ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT60b s60b nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQ60b s60b ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* balance pair, held at its negative limit
XMbala outn baln sbala vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XMbalb outp balp sbalb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XRbal sbala sbalb vss sky130_fd_pr__res_high_po w=1 l=1
XTbala sbala nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQbala sbala ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTbalb sbalb nbias vss vss sky130_fd_pr__nfet_01v8 w=7.6 l=8 ad=2.2 as=2.2 pd=15.78 ps=15.78
XQbalb sbalb ntrim vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
* 468 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net folder_b/outp (kit Magic tech file)
cw_outp outp vss 40.7f
* 468 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net folder_b/outn (kit Magic tech file)
cw_outn outn vss 40.7f
.ends folder_b
