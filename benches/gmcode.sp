seigm gm against code at 50 mV dc input

.param hi={vdd}
.param hold=4u
.include benches/fixture.spice

* code k is held from k*hold to (k+1)*hold, the input is +50 mV for the first half of each hold and -50 mV
* for the second, and both are read just before they change; the steps keep logic edges out of a dc solve
vgm0 gm0_src 0 pulse(0 {hi} {hold} 10n 10n {hold-10n} {2*hold})
vgm1 gm1_src 0 pulse(0 {hi} {2*hold} 10n 10n {2*hold-10n} {4*hold})
vgm2 gm2_src 0 pulse(0 {hi} {4*hold} 10n 10n {4*hold-10n} {8*hold})
vgm3 gm3_src 0 pulse(0 {hi} {8*hold} 10n 10n {8*hold-10n} {16*hold})
vgm4 gm4_src 0 pulse(0 {hi} {16*hold} 10n 10n {16*hold-10n} {32*hold})
vgm5 gm5_src 0 pulse(0 {hi} {32*hold} 10n 10n {32*hold-10n} {64*hold})
ven en_src 0 {hi}
vip inp_src cmi pulse(0.025 -0.025 {hold/2} 10n 10n {hold/2-10n} {hold})
.options method=gear reltol=3e-5 abstol=1e-13 klu

.control
save i(vloadp) i(vloadn) v(inp) v(inn)
tran 100n 256u 0 100n
let id = (i(vloadp) - i(vloadn))/2
let vd = v(inp) - v(inn)
linearize id vd
let count = 62
let code = vector(count)
let vdp = vector(count)
let vdn = vector(count)
let idp = vector(count)
let idn = vector(count)
let k = 0
while k < count
  let positive = (k + 2)*40 + 19
  let negative = (k + 2)*40 + 39
  let code[k] = k + 2
  let vdp[k] = vd[positive]
  let vdn[k] = vd[negative]
  let idp[k] = id[positive]
  let idn[k] = id[negative]
  let k = k + 1
end

setplot new
let code = tran2.code
let vdp = tran2.vdp
let vdn = tran2.vdn
let idp = tran2.idp
let idn = tran2.idn
setscale code
set wr_singlescale
set wr_vecnames
wrdata gmcode.dat vdp vdn idp idn
.endc

.end
