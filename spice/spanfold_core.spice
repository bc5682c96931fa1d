* =============================================================================
* spanfold_core.spice     Converter core, front end to comparator outputs
* =============================================================================
* Every digital signal crossing the core's edge passes a transistor buffer, so
* the logic's bridges never drive or load an analog block directly.

.subckt spanfold_core vdda vddd vss vinp vinn reft refb ibias clk cal_en
+ trim3 trim2 trim1 trim0 zero
+ ctrim0_5 ctrim0_4 ctrim0_3 ctrim0_2 ctrim0_1 ctrim0_0
+ ctrim1_5 ctrim1_4 ctrim1_3 ctrim1_2 ctrim1_1 ctrim1_0
+ ctrim2_5 ctrim2_4 ctrim2_3 ctrim2_2 ctrim2_1 ctrim2_0
+ ctrim3_5 ctrim3_4 ctrim3_3 ctrim3_2 ctrim3_1 ctrim3_0
+ ctrim4_5 ctrim4_4 ctrim4_3 ctrim4_2 ctrim4_1 ctrim4_0
+ ctrim5_5 ctrim5_4 ctrim5_3 ctrim5_2 ctrim5_1 ctrim5_0
+ ctrim6_5 ctrim6_4 ctrim6_3 ctrim6_2 ctrim6_1 ctrim6_0
+ ctrim7_5 ctrim7_4 ctrim7_3 ctrim7_2 ctrim7_1 ctrim7_0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0

* ---------------------------------------------------------------------------
* Bias, trim and input selection
* ---------------------------------------------------------------------------
Xbias vdda vss ibias itref nbias_pre nbias_a nbias_t nbias_cmp bias
Xtrim vdda vddd vss itref trim3_i trim2_i trim1_i trim0_i nbias_t trim_dac
Xmux vdda vddd vss vinp vinn t34 t30 cal_en_i inp inn input_mux

* bias lines
* 556 um of met3 at 1 um, 0.0944 fF/um: Floorplan of the core, net nbias_pre (kit Magic tech file)
cw_nbias_pre nbias_pre vss 52.5f
* 43 um of met3 at 1 um, 0.0944 fF/um: Floorplan of the core, net nbias_a (kit Magic tech file)
cw_nbias_a nbias_a vss 4f
* 44 um of met3 at 1 um, 0.0944 fF/um: Floorplan of the core, net nbias_t (kit Magic tech file)
cw_nbias_t nbias_t vss 4.2f
* 1250 um of met3 at 1 um, 0.0944 fF/um: Floorplan of the core, net nbias_cmp (kit Magic tech file)
cw_nbias_cmp nbias_cmp vss 118f
* 39 um of met3 at 1 um, 0.0944 fF/um: Floorplan of the core, net itref (kit Magic tech file)
cw_itref itref vss 3.7f

* ---------------------------------------------------------------------------
* Ladder and preamplifier array
* ---------------------------------------------------------------------------
Xladder reft refb vss t4 t8 t12 t16 t20 t24 t28 t30 t32 t34 t36 t40 t44 t48 t52
+ t56 t60 ladder

Xp0 vdda vss inp inn refb reft nbias_pre p0p p0n preamp
Xp4 vdda vss inp inn t4 t60 nbias_pre p4p p4n preamp
Xp8 vdda vss inp inn t8 t56 nbias_pre p8p p8n preamp
Xp12 vdda vss inp inn t12 t52 nbias_pre p12p p12n preamp
Xp16 vdda vss inp inn t16 t48 nbias_pre p16p p16n preamp
Xp20 vdda vss inp inn t20 t44 nbias_pre p20p p20n preamp
Xp24 vdda vss inp inn t24 t40 nbias_pre p24p p24n preamp
Xp28 vdda vss inp inn t28 t36 nbias_pre p28p p28n preamp
Xp32 vdda vss inp inn t32 t32 nbias_pre p32p p32n preamp
Xp36 vdda vss inp inn t36 t28 nbias_pre p36p p36n preamp
Xp40 vdda vss inp inn t40 t24 nbias_pre p40p p40n preamp
Xp44 vdda vss inp inn t44 t20 nbias_pre p44p p44n preamp
Xp48 vdda vss inp inn t48 t16 nbias_pre p48p p48n preamp
Xp52 vdda vss inp inn t52 t12 nbias_pre p52p p52n preamp
Xp56 vdda vss inp inn t56 t8 nbias_pre p56p p56n preamp
Xp60 vdda vss inp inn t60 t4 nbias_pre p60p p60n preamp
Xp64 vdda vss inp inn reft refb nbias_pre p64p p64n preamp
* replica quad, held at its positive limit, for folder B's balance pair
Xpbal vdda vss reft refb refb reft nbias_pre balp baln preamp

