* power: converter power at 100 MS/s with a 10 MHz input
* =============================================================================
* power.sp     Supply, reference and bias power after calibration
* =============================================================================
.param tclk=10n
.param trst={5.2*tclk}
.model spanfold_logic d_cosim simulation="$ROOT/build/cosim/spanfold_cosim.so" delay=50p
.include bench/fixture.spice

* 10 MHz at -0.5 dBFS from edge 72 on, after cal_done near edge 62
Vd vd 0 sin(0 0.3776 10Meg {72*tclk} 0 0)

* Power at the supplies. The bias current is already drawn through vdda.
* The ladder's current is counted at vdda as well, because an on-chip
* reference buffer would take it from the analog supply, not at the 0.4 V
* that the ladder itself drops.
Bpa pa 0 v = -i(Vdda)*v(vdda)
Bpd pd 0 v = -i(Vddd)*v(vddd)
Bpr pr 0 v = -i(Vreft)*v(vdda)
Bpl pl 0 v = -i(Vreft)*v(reft) - i(Vrefb)*v(refb)

.control
save v(pa) v(pd) v(pr) v(pl) v(done_a)
tran 1n 1.32u 0 1n
meas tran analog_w avg v(pa) from=720n to=1320n
meas tran digital_w avg v(pd) from=720n to=1320n
meas tran reference_w avg v(pr) from=720n to=1320n
meas tran ladder_w avg v(pl) from=720n to=1320n
let power_mw = (analog_w + digital_w + reference_w) * 1e3
let analog_mw = analog_w * 1e3
let digital_mw = digital_w * 1e3
let reference_mw = reference_w * 1e3
let ladder_mw = ladder_w * 1e3
echo "power_mw = $&power_mw"
echo "analog_mw = $&analog_mw"
echo "digital_mw = $&digital_mw"
echo "reference_mw = $&reference_mw"
echo "ladder_mw = $&ladder_mw"
.endc
.end
