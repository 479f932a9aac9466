seigm full-scale gm at 50 mV dc input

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
let gm = 1e6*(id[1] - id[0])/(vd[1] - vd[0])
echo "gm_fs_us = $&gm"
.endc

.end