* input and array output wiring
* 421 um of met4 at 0.8 um, 0.0801 fF/um: Floorplan of the core, net inp (kit Magic tech file)
cw_inp inp vss 33.7f
* 427 um of met4 at 0.8 um, 0.0801 fF/um: Floorplan of the core, net inn (kit Magic tech file)
cw_inn inn vss 34.2f
* 54 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p0p (kit Magic tech file)
cw_p0p p0p vss 4.7f
* 54 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p0n (kit Magic tech file)
cw_p0n p0n vss 4.7f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p4p (kit Magic tech file)
cw_p4p p4p vss 7.3f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p4n (kit Magic tech file)
cw_p4n p4n vss 7.3f
* 52 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p8p (kit Magic tech file)
cw_p8p p8p vss 4.5f
* 52 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p8n (kit Magic tech file)
cw_p8n p8n vss 4.5f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p12p (kit Magic tech file)
cw_p12p p12p vss 7.3f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p12n (kit Magic tech file)
cw_p12n p12n vss 7.3f
* 52 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p16p (kit Magic tech file)
cw_p16p p16p vss 4.5f
* 52 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p16n (kit Magic tech file)
cw_p16n p16n vss 4.5f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p20p (kit Magic tech file)
cw_p20p p20p vss 7.3f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p20n (kit Magic tech file)
cw_p20n p20n vss 7.3f
* 52 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p24p (kit Magic tech file)
cw_p24p p24p vss 4.5f
* 52 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p24n (kit Magic tech file)
cw_p24n p24n vss 4.5f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p28p (kit Magic tech file)
cw_p28p p28p vss 7.3f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p28n (kit Magic tech file)
cw_p28n p28n vss 7.3f
* 52 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p32p (kit Magic tech file)
cw_p32p p32p vss 4.5f
* 52 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p32n (kit Magic tech file)
cw_p32n p32n vss 4.5f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p36p (kit Magic tech file)
cw_p36p p36p vss 7.3f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p36n (kit Magic tech file)
cw_p36n p36n vss 7.3f
* 52 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p40p (kit Magic tech file)
cw_p40p p40p vss 4.5f
* 52 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p40n (kit Magic tech file)
cw_p40n p40n vss 4.5f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p44p (kit Magic tech file)
cw_p44p p44p vss 7.3f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p44n (kit Magic tech file)
cw_p44n p44n vss 7.3f
* 52 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p48p (kit Magic tech file)
cw_p48p p48p vss 4.5f
* 52 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p48n (kit Magic tech file)
cw_p48n p48n vss 4.5f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p52p (kit Magic tech file)
cw_p52p p52p vss 7.3f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p52n (kit Magic tech file)
cw_p52n p52n vss 7.3f
* 52 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p56p (kit Magic tech file)
cw_p56p p56p vss 4.5f
* 52 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p56n (kit Magic tech file)
cw_p56n p56n vss 4.5f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p60p (kit Magic tech file)
cw_p60p p60p vss 7.3f
* 84 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p60n (kit Magic tech file)
cw_p60n p60n vss 7.3f
* 54 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p64p (kit Magic tech file)
cw_p64p p64p vss 4.7f
* 54 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net p64n (kit Magic tech file)
cw_p64n p64n vss 4.7f
* 82 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net balp (kit Magic tech file)
cw_balp balp vss 7.1f
* 82 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net baln (kit Magic tech file)
cw_baln baln vss 7.1f

