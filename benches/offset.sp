seigm input-referred offset at code 32

.param code=32
.include benches/fixture.spice
.include benches/codepins.spice
vip inp_src cmi dc 0
.options method=gear reltol=1e-5 abstol=1e-13

.control
save i(vloadp) i(vloadn) v(inp) v(inn)
dc vip -0.025 0.025 0.025
let id = (i(vloadp) - i(vloadn))/2
let vd = v(inp) - v(inn)
let gm = (id[2] - id[0])/(vd[2] - vd[0])
let vos = 1e3*id[1]/gm
let gm32 = gm*1e6
echo "gm32_us = $&gm32"
echo "vos_mv = $&vos"
.endc

.end
