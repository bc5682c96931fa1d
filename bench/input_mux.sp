* input_mux: on-resistance of the signal and calibration gates
* =============================================================================
* input_mux.sp     On-resistance of the input and calibration gates
* =============================================================================
.include spice/input_mux.spice

* supplies and select lines
Vdda    vdda   0 {vdd}
Vddd    vddd   0 {vddd}
Vsig_en sig_en 0 0
Vcal_en cal_en 0 {vddd}

* level stepped over the input range
Vlevel  level  0 1.05

* The gate under test sees level + 0.5 mV at its input and level - 0.5 mV at
* its output. The idle input of each copy also sits on level, so the leakage
* of the off gates stays out of the measured current at ff_hot.

* signal path, cal_en low
Vsig_in   sig_vinp level 0.5m
Vsig_out  sig_inp  level -0.5m
Vsig_vinn sig_vinn 0     1.05
Xsig vdda vddd 0 sig_vinp sig_vinn level level sig_en sig_inp sig_inn input_mux

* calibration path, cal_en high
Vcal_in   cal_t34  level 0.5m
Vcal_out  cal_inp  level -0.5m
Vcal_t30  cal_t30  0     1.0375
Xcal vdda vddd 0 level level cal_t34 cal_t30 cal_en cal_inp cal_inn input_mux

.control
dc vlevel 0.85 1.25 2.5m
let ron_sig = 1m / abs(i(vsig_out))
let ron_cal = 1m / abs(i(vcal_out))
let ron_max_ohm     = vecmax(ron_sig)
let ron_cal_max_ohm = vecmax(ron_cal)

* level of each worst case, for the log
let index  = vector(length(ron_sig))
let worst  = vecmin(index + 1e9 * (ron_sig lt ron_max_ohm))
let at_sig = v(level)[worst]
let worst  = vecmin(index + 1e9 * (ron_cal lt ron_cal_max_ohm))
let at_cal = v(level)[worst]
echo "signal path worst at $&at_sig V, calibration path worst at $&at_cal V"

print ron_max_ohm ron_cal_max_ohm
.endc

.end
