Cuprix core_bank: differential tank capacitance of the core at every bank code, low band
* ----------------------------------------------------------------------------
* core_bank.sp: the core's tank capacitance at every bank code
* ----------------------------------------------------------------------------
.param code=0 vcm=0.55 vtune=0.6 ftest=2.3e9
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)} bit2={floor(code/4)}
Xcore avdd 0 itail tp tn la lb vtune band code2 code1 code0 vgp ct core_en vmid vvg vlo core
Vavdd avdd 0 {vdd}
Itail avdd itail 0.7m
Vvgp vgp 0 0
Vvtune vtune 0 {vtune}
Vband band 0 0
Vcode0 code0 0 {dvdd*bit0}
Vcode1 code1 0 {dvdd*bit1}
Vcode2 code2 0 {dvdd*bit2}
Vcoreen core_en 0 {dvdd}
Vvmid vmid 0 {vdd/2}
Vvvg vvg 0 {vdd/5}
Vvlo vlo 0 {vdd/20}
Vct ct 0 {vcm}
Vla la 0 {vcm}
Vlb lb 0 {vcm}
* tp and tn held at the tank's common mode and driven 1 V differential
Vtp tp 0 dc {vcm} ac 0.5
Vtn tn 0 dc {vcm} ac 0.5 180
* Start every operating point with gmin stepping. The plain Newton pass from zero can settle on
* a false root of the rppd model (inner nodes of RGP1/RGP2 near 1e14 V, amperes through vgp),
* and the AC solve around it reads those codes 22 to 25 fF low.
.options noopiter
.control
let cdiff = vector(8)
let leak = vector(8)
* C = Im(Y)/w: the cross-tank capacitance plus half of each node's capacitance to ground
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  op
  let leak[$c] = abs(i(vvgp)) + abs(i(vvvg)) + abs(i(vvmid)) + abs(i(vvlo))
  ac lin 1 2.3e9 2.3e9
  let idiff = (i(vtn) - i(vtp)) / 2
  let c_now = imag(idiff / (v(tp) - v(tn))) / (2 * pi * 2.3e9)
  let cdiff[$c] = c_now
  echo "code $c cdiff $&c_now"
end
let steps = vector(7)
let k = 0
while k < 7
  let steps[k] = cdiff[k] - cdiff[k + 1]
  let k = k + 1
end
let mean = (cdiff[0] - cdiff[7]) / 7
let dev = abs(steps - mean) / mean
let dnl = vecmax(dev)
let cmax = cdiff[0] * 1e15
let cmin = cdiff[7] * 1e15
let lsb = mean * 1e15
let range = cmax - cmin
let leak_max = vecmax(leak)
* At a true operating point no DC current flows into vgp, vvg, vmid or vlo (gates and bias resistors only)
if leak_max < 1e-6
  echo "dnl_lsb = $&dnl"
else
  echo "false operating point: $&leak_max A into vgp, vvg, vmid and vlo, so no dnl_lsb"
end
echo "cmax_ff = $&cmax"
echo "cmin_ff = $&cmin"
echo "lsb_ff = $&lsb"
echo "range_ff = $&range"
.endc
.end
