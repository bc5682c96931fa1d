* =============================================================================
* folder_a.spice     Folding amplifier A, nine pairs on P0 to P64
* =============================================================================
* Pairs alternate in sign, so saturated pairs cancel two by two and A crosses
* zero at k = 0, 8 ... 64. An odd count leaves one tail's worth of current in
* the output everywhere, with no balance pair.

.subckt folder_a vdda vss p0p p0n p8p p8n p16p p16n p24p p24n p32p p32n p40p p40n
+ p48p p48n p56p p56n p64p p64n nbias outp outn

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

* pair on P0, sign +
XM0a outn p0p s0a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM0b outp p0n s0b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR0 s0a s0b vss sky130_fd_pr__res_high_po w=1 l=1
XT0a s0a nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT0b s0b nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair on P8, sign -
XM8a outp p8p s8a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM8b outn p8n s8b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR8 s8a s8b vss sky130_fd_pr__res_high_po w=1 l=1
XT8a s8a nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT8b s8b nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair on P16, sign +
XM16a outn p16p s16a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM16b outp p16n s16b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR16 s16a s16b vss sky130_fd_pr__res_high_po w=1 l=1
XT16a s16a nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT16b s16b nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair on P24, sign -
XM24a outp p24p s24a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM24b outn p24n s24b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR24 s24a s24b vss sky130_fd_pr__res_high_po w=1 l=1
XT24a s24a nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT24b s24b nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair on P32, sign +
XM32a outn p32p s32a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM32b outp p32n s32b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR32 s32a s32b vss sky130_fd_pr__res_high_po w=1 l=1
XT32a s32a nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT32b s32b nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair on P40, sign -
XM40a outp p40p s40a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM40b outn p40n s40b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR40 s40a s40b vss sky130_fd_pr__res_high_po w=1 l=1
XT40a s40a nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT40b s40b nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair on P48, sign +
XM48a outn p48p s48a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM48b outp p48n s48b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR48 s48a s48b vss sky130_fd_pr__res_high_po w=1 l=1
XT48a s48a nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT48b s48b nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair on P56, sign -
XM56a outp p56p s56a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM56b outn p56n s56b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR56 s56a s56b vss sky130_fd_pr__res_high_po w=1 l=1
XT56a s56a nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT56b s56b nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair on P64, sign +
XM64a outn p64p s64a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XM64b outp p64n s64b vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=23.16 ps=34.74
XR64 s64a s64b vss sky130_fd_pr__res_high_po w=1 l=1
XT64a s64a nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT64b s64b nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire loads
* 469 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net folder_a/outp (kit Magic tech file)
cw_outp outp vss 40.7f
* 469 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net folder_a/outn (kit Magic tech file)
cw_outn outn vss 40.7f
.ends folder_a
