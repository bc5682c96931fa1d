* =============================================================================
* ramp_body.spice     Ramp stimulus shared by the 100 and 150 MS/s decks
* =============================================================================
* The deck sets tclk and loads the logic model. Reset is released between
* edges 4 and 5, calibration ends near edge 62 and the ramp starts at edge 72.

.param trst={5.2*tclk}
.param tramp={72*tclk}
.param tstop={338*tclk}
.include bench/fixture.spice

* input: -0.45 V through calibration, a 256-cycle ramp from -0.4 V to
* +0.4 V whose samples fall at 1/8, 3/8, 5/8 and 7/8 of each code, then four
* cycles at +0.45 V
Vd vd 0 pwl(0 -0.45 {tramp-100p} -0.45 {tramp} -0.4 {tramp+256*tclk} 0.4
+ {tramp+256*tclk+100p} 0.45)
