* cin: array input capacitance against the input level
.include spice/spanfold_core.spice
.include bench/sources.spice
Vd  vd 0 dc 0 ac 1
Vclk   clk    0 0
Vcal   cal_en 0 0
Vtrim3 trim3  0 {vddd}
Vtrim2 trim2  0 0
Vtrim1 trim1  0 0
Vtrim0 trim0  0 0
Xcore vdda vddd 0 vinp vinn reft refb istart clk cal_en
+ trim3 trim2 trim1 trim0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 spanfold_core
.options itl2=300
.control
let levels = vector(17)*0.05 - 0.4
let cap = vector(17)
let k = 0
while k < 17
  let v = levels[k]
  alter vd dc = $&v
  ac lin 1 100meg 100meg
  let y = (v(sp) - v(vinp)) / 25 / v(vinp)
  let cap[k] = imag(y) / (2*pi*100e6) * 1e12
  let k = k + 1
end
print levels cap
let cin_swing_pf = vecmax(cap) - vecmin(cap)
let cin_max_pf = vecmax(cap)
print cin_swing_pf cin_max_pf
.endc
.end
