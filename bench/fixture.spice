* =============================================================================
* fixture.spice     Core, logic and bench sources for whole-circuit decks
* =============================================================================
* A deck that includes this supplies the differential input vd (volts, source
* Vd), the clock period tclk and the reset release trst, and loads the logic
* library as model spanfold_logic (its path needs $ROOT, which only the deck
* text gets).

.include spice/spanfold_core.spice

* ngspice cuts trtol to 1 when XSPICE devices are present, which doubles the
* time points of these decks. The bridges see edges of 100 ps, so the
* ordinary truncation error limit is kept.
.option xtrtol=7

.include bench/sources.spice

* ---------------------------------------------------------------------------
* Clock and reset, 100 ps edges
* ---------------------------------------------------------------------------
Vclk  clk 0 pulse(0 {vddd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
Vrst  rst 0 pwl(0 0 {trst} 0 {trst+100p} {vddd})

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
Xcore vdda vddd 0 vinp vinn reft refb istart clk cal_en
+ trim3 trim2 trim1 trim0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 spanfold_core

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
+      [d_done d_en d_t3 d_t2 d_t1 d_t0 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] spanfold_logic

* logic outputs back to the core, with a cell's drive resistance
Aout [d_en d_t3 d_t2 d_t1 d_t0] [cal_en_x trim3_x trim2_x trim1_x trim0_x] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=100p t_fall=100p
Rcal   cal_en_x cal_en 1k
Rtrim3 trim3_x  trim3  1k
Rtrim2 trim2_x  trim2  1k
Rtrim1 trim1_x  trim1  1k
Rtrim0 trim0_x  trim0  1k

* ---------------------------------------------------------------------------
* Readout
* ---------------------------------------------------------------------------
Aread [d_done d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_t3 d_t2 d_t1 d_t0]
+     [done_a k5_a k4_a k3_a k2_a k1_a k0_a t3_a t2_a t1_a t0_a] to_unit
.model to_unit dac_bridge out_low=0 out_high=1 out_undef=0.5
+ input_load=1f t_rise=10p t_fall=10p
Bcode code_a 0 v = 32*v(k5_a) + 16*v(k4_a) + 8*v(k3_a) + 4*v(k2_a) + 2*v(k1_a) + v(k0_a)
Btrim trim_a 0 v = 8*v(t3_a) + 4*v(t2_a) + 2*v(t1_a) + v(t0_a)
