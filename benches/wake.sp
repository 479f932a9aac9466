seigm output current after enable, code 63, 50 mV dc input

.param hi={vdd}
.include benches/fixture.spice
vgm5 gm5_src 0 {hi}
vgm4 gm4_src 0 {hi}
vgm3 gm3_src 0 {hi}
vgm2 gm2_src 0 {hi}
vgm1 gm1_src 0 {hi}
vgm0 gm0_src 0 {hi}
vip inp_src cmi dc 0.025

* the edge at 1 us, which measure.wake takes as its default
ven en_src 0 pwl(0 0 1u 0 1.01u {hi})
.options method=gear reltol=1e-4 abstol=1e-13

.control
save i(vloadp) i(vloadn)
tran 2n 10u 0 10n
let id = (i(vloadp) - i(vloadn))/2
linearize id
set wr_singlescale
set wr_vecnames
wrdata wake.dat id
.endc

.end
