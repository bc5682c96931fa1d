* comp_trim_steps.sp
* =============================================================================
* comp_trim_steps.sp     Sink current of the drawn comp_trim over its codes
* =============================================================================

* =============================================================================
* Supplies and bias
* =============================================================================

Vss   vss  0 0
Vdda  vdda 0 {vdd}
Vddd  vddd 0 {vddd}

* comparator tail line, as the bias cell's W 4 L 1 diode at 10 uA
Ibias vdda nbias 10u
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* =============================================================================
* Device under test
* =============================================================================

* The trim node is held where a sign cascode's source sits in the core.
Vtrim trim vss 0.7

* Each code bit follows a 0 or 1 V select source, scaled to vddd.
Vs5 s5 vss 0
Vs4 s4 vss 0
Vs3 s3 vss 0
Vs2 s2 vss 0
Vs1 s1 vss 0
Vs0 s0 vss 0
Bt5 t5 vss v = v(s5) * v(vddd)
Bt4 t4 vss v = v(s4) * v(vddd)
Bt3 t3 vss v = v(s3) * v(vddd)
Bt2 t2 vss v = v(s2) * v(vddd)
Bt1 t1 vss v = v(s1) * v(vddd)
Bt0 t0 vss v = v(s0) * v(vddd)

Xdut vdda vddd vss nbias trim sp sn t5 t4 t3 t2 t1 t0 comp_trim

* =============================================================================
* Analysis
* =============================================================================

.control
* vectors made before the first analysis stay visible from every later plot
let sink = vector(32)
let sign_ok = 1
let code = 0
while code < 32
  let rest = code
  let b4 = floor(rest / 16)
  let rest = rest - 16 * b4
  let b3 = floor(rest / 8)
  let rest = rest - 8 * b3
  let b2 = floor(rest / 4)
  let rest = rest - 4 * b2
  let b1 = floor(rest / 2)
  let b0 = rest - 2 * b1
  alter vs4 dc = $&b4
  alter vs3 dc = $&b3
  alter vs2 dc = $&b2
  alter vs1 dc = $&b1
  alter vs0 dc = $&b0
  op
  let sink[code] = -i(vtrim)
  let code = code + 1
end

* sign: t5 low selects sn, high selects sp
if v(sn) < v(vddd) / 2 or v(sp) > v(vddd) / 2
  let sign_ok = 0
end
alter vs5 dc = 1
op
if v(sp) < v(vddd) / 2 or v(sn) > v(vddd) / 2
  let sign_ok = 0
end

* A step is the sink's rise from one code to the next, in units of the mean
* step, so a missing unit reads -1 and a reversed bit less than -1.
let unit = (sink[31] - sink[0]) / 31
let monotonic = 1
let dnl_lsb = 0
let k = 1
while k < 32
  let step = (sink[k] - sink[k - 1]) / unit
  if step <= 0
    let monotonic = 0
  end
  if abs(step - 1) > dnl_lsb
    let dnl_lsb = abs(step - 1)
  end
  let k = k + 1
end
let unit_ua = unit * 1e6
let full_ua = (sink[31] - sink[0]) * 1e6
let idle_na = sink[0] * 1e9
print unit_ua full_ua idle_na dnl_lsb monotonic sign_ok
.endc

.end
