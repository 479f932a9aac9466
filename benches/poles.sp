seigm pole of each signal node at code 63, from its driving-point impedance

.param code=63
.include benches/fixture.spice
.include benches/codepins.spice
vip inp_src cmi dc 0

* test currents, one switched on at a time
iprobe_da 0 xdut.xpair.da dc 0 ac 0
iprobe_na 0 xdut.xpair.na dc 0 ac 0
iprobe_sqa 0 xdut.sqa dc 0 ac 0
iprobe_sum 0 xdut.xcore.sum_a dc 0 ac 0
iprobe_cross 0 xdut.xcore.cross_a dc 0 ac 0

.control
save v(xdut.xpair.da) v(xdut.xpair.na) v(xdut.sqa) v(xdut.xcore.sum_a) v(xdut.xcore.cross_a)

alter @iprobe_da[acmag] = 1
ac dec 40 100k 10g
let z = abs(v(xdut.xpair.da))
let edge = z[0]/sqrt(2)
meas ac pole_da_hz when z=edge fall=1
let pole = pole_da_hz/1e6
echo "pole_da_mhz = $&pole"
alter @iprobe_da[acmag] = 0
destroy all

alter @iprobe_na[acmag] = 1
ac dec 40 100k 10g
let z = abs(v(xdut.xpair.na))
let edge = z[0]/sqrt(2)
meas ac pole_na_hz when z=edge fall=1
let pole = pole_na_hz/1e6
echo "pole_na_mhz = $&pole"
alter @iprobe_na[acmag] = 0
destroy all

alter @iprobe_sqa[acmag] = 1
ac dec 40 100k 10g
let z = abs(v(xdut.sqa))
let edge = z[0]/sqrt(2)
meas ac pole_sqa_hz when z=edge fall=1
let pole = pole_sqa_hz/1e6
echo "pole_sqa_mhz = $&pole"
alter @iprobe_sqa[acmag] = 0
destroy all

alter @iprobe_sum[acmag] = 1
ac dec 40 100k 10g
let z = abs(v(xdut.xcore.sum_a))
let edge = z[0]/sqrt(2)
meas ac pole_sum_hz when z=edge fall=1
let pole = pole_sum_hz/1e6
echo "pole_sum_mhz = $&pole"
alter @iprobe_sum[acmag] = 0
destroy all

alter @iprobe_cross[acmag] = 1
ac dec 40 100k 10g
let z = abs(v(xdut.xcore.cross_a))
let edge = z[0]/sqrt(2)
meas ac pole_cross_hz when z=edge fall=1
let pole = pole_cross_hz/1e6
echo "pole_cross_mhz = $&pole"
alter @iprobe_cross[acmag] = 0
destroy all
.endc

.end
