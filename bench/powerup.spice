* =============================================================================
* powerup.spice     Core and logic started from 0 V or from a settled point
* =============================================================================
* bench/powerup.py writes the deck around this: the corner, the cells and
* the parameters below, and runs the transient with uic for a start from
* 0 V. Times are in seconds.
*   s0      supply level at time 0 as a share of the final one: 0 from 0 V,
*           1 for a start from the settled operating point
*   tramp   rise time of the supplies and references from time 0
*   trst    release of rst_n; the clock's first rising edge is 4.7 periods
*           before it, so five edges fall inside reset, as in bench/fixture.spice
*   tclk    clock period

.model spanfold_logic d_cosim simulation="$ROOT/build/cosim/spanfold_cosim.so" delay=50p
.include spice/spanfold_core.spice

* the truncation limit and solver of bench/fixture.spice
.option xtrtol=7
.option klu

* ---------------------------------------------------------------------------
* Supplies and references rise together from s0 of their value; ibias is the
* bias reference's current, at its value from time 0
* ---------------------------------------------------------------------------
Vdda  vdda 0 pwl(0 {s0*vdd} {tramp} {vdd})
Vddd  vddd 0 pwl(0 {s0*vddd} {tramp} {vddd})
Vreft reft 0 pwl(0 {s0*1.25} {tramp} 1.25)
Vrefb refb 0 pwl(0 {s0*0.85} {tramp} 0.85)
.include bias_reference.spice
.include input.spice

* ---------------------------------------------------------------------------
* Clock from 50 ohm with 100 ps edges, held low until 4.7 periods before the
* reset release; reset released with a 100 ps edge
* ---------------------------------------------------------------------------
Vclk  clks 0 pulse(0 {vddd} {trst-4.7*tclk} 100p 100p {tclk/2-100p} {tclk})
Rclk  clks clk 50
Vrst  rst 0 pwl(0 0 {trst} 0 {trst+100p} {vddd})

* ---------------------------------------------------------------------------
* Core and logic; each comparator output carries 5 fF of wire to the logic
* ---------------------------------------------------------------------------
.include core_logic.spice
Cf7 fine7 0 5f
Cf6 fine6 0 5f
Cf5 fine5 0 5f
Cf4 fine4 0 5f
Cf3 fine3 0 5f
Cf2 fine2 0 5f
Cf1 fine1 0 5f
Cf0 fine0 0 5f
Cc6 coarse6 0 5f
Cc5 coarse5 0 5f
Cc4 coarse4 0 5f
Cc3 coarse3 0 5f
Cc2 coarse2 0 5f
Cc1 coarse1 0 5f
Cc0 coarse0 0 5f

* ---------------------------------------------------------------------------
* Input: 0 V through calibration, then from edge 60 after the release the
* centres of codes 0, 23, 32, 44 and 62 for eight cycles each, stepped in
* 1 ns half-way between edges
* ---------------------------------------------------------------------------
.param tread={trst+0.3*tclk+60*tclk-tclk/2}
.param lsb=12.5m
Vd vd 0 pwl(0 0 {tread} 0
+ {tread+1n}        {-31.5*lsb} {tread+8*tclk}       {-31.5*lsb}
+ {tread+8*tclk+1n}  {-8.5*lsb} {tread+16*tclk}       {-8.5*lsb}
+ {tread+16*tclk+1n}  {0.5*lsb} {tread+24*tclk}        {0.5*lsb}
+ {tread+24*tclk+1n} {12.5*lsb} {tread+32*tclk}       {12.5*lsb}
+ {tread+32*tclk+1n} {30.5*lsb})