* ladder taps
* 375 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t4 (kit Magic tech file)
cw_t4 t4 vss 30.9f
* 325 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t8 (kit Magic tech file)
cw_t8 t8 vss 26.8f
* 274 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t12 (kit Magic tech file)
cw_t12 t12 vss 22.6f
* 224 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t16 (kit Magic tech file)
cw_t16 t16 vss 18.5f
* 174 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t20 (kit Magic tech file)
cw_t20 t20 vss 14.3f
* 123 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t24 (kit Magic tech file)
cw_t24 t24 vss 10.2f
* 73 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t28 (kit Magic tech file)
cw_t28 t28 vss 6f
* 23 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t32 (kit Magic tech file)
cw_t32 t32 vss 1.9f
* 56 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t36 (kit Magic tech file)
cw_t36 t36 vss 4.6f
* 106 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t40 (kit Magic tech file)
cw_t40 t40 vss 8.8f
* 157 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t44 (kit Magic tech file)
cw_t44 t44 vss 12.9f
* 207 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t48 (kit Magic tech file)
cw_t48 t48 vss 17.1f
* 257 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t52 (kit Magic tech file)
cw_t52 t52 vss 21.2f
* 308 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t56 (kit Magic tech file)
cw_t56 t56 vss 25.4f
* 358 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t60 (kit Magic tech file)
cw_t60 t60 vss 29.5f
* 253 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t30 (kit Magic tech file)
cw_t30 t30 vss 20.9f
* 277 um of met2 at 0.4 um, 0.0825 fF/um: Floorplan of the core, net t34 (kit Magic tech file)
cw_t34 t34 vss 22.9f

* ---------------------------------------------------------------------------
* Folders
* ---------------------------------------------------------------------------
Xfa vdda vss p0p p0n p8p p8n p16p p16n p24p p24n p32p p32n p40p p40n p48p p48n p56p p56n p64p p64n nbias_a ap_f an_f folder_a
Xfb vdda vss p4p p4n p12p p12n p20p p20n p28p p28n p36p p36n p44p p44n p52p p52n p60p p60n balp baln nbias_a nbias_t bp_f bn_f folder_b

* folder outputs to the fold-line gates
* 47 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net ap_f (kit Magic tech file)
cw_ap_f ap_f vss 4.1f
* 51 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net an_f (kit Magic tech file)
cw_an_f an_f vss 4.4f
* 13 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net bp_f (kit Magic tech file)
cw_bp_f bp_f vss 1.1f
* 11 um of met3 at 0.4 um, 0.0869 fF/um: Floorplan of the core, net bn_f (kit Magic tech file)
cw_bn_f bn_f vss 0.9f

* ---------------------------------------------------------------------------
* Fold lines
* ---------------------------------------------------------------------------
* cut from the folders and shorted pairwise while zero is high
Xzero vdda vddd vss ap_f an_f bp_f bn_f zero_i ap an bp bn line_zero

* fold lines along the fine comparator bank
* 311 um of met4 at 0.4 um, 0.0767 fF/um: Floorplan of the core, net ap (kit Magic tech file)
cw_ap ap vss 23.8f
* 322 um of met4 at 0.4 um, 0.0767 fF/um: Floorplan of the core, net an (kit Magic tech file)
cw_an an vss 24.7f
* 266 um of met4 at 0.4 um, 0.0767 fF/um: Floorplan of the core, net bp (kit Magic tech file)
cw_bp bp vss 20.4f
* 265 um of met4 at 0.4 um, 0.0767 fF/um: Floorplan of the core, net bn (kit Magic tech file)
cw_bn bn vss 20.3f

