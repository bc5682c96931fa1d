* =============================================================================
* core_logic.spice     Core, logic through d_cosim and readout
* =============================================================================
* The core instance, the logic as model spanfold_logic with its bridges, and
* the code, trim and zero readouts. A deck that includes this drives the core's
* pins vdda, vddd, vinp, vinn, reft, refb, ibias and clk and the reset rst, and
* loads the logic library.

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
Xcore vdda vddd 0 vinp vinn reft refb ibias clk cal_en trim3 trim2 trim1 trim0
+ zero ctrim0_5 ctrim0_4 ctrim0_3 ctrim0_2 ctrim0_1 ctrim0_0 ctrim1_5 ctrim1_4
+ ctrim1_3 ctrim1_2 ctrim1_1 ctrim1_0 ctrim2_5 ctrim2_4 ctrim2_3 ctrim2_2
+ ctrim2_1 ctrim2_0 ctrim3_5 ctrim3_4 ctrim3_3 ctrim3_2 ctrim3_1 ctrim3_0
+ ctrim4_5 ctrim4_4 ctrim4_3 ctrim4_2 ctrim4_1 ctrim4_0 ctrim5_5 ctrim5_4
+ ctrim5_3 ctrim5_2 ctrim5_1 ctrim5_0 ctrim6_5 ctrim6_4 ctrim6_3 ctrim6_2
+ ctrim6_1 ctrim6_0 ctrim7_5 ctrim7_4 ctrim7_3 ctrim7_2 ctrim7_1 ctrim7_0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 coarse6 coarse5 coarse4
+ coarse3 coarse2 coarse1 coarse0 spanfold_core

* ---------------------------------------------------------------------------
* Logic through d_cosim
* ---------------------------------------------------------------------------
Ain [clk rst fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+    coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0]
+   [d_clk d_rst d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+    d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] to_digital
.model to_digital adc_bridge in_low=0.8 in_high=0.9 rise_delay=20p fall_delay=20p

