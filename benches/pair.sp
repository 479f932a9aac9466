seigm_pair block bench
vsup vdd 0 {vdd}
vmeas vdd vddp 0

* bias bus stand-in, unit devices fed by ideal 10 uA
ibn vdd vbn 10u
xbnc vbn vcn bns 0 sg13_hv_nmos w=5u l=1u
xbnu bns vbn 0 0 sg13_hv_nmos w=5u l=2u
icn vdd vcn 10u
xcnd vcn vcn cns 0 sg13_hv_nmos w=5u l=1u
vcns cns 0 0.5
ibp vbp 0 10u
xbpc vbp vcp bps vdd sg13_hv_pmos w=10u l=1u
xbpu bps vbp vdd vdd sg13_hv_pmos w=10u l=2u
icp vcp 0 10u
xcpd vcp vcp cps vdd sg13_hv_pmos w=10u l=1u
vcps vdd cps 0.5

* inputs, 1.65 V common mode, 1 kohm rppd each
vcm cm 0 1.65
vdiff ps cm dc 0 ac 0.5
ediff ns cm ps cm -1
xrp ps inp 0 rppd w=1u l=3.6u
xrn ns inn 0 rppd w=1u l=3.6u

* outputs held at vdd - 1.1 V
vqa qa 0 {vdd-1.1}
vqb qb 0 {vdd-1.1}

* ac probes for the load and cross-mirror poles
ida 0 xdut.da dc 0 ac 0
ina 0 xdut.na dc 0 ac 0

xdut vddp 0 inp inn qa qb vbn vcn vbp vcp seigm_pair

.control
save i(vqa) i(vqb) i(vmeas) v(ps) v(ns) v(vdd) v(xdut.da) v(xdut.na)
op
let vddv = v(vdd)
let idd_ua = i(vmeas)*1e6
let icommon_ua = -(i(vqa)+i(vqb))/2*1e6
echo "idd_ua = $&idd_ua"
echo "icommon_ua = $&icommon_ua"

dc vdiff -0.075 0.075 0.005
let vin = v(ps)-v(ns)
let im = -(i(vqa)-i(vqb))/2
let gm1 = (im[20]-im[10])/(vin[20]-vin[10])
let gm1_us = gm1*1e6
let vos_mv = im[15]/gm1*1e3
let lin150_pct = (1-(im[30]-im[0])/(gm1*(vin[30]-vin[0])))*100
echo "gm1_us = $&gm1_us"
echo "vos_mv = $&vos_mv"
echo "lin150_pct = $&lin150_pct"

* output held at vdd - 1.4 V and vdd - 0.9 V, 150 mV input
let vq = op1.vddv-1.4
alter vqa dc = $&vq
alter vqb dc = $&vq
dc vdiff -0.075 0.075 0.075
let imlo = -(i(vqa)-i(vqb))/2
let vq = op1.vddv-0.9
alter vqa dc = $&vq
alter vqb dc = $&vq
dc vdiff -0.075 0.075 0.075
let imhi = -(i(vqa)-i(vqb))/2
let dev = abs(vector(4))
let dev[0] = abs(dc2.imlo[0]/dc1.im[0]-1)
let dev[1] = abs(dc2.imlo[2]/dc1.im[30]-1)
let dev[2] = abs(imhi[0]/dc1.im[0]-1)
let dev[3] = abs(imhi[2]/dc1.im[30]-1)
let outsat_pct = vecmax(dev)*100
echo "outsat_pct = $&outsat_pct"
let vq = op1.vddv-1.1
alter vqa dc = $&vq
alter vqb dc = $&vq

ac dec 20 1e5 1e10
let imac = mag((i(vqb)-i(vqa))/2)
let imlow = imac[0]
let imhalf = imlow/sqrt(2)
meas ac pole_hz when imac=imhalf fall=1
let pole_mhz = pole_hz/1e6
echo "pole_mhz = $&pole_mhz"

alter vdiff ac = 0
alter ida ac = 1
ac dec 20 1e5 1e10
let zda = mag(v(xdut.da))
let zdahalf = zda[0]/sqrt(2)
meas ac pole_da_hz when zda=zdahalf fall=1
let pole_da_mhz = pole_da_hz/1e6
echo "pole_da_mhz = $&pole_da_mhz"

alter ida ac = 0
alter ina ac = 1
ac dec 20 1e5 1e10
let zna = mag(v(xdut.na))
let znahalf = zna[0]/sqrt(2)
meas ac pole_na_hz when zna=znahalf fall=1
let pole_na_mhz = pole_na_hz/1e6
echo "pole_na_mhz = $&pole_na_mhz"
.endc
.end
