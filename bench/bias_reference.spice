* =============================================================================
* bias_reference.spice     Constant-gm bias current into the core
* =============================================================================
* The core takes one bias current from outside, as a chip's bias generator
* would give it: 20 uA at 27 C on a typical res_high_po, proportional to
* absolute temperature over the value of a res_high_po on the same die. gm*R
* of every stage then holds over corners. XRref is that die resistor, read
* through Vrref, and 2960 ohm is its value at tt and 27 C.

Vrref  rref 0 1
XRref  rref rref_m 0 sky130_fd_pr__res_high_po w=2 l=17
Vrmeter rref_m 0 0
Bibias vdda ibias i = 20u * (temper + 273.15) / 300.15 * i(Vrmeter) * 2960
