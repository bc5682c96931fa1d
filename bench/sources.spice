* =============================================================================
* sources.spice     Supplies, references, bias currents and input network
* =============================================================================
* A deck that includes this drives the differential input through source Vd.
* Vdda carries an AC magnitude of zero so that the supply bench can alter it.

Vdda  vdda 0 dc {vdd} ac 0
Vddd  vddd 0 {vddd}
Vreft reft 0 1.25
Vrefb refb 0 0.85
.include bias_reference.spice

.include input.spice
