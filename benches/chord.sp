seigm chord Gm at codes 8, 32 and 63 at 50 mV dc input

.param code=63
.include benches/fixture.spice
.include benches/codepins.spice
vip inp_src cmi dc 0
.options method=gear reltol=1e-5 abstol=1e-13

.control
save i(vloadp) i(vloadn) v(inp) v(inn)
foreach code 8 32 63
  alterparam code = $code
  reset
  dc vip -0.025 0.025 0.05
  let id = (i(vloadp) - i(vloadn))/2
  let vd = v(inp) - v(inn)
  let gm_us = 1e6*(id[1] - id[0])/(vd[1] - vd[0])
  echo "gm{$code}_us = $&gm_us"
end
.endc

.end
