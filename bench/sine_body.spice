* =============================================================================
* sine_body.spice     Coherent sine stimulus shared by the sine decks
* =============================================================================
* The deck sets tclk and cycles and loads the logic model. Reset is released
* between edges 4 and 5 and calibration ends near edge 62, as in the ramp
* decks. The sine starts at edge 72 and the 512-sample record at edge 80, so
* the front end has settled from the start of the sine.

.param trst={5.2*tclk}
.param tsine={72*tclk}
.param amplitude={0.4*pow(10, -0.5/20)}
.param frequency={cycles/(512*tclk)}
.include bench/fixture.spice

* -0.5 dBFS, 0 V until the sine starts at phase zero
Vd vd 0 sin(0 {amplitude} {frequency} {tsine} 0 0)