* ---------------------------------------------------------------------------
* Fine comparators
* ---------------------------------------------------------------------------
* n = 0 to 7 at n x 22.5 degrees; A ~ sin, B ~ -cos of the phase
Xf0 vdda vddd vss ap an ap an clk_i nbias_cmp f0 f0b csink0 csp0 csn0 comp_equal
Xf1 vdda vddd vss ap an bp bn clk_i nbias_cmp f1 f1b csink1 csp1 csn1 comp_weighted
Xf2 vdda vddd vss ap an bp bn clk_i nbias_cmp f2 f2b csink2 csp2 csn2 comp_equal
Xf3 vdda vddd vss bp bn ap an clk_i nbias_cmp f3 f3b csink3 csp3 csn3 comp_weighted
Xf4 vdda vddd vss bp bn bp bn clk_i nbias_cmp f4 f4b csink4 csp4 csn4 comp_equal
Xf5 vdda vddd vss bp bn an ap clk_i nbias_cmp f5 f5b csink5 csp5 csn5 comp_weighted
Xf6 vdda vddd vss bp bn an ap clk_i nbias_cmp f6 f6b csink6 csp6 csn6 comp_equal
Xf7 vdda vddd vss an ap bp bn clk_i nbias_cmp f7 f7b csink7 csp7 csn7 comp_weighted

* offset trim DACs, one per comparator
Xct0 vdda vddd vss nbias_cmp csink0 csp0 csn0 ctrim0_5_i ctrim0_4_i ctrim0_3_i ctrim0_2_i ctrim0_1_i ctrim0_0_i comp_trim
Xct1 vdda vddd vss nbias_cmp csink1 csp1 csn1 ctrim1_5_i ctrim1_4_i ctrim1_3_i ctrim1_2_i ctrim1_1_i ctrim1_0_i comp_trim
Xct2 vdda vddd vss nbias_cmp csink2 csp2 csn2 ctrim2_5_i ctrim2_4_i ctrim2_3_i ctrim2_2_i ctrim2_1_i ctrim2_0_i comp_trim
Xct3 vdda vddd vss nbias_cmp csink3 csp3 csn3 ctrim3_5_i ctrim3_4_i ctrim3_3_i ctrim3_2_i ctrim3_1_i ctrim3_0_i comp_trim
Xct4 vdda vddd vss nbias_cmp csink4 csp4 csn4 ctrim4_5_i ctrim4_4_i ctrim4_3_i ctrim4_2_i ctrim4_1_i ctrim4_0_i comp_trim
Xct5 vdda vddd vss nbias_cmp csink5 csp5 csn5 ctrim5_5_i ctrim5_4_i ctrim5_3_i ctrim5_2_i ctrim5_1_i ctrim5_0_i comp_trim
Xct6 vdda vddd vss nbias_cmp csink6 csp6 csn6 ctrim6_5_i ctrim6_4_i ctrim6_3_i ctrim6_2_i ctrim6_1_i ctrim6_0_i comp_trim
Xct7 vdda vddd vss nbias_cmp csink7 csp7 csn7 ctrim7_5_i ctrim7_4_i ctrim7_3_i ctrim7_2_i ctrim7_1_i ctrim7_0_i comp_trim

