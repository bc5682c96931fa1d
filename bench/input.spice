* =============================================================================
* input.spice     Input network, 25 ohm on each side about 1.05 V
* =============================================================================
* A deck that includes this drives the differential input through source Vd.

Vcm  cm 0 1.05
Ep   sp cm vd 0 0.5
En   sn cm vd 0 -0.5
Rsp  sp vinp 25
Rsn  sn vinn 25
