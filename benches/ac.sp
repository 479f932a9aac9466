seigm bandwidth of the output current at code 63

.param code=63
.include benches/fixture.spice
.include benches/codepins.spice
vip inp_src cmi dc 0 ac 0.5

.control
save i(vloadp) i(vloadn)
ac dec 40 10k 1g
let id = abs((i(vloadp) - i(vloadn))/2)
let low = id[0]
let edge = low/sqrt(2)
meas ac f3db when id=edge fall=1
let bw = f3db/1e6
let gm_ac = low*1e6
echo "gm10k_us = $&gm_ac"
echo "bw_mhz = $&bw"
let response = (i(vloadp) - i(vloadn))/2
let gm_us = abs(response)*1e6
let phase_deg = cph(response)*180/pi
set wr_singlescale
set wr_vecnames
wrdata ac.dat gm_us phase_deg
.endc

.end