* DAC outputs and sign lines to their comparator
* 70 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csink0 (kit Magic tech file)
cw_csink0 csink0 vss 5.5f
* 63 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csp0 (kit Magic tech file)
cw_csp0 csp0 vss 5f
* 61 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csn0 (kit Magic tech file)
cw_csn0 csn0 vss 4.8f
* 70 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csink1 (kit Magic tech file)
cw_csink1 csink1 vss 5.5f
* 63 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csp1 (kit Magic tech file)
cw_csp1 csp1 vss 5f
* 61 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csn1 (kit Magic tech file)
cw_csn1 csn1 vss 4.8f
* 70 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csink2 (kit Magic tech file)
cw_csink2 csink2 vss 5.5f
* 63 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csp2 (kit Magic tech file)
cw_csp2 csp2 vss 5f
* 61 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csn2 (kit Magic tech file)
cw_csn2 csn2 vss 4.8f
* 70 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csink3 (kit Magic tech file)
cw_csink3 csink3 vss 5.5f
* 63 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csp3 (kit Magic tech file)
cw_csp3 csp3 vss 5f
* 61 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csn3 (kit Magic tech file)
cw_csn3 csn3 vss 4.8f
* 70 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csink4 (kit Magic tech file)
cw_csink4 csink4 vss 5.5f
* 63 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csp4 (kit Magic tech file)
cw_csp4 csp4 vss 5f
* 61 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csn4 (kit Magic tech file)
cw_csn4 csn4 vss 4.8f
* 70 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csink5 (kit Magic tech file)
cw_csink5 csink5 vss 5.5f
* 63 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csp5 (kit Magic tech file)
cw_csp5 csp5 vss 5f
* 61 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csn5 (kit Magic tech file)
cw_csn5 csn5 vss 4.8f
* 70 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csink6 (kit Magic tech file)
cw_csink6 csink6 vss 5.5f
* 63 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csp6 (kit Magic tech file)
cw_csp6 csp6 vss 5f
* 61 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csn6 (kit Magic tech file)
cw_csn6 csn6 vss 4.8f
* 70 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csink7 (kit Magic tech file)
cw_csink7 csink7 vss 5.5f
* 63 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csp7 (kit Magic tech file)
cw_csp7 csp7 vss 5f
* 61 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net csn7 (kit Magic tech file)
cw_csn7 csn7 vss 4.8f

* ---------------------------------------------------------------------------
* Coarse comparators and array dummies
* ---------------------------------------------------------------------------
* coarse i decides at k = 8i on P(8i)
Xc1 vdda vddd vss p8p p8n clk_i nbias_cmp c1 c1b comp_coarse
Xc2 vdda vddd vss p16p p16n clk_i nbias_cmp c2 c2b comp_coarse
Xc3 vdda vddd vss p24p p24n clk_i nbias_cmp c3 c3b comp_coarse
Xc4 vdda vddd vss p32p p32n clk_i nbias_cmp c4 c4b comp_coarse
Xc5 vdda vddd vss p40p p40n clk_i nbias_cmp c5 c5b comp_coarse
Xc6 vdda vddd vss p48p p48n clk_i nbias_cmp c6 c6b comp_coarse
Xc7 vdda vddd vss p56p p56n clk_i nbias_cmp c7 c7b comp_coarse
* outputs with no coarse comparator carry the same input load
Xd0 vdda vss p0p p0n nbias_cmp comp_dummy
Xd4 vdda vss p4p p4n nbias_cmp comp_dummy
Xd12 vdda vss p12p p12n nbias_cmp comp_dummy
Xd20 vdda vss p20p p20n nbias_cmp comp_dummy
Xd28 vdda vss p28p p28n nbias_cmp comp_dummy
Xd36 vdda vss p36p p36n nbias_cmp comp_dummy
Xd44 vdda vss p44p p44n nbias_cmp comp_dummy
Xd52 vdda vss p52p p52n nbias_cmp comp_dummy
Xd60 vdda vss p60p p60n nbias_cmp comp_dummy
Xd64 vdda vss p64p p64n nbias_cmp comp_dummy