Alogic [d_clk d_rst d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+       d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+      [d_s7_5 d_s7_4 d_s7_3 d_s7_2 d_s7_1 d_s7_0 d_s6_5 d_s6_4 d_s6_3 d_s6_2
+       d_s6_1 d_s6_0 d_s5_5 d_s5_4 d_s5_3 d_s5_2 d_s5_1 d_s5_0 d_s4_5 d_s4_4
+       d_s4_3 d_s4_2 d_s4_1 d_s4_0 d_s3_5 d_s3_4 d_s3_3 d_s3_2 d_s3_1 d_s3_0
+       d_s2_5 d_s2_4 d_s2_3 d_s2_2 d_s2_1 d_s2_0 d_s1_5 d_s1_4 d_s1_3 d_s1_2
+       d_s1_1 d_s1_0 d_s0_5 d_s0_4 d_s0_3 d_s0_2 d_s0_1 d_s0_0 d_zero d_done
+       d_en d_t3 d_t2 d_t1 d_t0 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] spanfold_logic

* logic outputs back to the core, with a cell's drive resistance
Aout [d_en d_t3 d_t2 d_t1 d_t0 d_zero d_s0_5 d_s0_4 d_s0_3 d_s0_2 d_s0_1 d_s0_0
+     d_s1_5 d_s1_4 d_s1_3 d_s1_2 d_s1_1 d_s1_0 d_s2_5 d_s2_4 d_s2_3 d_s2_2
+     d_s2_1 d_s2_0 d_s3_5 d_s3_4 d_s3_3 d_s3_2 d_s3_1 d_s3_0 d_s4_5 d_s4_4
+     d_s4_3 d_s4_2 d_s4_1 d_s4_0 d_s5_5 d_s5_4 d_s5_3 d_s5_2 d_s5_1 d_s5_0
+     d_s6_5 d_s6_4 d_s6_3 d_s6_2 d_s6_1 d_s6_0 d_s7_5 d_s7_4 d_s7_3 d_s7_2
+     d_s7_1 d_s7_0]
+    [cal_en_x trim3_x trim2_x trim1_x trim0_x zero_x ctrim0_5_x ctrim0_4_x
+     ctrim0_3_x ctrim0_2_x ctrim0_1_x ctrim0_0_x ctrim1_5_x ctrim1_4_x
+     ctrim1_3_x ctrim1_2_x ctrim1_1_x ctrim1_0_x ctrim2_5_x ctrim2_4_x
+     ctrim2_3_x ctrim2_2_x ctrim2_1_x ctrim2_0_x ctrim3_5_x ctrim3_4_x
+     ctrim3_3_x ctrim3_2_x ctrim3_1_x ctrim3_0_x ctrim4_5_x ctrim4_4_x
+     ctrim4_3_x ctrim4_2_x ctrim4_1_x ctrim4_0_x ctrim5_5_x ctrim5_4_x
+     ctrim5_3_x ctrim5_2_x ctrim5_1_x ctrim5_0_x ctrim6_5_x ctrim6_4_x
+     ctrim6_3_x ctrim6_2_x ctrim6_1_x ctrim6_0_x ctrim7_5_x ctrim7_4_x
+     ctrim7_3_x ctrim7_2_x ctrim7_1_x ctrim7_0_x] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=100p t_fall=100p
Rcal    cal_en_x    cal_en    1k
Rtrim3  trim3_x     trim3     1k
Rtrim2  trim2_x     trim2     1k
Rtrim1  trim1_x     trim1     1k
Rtrim0  trim0_x     trim0     1k
Rzero   zero_x      zero      1k
Rct0_5  ctrim0_5_x  ctrim0_5  1k
Rct0_4  ctrim0_4_x  ctrim0_4  1k
Rct0_3  ctrim0_3_x  ctrim0_3  1k
Rct0_2  ctrim0_2_x  ctrim0_2  1k
Rct0_1  ctrim0_1_x  ctrim0_1  1k
Rct0_0  ctrim0_0_x  ctrim0_0  1k
Rct1_5  ctrim1_5_x  ctrim1_5  1k
Rct1_4  ctrim1_4_x  ctrim1_4  1k
Rct1_3  ctrim1_3_x  ctrim1_3  1k
Rct1_2  ctrim1_2_x  ctrim1_2  1k
Rct1_1  ctrim1_1_x  ctrim1_1  1k
Rct1_0  ctrim1_0_x  ctrim1_0  1k
Rct2_5  ctrim2_5_x  ctrim2_5  1k
Rct2_4  ctrim2_4_x  ctrim2_4  1k
Rct2_3  ctrim2_3_x  ctrim2_3  1k
Rct2_2  ctrim2_2_x  ctrim2_2  1k
Rct2_1  ctrim2_1_x  ctrim2_1  1k
Rct2_0  ctrim2_0_x  ctrim2_0  1k
Rct3_5  ctrim3_5_x  ctrim3_5  1k
Rct3_4  ctrim3_4_x  ctrim3_4  1k
Rct3_3  ctrim3_3_x  ctrim3_3  1k
Rct3_2  ctrim3_2_x  ctrim3_2  1k
Rct3_1  ctrim3_1_x  ctrim3_1  1k
Rct3_0  ctrim3_0_x  ctrim3_0  1k
Rct4_5  ctrim4_5_x  ctrim4_5  1k
Rct4_4  ctrim4_4_x  ctrim4_4  1k
Rct4_3  ctrim4_3_x  ctrim4_3  1k
Rct4_2  ctrim4_2_x  ctrim4_2  1k
Rct4_1  ctrim4_1_x  ctrim4_1  1k
Rct4_0  ctrim4_0_x  ctrim4_0  1k
Rct5_5  ctrim5_5_x  ctrim5_5  1k
Rct5_4  ctrim5_4_x  ctrim5_4  1k
Rct5_3  ctrim5_3_x  ctrim5_3  1k
Rct5_2  ctrim5_2_x  ctrim5_2  1k
Rct5_1  ctrim5_1_x  ctrim5_1  1k
Rct5_0  ctrim5_0_x  ctrim5_0  1k
Rct6_5  ctrim6_5_x  ctrim6_5  1k
Rct6_4  ctrim6_4_x  ctrim6_4  1k
Rct6_3  ctrim6_3_x  ctrim6_3  1k
Rct6_2  ctrim6_2_x  ctrim6_2  1k
Rct6_1  ctrim6_1_x  ctrim6_1  1k
Rct6_0  ctrim6_0_x  ctrim6_0  1k
Rct7_5  ctrim7_5_x  ctrim7_5  1k
Rct7_4  ctrim7_4_x  ctrim7_4  1k
Rct7_3  ctrim7_3_x  ctrim7_3  1k
Rct7_2  ctrim7_2_x  ctrim7_2  1k
Rct7_1  ctrim7_1_x  ctrim7_1  1k
Rct7_0  ctrim7_0_x  ctrim7_0  1k

* ---------------------------------------------------------------------------
* Readout
* ---------------------------------------------------------------------------
Aread [d_done d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_t3 d_t2 d_t1 d_t0]
+     [done_a k5_a k4_a k3_a k2_a k1_a k0_a t3_a t2_a t1_a t0_a] to_unit
.model to_unit dac_bridge out_low=0 out_high=1 out_undef=0.5
+ input_load=1f t_rise=10p t_fall=10p
Bcode code_a 0 v = 32*v(k5_a) + 16*v(k4_a) + 8*v(k3_a) + 4*v(k2_a) + 2*v(k1_a) + v(k0_a)
Btrim trim_a 0 v = 8*v(t3_a) + 4*v(t2_a) + 2*v(t1_a) + v(t0_a)

* zero and each comparator's 6-bit trim code, for the calibrate bench
Acal  [d_zero d_s0_5 d_s0_4 d_s0_3 d_s0_2 d_s0_1 d_s0_0 d_s1_5 d_s1_4 d_s1_3
+      d_s1_2 d_s1_1 d_s1_0 d_s2_5 d_s2_4 d_s2_3 d_s2_2 d_s2_1 d_s2_0 d_s3_5
+      d_s3_4 d_s3_3 d_s3_2 d_s3_1 d_s3_0 d_s4_5 d_s4_4 d_s4_3 d_s4_2 d_s4_1
+      d_s4_0 d_s5_5 d_s5_4 d_s5_3 d_s5_2 d_s5_1 d_s5_0 d_s6_5 d_s6_4 d_s6_3
+      d_s6_2 d_s6_1 d_s6_0 d_s7_5 d_s7_4 d_s7_3 d_s7_2 d_s7_1 d_s7_0]
+     [zero_a s0_5_a s0_4_a s0_3_a s0_2_a s0_1_a s0_0_a s1_5_a s1_4_a s1_3_a
+      s1_2_a s1_1_a s1_0_a s2_5_a s2_4_a s2_3_a s2_2_a s2_1_a s2_0_a s3_5_a
+      s3_4_a s3_3_a s3_2_a s3_1_a s3_0_a s4_5_a s4_4_a s4_3_a s4_2_a s4_1_a
+      s4_0_a s5_5_a s5_4_a s5_3_a s5_2_a s5_1_a s5_0_a s6_5_a s6_4_a s6_3_a
+      s6_2_a s6_1_a s6_0_a s7_5_a s7_4_a s7_3_a s7_2_a s7_1_a s7_0_a] to_unit
Bctrim0 ctrim0_a 0 v = 32*v(s0_5_a) + 16*v(s0_4_a) + 8*v(s0_3_a)
+                    + 4*v(s0_2_a) + 2*v(s0_1_a) + v(s0_0_a)
Bctrim1 ctrim1_a 0 v = 32*v(s1_5_a) + 16*v(s1_4_a) + 8*v(s1_3_a)
+                    + 4*v(s1_2_a) + 2*v(s1_1_a) + v(s1_0_a)
Bctrim2 ctrim2_a 0 v = 32*v(s2_5_a) + 16*v(s2_4_a) + 8*v(s2_3_a)
+                    + 4*v(s2_2_a) + 2*v(s2_1_a) + v(s2_0_a)
Bctrim3 ctrim3_a 0 v = 32*v(s3_5_a) + 16*v(s3_4_a) + 8*v(s3_3_a)
+                    + 4*v(s3_2_a) + 2*v(s3_1_a) + v(s3_0_a)
Bctrim4 ctrim4_a 0 v = 32*v(s4_5_a) + 16*v(s4_4_a) + 8*v(s4_3_a)
+                    + 4*v(s4_2_a) + 2*v(s4_1_a) + v(s4_0_a)
Bctrim5 ctrim5_a 0 v = 32*v(s5_5_a) + 16*v(s5_4_a) + 8*v(s5_3_a)
+                    + 4*v(s5_2_a) + 2*v(s5_1_a) + v(s5_0_a)
Bctrim6 ctrim6_a 0 v = 32*v(s6_5_a) + 16*v(s6_4_a) + 8*v(s6_3_a)
+                    + 4*v(s6_2_a) + 2*v(s6_1_a) + v(s6_0_a)
Bctrim7 ctrim7_a 0 v = 32*v(s7_5_a) + 16*v(s7_4_a) + 8*v(s7_3_a)
+                    + 4*v(s7_2_a) + 2*v(s7_1_a) + v(s7_0_a)
