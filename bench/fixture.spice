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

* KLU in place of the default sparse solver: on 100 ns of the calibrate
* deck at tt it cut the factor and solve time from 23.7 to 6.5 s of 70 s,
* with the same time points and iterations (design note 57).
.option klu

.include bench/sources.spice

* ---------------------------------------------------------------------------
* Clock and reset, 100 ps edges
* ---------------------------------------------------------------------------
Vclk  clk 0 pulse(0 {vddd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
Vrst  rst 0 pwl(0 0 {trst} 0 {trst+100p} {vddd})

.include core_logic.spice