* ---------------------------------------------------------------------------
* Clock and digital buffers
* ---------------------------------------------------------------------------
Xclk vddd vss clk clk_i clock_buffer
Xbcal vddd vss cal_en cal_en_i digital_buffer
Xbt0 vddd vss trim0 trim0_i digital_buffer
Xbt1 vddd vss trim1 trim1_i digital_buffer
Xbt2 vddd vss trim2 trim2_i digital_buffer
Xbt3 vddd vss trim3 trim3_i digital_buffer
Xbz vddd vss zero zero_i digital_buffer
Xbct0_5 vddd vss ctrim0_5 ctrim0_5_i digital_buffer
Xbct0_4 vddd vss ctrim0_4 ctrim0_4_i digital_buffer
Xbct0_3 vddd vss ctrim0_3 ctrim0_3_i digital_buffer
Xbct0_2 vddd vss ctrim0_2 ctrim0_2_i digital_buffer
Xbct0_1 vddd vss ctrim0_1 ctrim0_1_i digital_buffer
Xbct0_0 vddd vss ctrim0_0 ctrim0_0_i digital_buffer
Xbct1_5 vddd vss ctrim1_5 ctrim1_5_i digital_buffer
Xbct1_4 vddd vss ctrim1_4 ctrim1_4_i digital_buffer
Xbct1_3 vddd vss ctrim1_3 ctrim1_3_i digital_buffer
Xbct1_2 vddd vss ctrim1_2 ctrim1_2_i digital_buffer
Xbct1_1 vddd vss ctrim1_1 ctrim1_1_i digital_buffer
Xbct1_0 vddd vss ctrim1_0 ctrim1_0_i digital_buffer
Xbct2_5 vddd vss ctrim2_5 ctrim2_5_i digital_buffer
Xbct2_4 vddd vss ctrim2_4 ctrim2_4_i digital_buffer
Xbct2_3 vddd vss ctrim2_3 ctrim2_3_i digital_buffer
Xbct2_2 vddd vss ctrim2_2 ctrim2_2_i digital_buffer
Xbct2_1 vddd vss ctrim2_1 ctrim2_1_i digital_buffer
Xbct2_0 vddd vss ctrim2_0 ctrim2_0_i digital_buffer
Xbct3_5 vddd vss ctrim3_5 ctrim3_5_i digital_buffer
Xbct3_4 vddd vss ctrim3_4 ctrim3_4_i digital_buffer
Xbct3_3 vddd vss ctrim3_3 ctrim3_3_i digital_buffer
Xbct3_2 vddd vss ctrim3_2 ctrim3_2_i digital_buffer
Xbct3_1 vddd vss ctrim3_1 ctrim3_1_i digital_buffer
Xbct3_0 vddd vss ctrim3_0 ctrim3_0_i digital_buffer
Xbct4_5 vddd vss ctrim4_5 ctrim4_5_i digital_buffer
Xbct4_4 vddd vss ctrim4_4 ctrim4_4_i digital_buffer
Xbct4_3 vddd vss ctrim4_3 ctrim4_3_i digital_buffer
Xbct4_2 vddd vss ctrim4_2 ctrim4_2_i digital_buffer
Xbct4_1 vddd vss ctrim4_1 ctrim4_1_i digital_buffer
Xbct4_0 vddd vss ctrim4_0 ctrim4_0_i digital_buffer
Xbct5_5 vddd vss ctrim5_5 ctrim5_5_i digital_buffer
Xbct5_4 vddd vss ctrim5_4 ctrim5_4_i digital_buffer
Xbct5_3 vddd vss ctrim5_3 ctrim5_3_i digital_buffer
Xbct5_2 vddd vss ctrim5_2 ctrim5_2_i digital_buffer
Xbct5_1 vddd vss ctrim5_1 ctrim5_1_i digital_buffer
Xbct5_0 vddd vss ctrim5_0 ctrim5_0_i digital_buffer
Xbct6_5 vddd vss ctrim6_5 ctrim6_5_i digital_buffer
Xbct6_4 vddd vss ctrim6_4 ctrim6_4_i digital_buffer
Xbct6_3 vddd vss ctrim6_3 ctrim6_3_i digital_buffer
Xbct6_2 vddd vss ctrim6_2 ctrim6_2_i digital_buffer
Xbct6_1 vddd vss ctrim6_1 ctrim6_1_i digital_buffer
Xbct6_0 vddd vss ctrim6_0 ctrim6_0_i digital_buffer
Xbct7_5 vddd vss ctrim7_5 ctrim7_5_i digital_buffer
Xbct7_4 vddd vss ctrim7_4 ctrim7_4_i digital_buffer
Xbct7_3 vddd vss ctrim7_3 ctrim7_3_i digital_buffer
Xbct7_2 vddd vss ctrim7_2 ctrim7_2_i digital_buffer
Xbct7_1 vddd vss ctrim7_1 ctrim7_1_i digital_buffer
Xbct7_0 vddd vss ctrim7_0 ctrim7_0_i digital_buffer
Xbf0 vddd vss f0 fine0 digital_buffer
Xbf1 vddd vss f1 fine1 digital_buffer
Xbf2 vddd vss f2 fine2 digital_buffer
Xbf3 vddd vss f3 fine3 digital_buffer
Xbf4 vddd vss f4 fine4 digital_buffer
Xbf5 vddd vss f5 fine5 digital_buffer
Xbf6 vddd vss f6 fine6 digital_buffer
Xbf7 vddd vss f7 fine7 digital_buffer
Xbc1 vddd vss c1 coarse0 digital_buffer
Xbc2 vddd vss c2 coarse1 digital_buffer
Xbc3 vddd vss c3 coarse2 digital_buffer
Xbc4 vddd vss c4 coarse3 digital_buffer
Xbc5 vddd vss c5 coarse4 digital_buffer
Xbc6 vddd vss c6 coarse5 digital_buffer
Xbc7 vddd vss c7 coarse6 digital_buffer

