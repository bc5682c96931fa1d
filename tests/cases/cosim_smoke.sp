Spanfold digital block d_cosim smoke test
* =============================================================================
* cosim_smoke.sp     Digital block loaded into ngspice through d_cosim
* =============================================================================

* Runs from the repository root, where the library path below resolves.

* =============================================================================
* Clock and reset
* =============================================================================

aclk 0 clk clk_osc
.model clk_osc d_osc cntl_array=[-1 1] freq_array=[100Meg 100Meg]
+ duty_cycle=0.5 rise_delay=10p fall_delay=10p

* Verilator starts every register at zero and sees no falling edge on a
* reset that is low from time zero, so rst_n is held low for three rising
* clk edges to let the reset branch run on a clock edge.
ahigh high pull_high
.model pull_high d_pullup
areset1 high   clk NULL NULL reset1 NULL reset_ff
areset2 reset1 clk NULL NULL reset2 NULL reset_ff
areset3 reset2 clk NULL NULL rst_n  NULL reset_ff
.model reset_ff d_dff clk_delay=100p set_delay=100p reset_delay=100p
+ ic=0 rise_delay=100p fall_delay=100p

* =============================================================================
* Comparator pattern for code 42 (fold 5, position 2)
* =============================================================================

afine7   fine7   pull_high
afine6   fine6   pull_high
afine5   fine5   pull_high
afine4   fine4   pull_high
afine3   fine3   pull_high
afine2   fine2   pull_low
afine1   fine1   pull_low
afine0   fine0   pull_low
acoarse6 coarse6 pull_low
acoarse5 coarse5 pull_low
acoarse4 coarse4 pull_high
acoarse3 coarse3 pull_high
acoarse2 coarse2 pull_high
acoarse1 coarse1 pull_high
acoarse0 coarse0 pull_high
.model pull_low d_pulldown

* =============================================================================
* Digital block
* =============================================================================

adut [clk rst_n fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+     coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0]
+    [ct7_5 ct7_4 ct7_3 ct7_2 ct7_1 ct7_0 ct6_5 ct6_4 ct6_3 ct6_2 ct6_1 ct6_0
+     ct5_5 ct5_4 ct5_3 ct5_2 ct5_1 ct5_0 ct4_5 ct4_4 ct4_3 ct4_2 ct4_1 ct4_0
+     ct3_5 ct3_4 ct3_3 ct3_2 ct3_1 ct3_0 ct2_5 ct2_4 ct2_3 ct2_2 ct2_1 ct2_0
+     ct1_5 ct1_4 ct1_3 ct1_2 ct1_1 ct1_0 ct0_5 ct0_4 ct0_3 ct0_2 ct0_1 ct0_0
+     zero cal_done cal_en trim3 trim2 trim1 trim0 code5 code4 code3 code2
+     code1 code0] cosim_model
.model cosim_model d_cosim simulation="build/cosim/spanfold_cosim.so" delay=100p

* =============================================================================
* Readout
* =============================================================================

abridge [clk rst_n zero cal_done cal_en trim3 trim2 trim1 trim0 code5 code4
+        code3 code2 code1 code0 ct7_5 ct7_4 ct7_3 ct7_2 ct7_1 ct7_0 ct0_5
+        ct0_4 ct0_3 ct0_2 ct0_1 ct0_0]
+       [clk_a rst_n_a zero_a cal_done_a cal_en_a trim3_a trim2_a trim1_a
+        trim0_a code5_a code4_a code3_a code2_a code1_a code0_a ct7_5_a
+        ct7_4_a ct7_3_a ct7_2_a ct7_1_a ct7_0_a ct0_5_a ct0_4_a ct0_3_a
+        ct0_2_a ct0_1_a ct0_0_a] to_analog
.model to_analog dac_bridge out_low=0 out_high=1 out_undef=0.5
+ t_rise=10p t_fall=10p

btrim trim_a 0 v = 8*v(trim3_a) + 4*v(trim2_a) + 2*v(trim1_a) + v(trim0_a)
bcode code_a 0 v = 32*v(code5_a) + 16*v(code4_a) + 8*v(code3_a)
+                + 4*v(code2_a) + 2*v(code1_a) + v(code0_a)
bct7 ct7_a 0 v = 32*v(ct7_5_a) + 16*v(ct7_4_a) + 8*v(ct7_3_a)
+              + 4*v(ct7_2_a) + 2*v(ct7_1_a) + v(ct7_0_a)
bct0 ct0_a 0 v = 32*v(ct0_5_a) + 16*v(ct0_4_a) + 8*v(ct0_3_a)
+              + 4*v(ct0_2_a) + 2*v(ct0_1_a) + v(ct0_0_a)

.control
set num_threads=1
tran 50p 800n
meas tran t_release  when v(rst_n_a)=0.5 rise=1
meas tran t_first    when v(clk_a)=0.5 rise=1 td=$&t_release
meas tran t_cal_off  when v(cal_en_a)=0.5 fall=1
meas tran t_cal_done when v(cal_done_a)=0.5 rise=1
meas tran t_zero_on  when v(zero_a)=0.5 rise=1
meas tran t_zero_off when v(zero_a)=0.5 fall=1
meas tran code       find v(code_a) at=790n
meas tran trim       find v(trim_a) at=790n
meas tran ctrim7     find v(ct7_a) at=790n
meas tran ctrim0     find v(ct0_a) at=790n
let done_cycles = (t_cal_done - t_first) / 10n
let flush_cycles = (t_cal_done - t_cal_off) / 10n
let zero_cycles = (t_zero_off - t_zero_on) / 10n
echo "smoke: cal_done after $&done_cycles cycles"
echo "smoke: cal_en low $&flush_cycles cycles before cal_done"
echo "smoke: zero high $&zero_cycles cycles"
echo "smoke: code $&code trim $&trim"
echo "smoke: ctrim7 $&ctrim7 ctrim0 $&ctrim0"
.endc

.end
