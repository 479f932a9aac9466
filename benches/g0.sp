seigm chord intercept of Gm through codes 2 and 63 at 50 mV dc input

.param code=63
.include benches/fixture.spice
.include benches/codepins.spice
vip inp_src cmi dc 0
.options method=gear reltol=1e-5 abstol=1e-13

.control
save i(vloadp) i(vloadn) v(inp) v(inn)
dc vip -0.025 0.025 0.05
let id = (i(vloadp) - i(vloadn))/2
let vd = v(inp) - v(inn)
let gm63 = (id[1] - id[0])/(vd[1] - vd[0])
set gm63 = "$&gm63"

* code 2: only gm1 high
alter vgm0 dc = 0
alter vgm2 dc = 0
alter vgm3 dc = 0
alter vgm4 dc = 0
alter vgm5 dc = 0
dc vip -0.025 0.025 0.05
let id = (i(vloadp) - i(vloadn))/2
let vd = v(inp) - v(inn)
let gm2 = (id[1] - id[0])/(vd[1] - vd[0])

let g0 = (63*gm2 - 2*$gm63)/($gm63 - gm2)
let gm2_us = gm2*1e6
let gm63_us = $gm63*1e6
echo "gm2_us = $&gm2_us"
echo "gm63_us = $&gm63_us"
echo "g0_steps = $&g0"
.endc

.end
