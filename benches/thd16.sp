seigm thd of the output current at code 16, 100 mV peak, 10 kHz

.param code=16
.include benches/fixture.spice
.include benches/codepins.spice
vip inp_src cmi dc 0 sin(0 0.05 10k)
.options method=gear reltol=1e-5 abstol=1e-13 klu

.control
save i(vloadp) i(vloadn)
tran 50n 120u 0 50n
let id = (i(vloadp) - i(vloadn))/2
linearize id
set wr_singlescale
set wr_vecnames
wrdata thd.dat id
.endc

.end
