seigm common-mode rejection at dc, code 63

.param code=63
.include benches/fixture.spice
.include benches/codepins.spice
vip inp_src cmi dc 0
.options method=gear reltol=1e-5 abstol=1e-13

.control
save i(vloadp) i(vloadn)
let gm = vector(1)
dc vip -0.025 0.025 0.05
let id = (i(vloadp) - i(vloadn))/2
let gm[0] = (id[1] - id[0])/0.1
destroy all
dc vcmin 1.55 1.75 0.2
let id = (i(vloadp) - i(vloadn))/2
let gcm = (id[1] - id[0])/0.2
let cmrr = 20*log10(abs(gm/gcm))
echo "cmrr_db = $&cmrr"
.endc

.end
