seigm supply power at code 63, 100 mV peak, 10 kHz

.param code=63
.include benches/fixture.spice
.include benches/codepins.spice
vip inp_src cmi dc 0 sin(0 0.05 10k)
.options method=gear reltol=1e-4 klu

.control
save i(vsupply)
tran 200n 110u 0 200n
meas tran isupply avg i(vsupply) from=10u to=110u
let p = -1e3*isupply*@vsupply[dc]
echo "p_mw = $&p"
.endc

.end
