* bias_startup: start-up of the constant-gm core
* =============================================================================
* bias_startup.sp     Core current from a supply ramp and from zero current
* =============================================================================
.include spice/bias.spice
.include spice/trim_dac.spice

* =============================================================================
* Supply ramp
* =============================================================================

* both supplies from 0 to the corner's levels in 1 us, istart from vdda
Vdda   vdda 0 pwl(0 0 1u {vdd})
Vddd   vddd 0 pwl(0 0 1u {vddd})
Istart vdda istart 1u
Xbias vdda 0 istart itref nbias_pre nbias_a nbias_t nbias_cmp bias
Xtrim vdda vddd 0 itref vddd 0 0 0 nbias_t trim_dac

* =============================================================================
* Held supply, core at zero current
* =============================================================================

* A second copy runs from held supplies. The .ic lines hold its loop with
* both mirrors off through the operating point and release it at t = 0.
Vdda_h   vdda_h 0 {vdd}
Vddd_h   vddd_h 0 {vddd}
Istart_h vdda_h istart_h 1u
Xheld vdda_h 0 istart_h itref_h nbias_pre_h nbias_a_h nbias_t_h nbias_cmp_h bias
Xtrim_h vdda_h vddd_h 0 itref_h vddd_h 0 0 0 nbias_t_h trim_dac
.ic v(xheld.ng1)=0 v(xheld.sg2)=0 v(xheld.pg)={vdd}

* =============================================================================
* Analysis
* =============================================================================

.control
save v(vdda) v(xbias.pg) v(xheld.pg) @m.xbias.xpg2.msky130_fd_pr__pfet_01v8[id] @m.xheld.xpg2.msky130_fd_pr__pfet_01v8[id]
tran 1n 4u 0 5n

* core current, that of the pmos diode XPG2, in uA
let ramp = abs(@m.xbias.xpg2.msky130_fd_pr__pfet_01v8[id]) * 1e6
let held = abs(@m.xheld.xpg2.msky130_fd_pr__pfet_01v8[id]) * 1e6

* final value and the last rise through 90 % of it
meas tran ramp_end find ramp at=4u
meas tran held_end find held at=4u
meas tran ramp_before find ramp at=3u
let ramp_level = 0.9 * ramp_end
let held_level = 0.9 * held_end
meas tran ramp_at when ramp=$&ramp_level rise=last
meas tran held_at when held=$&held_level rise=last

let core_ua         = ramp_end
let core_held_ua    = held_end
let core_drift_pct  = (ramp_end - ramp_before) / ramp_end * 100
let held_start_ua   = held[0]
let startup_ramp_us = ramp_at * 1e6
let startup_held_us = held_at * 1e6
let startup_us      = startup_ramp_us
if startup_held_us > startup_us
  let startup_us = startup_held_us
end
print core_ua core_held_ua core_drift_pct held_start_ua startup_ramp_us startup_held_us startup_us
.endc
.end