* clock to 8 fine and 7 coarse latches
* 684 um of met3 at 0.6 um, 0.0894 fF/um: Floorplan of the core, net clk_i (kit Magic tech file)
cw_clk clk_i vss 61.1f
* zero line to line_zero, trim bits to the DACs
* 10 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net zero_i (kit Magic tech file)
cw_zero zero_i vss 0.8f
* 288 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim0_5_i (kit Magic tech file)
cw_ctrim0_5 ctrim0_5_i vss 22.8f
* 309 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim0_4_i (kit Magic tech file)
cw_ctrim0_4 ctrim0_4_i vss 24.4f
* 314 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim0_3_i (kit Magic tech file)
cw_ctrim0_3 ctrim0_3_i vss 24.8f
* 318 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim0_2_i (kit Magic tech file)
cw_ctrim0_2 ctrim0_2_i vss 25.1f
* 323 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim0_1_i (kit Magic tech file)
cw_ctrim0_1 ctrim0_1_i vss 25.5f
* 327 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim0_0_i (kit Magic tech file)
cw_ctrim0_0 ctrim0_0_i vss 25.8f
* 249 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim1_5_i (kit Magic tech file)
cw_ctrim1_5 ctrim1_5_i vss 19.7f
* 270 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim1_4_i (kit Magic tech file)
cw_ctrim1_4 ctrim1_4_i vss 21.3f
* 274 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim1_3_i (kit Magic tech file)
cw_ctrim1_3 ctrim1_3_i vss 21.7f
* 279 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim1_2_i (kit Magic tech file)
cw_ctrim1_2 ctrim1_2_i vss 22f
* 283 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim1_1_i (kit Magic tech file)
cw_ctrim1_1 ctrim1_1_i vss 22.4f
* 288 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim1_0_i (kit Magic tech file)
cw_ctrim1_0 ctrim1_0_i vss 22.7f
* 209 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim2_5_i (kit Magic tech file)
cw_ctrim2_5 ctrim2_5_i vss 16.5f
* 230 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim2_4_i (kit Magic tech file)
cw_ctrim2_4 ctrim2_4_i vss 18.2f
* 235 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim2_3_i (kit Magic tech file)
cw_ctrim2_3 ctrim2_3_i vss 18.6f
* 239 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim2_2_i (kit Magic tech file)
cw_ctrim2_2 ctrim2_2_i vss 18.9f
* 244 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim2_1_i (kit Magic tech file)
cw_ctrim2_1 ctrim2_1_i vss 19.3f
* 248 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim2_0_i (kit Magic tech file)
cw_ctrim2_0 ctrim2_0_i vss 19.6f
* 170 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim3_5_i (kit Magic tech file)
cw_ctrim3_5 ctrim3_5_i vss 13.4f
* 191 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim3_4_i (kit Magic tech file)
cw_ctrim3_4 ctrim3_4_i vss 15.1f
* 195 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim3_3_i (kit Magic tech file)
cw_ctrim3_3 ctrim3_3_i vss 15.4f
* 200 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim3_2_i (kit Magic tech file)
cw_ctrim3_2 ctrim3_2_i vss 15.8f
* 204 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim3_1_i (kit Magic tech file)
cw_ctrim3_1 ctrim3_1_i vss 16.1f
* 209 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim3_0_i (kit Magic tech file)
cw_ctrim3_0 ctrim3_0_i vss 16.5f
* 130 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim4_5_i (kit Magic tech file)
cw_ctrim4_5 ctrim4_5_i vss 10.3f
* 151 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim4_4_i (kit Magic tech file)
cw_ctrim4_4 ctrim4_4_i vss 12f
* 156 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim4_3_i (kit Magic tech file)
cw_ctrim4_3 ctrim4_3_i vss 12.3f
* 160 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim4_2_i (kit Magic tech file)
cw_ctrim4_2 ctrim4_2_i vss 12.7f
* 165 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim4_1_i (kit Magic tech file)
cw_ctrim4_1 ctrim4_1_i vss 13f
* 169 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim4_0_i (kit Magic tech file)
cw_ctrim4_0 ctrim4_0_i vss 13.4f
* 97 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim5_5_i (kit Magic tech file)
cw_ctrim5_5 ctrim5_5_i vss 7.7f
* 117 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim5_4_i (kit Magic tech file)
cw_ctrim5_4 ctrim5_4_i vss 9.3f
* 122 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim5_3_i (kit Magic tech file)
cw_ctrim5_3 ctrim5_3_i vss 9.6f
* 126 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim5_2_i (kit Magic tech file)
cw_ctrim5_2 ctrim5_2_i vss 10f
* 131 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim5_1_i (kit Magic tech file)
cw_ctrim5_1 ctrim5_1_i vss 10.3f
* 135 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim5_0_i (kit Magic tech file)
cw_ctrim5_0 ctrim5_0_i vss 10.7f
* 72 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim6_5_i (kit Magic tech file)
cw_ctrim6_5 ctrim6_5_i vss 5.7f
* 92 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim6_4_i (kit Magic tech file)
cw_ctrim6_4 ctrim6_4_i vss 7.3f
* 97 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim6_3_i (kit Magic tech file)
cw_ctrim6_3 ctrim6_3_i vss 7.6f
* 101 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim6_2_i (kit Magic tech file)
cw_ctrim6_2 ctrim6_2_i vss 8f
* 106 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim6_1_i (kit Magic tech file)
cw_ctrim6_1 ctrim6_1_i vss 8.4f
* 110 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim6_0_i (kit Magic tech file)
cw_ctrim6_0 ctrim6_0_i vss 8.7f
* 47 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim7_5_i (kit Magic tech file)
cw_ctrim7_5 ctrim7_5_i vss 3.7f
* 67 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim7_4_i (kit Magic tech file)
cw_ctrim7_4 ctrim7_4_i vss 5.3f
* 72 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim7_3_i (kit Magic tech file)
cw_ctrim7_3 ctrim7_3_i vss 5.7f
* 76 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim7_2_i (kit Magic tech file)
cw_ctrim7_2 ctrim7_2_i vss 6f
* 81 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim7_1_i (kit Magic tech file)
cw_ctrim7_1 ctrim7_1_i vss 6.4f
* 85 um of met2 at 0.2 um, 0.0790 fF/um: Floorplan of the core, net ctrim7_0_i (kit Magic tech file)
cw_ctrim7_0 ctrim7_0_i vss 6.7f
.ends spanfold_core
