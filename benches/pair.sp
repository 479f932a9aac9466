seigm_pair block bench
vsup vdd 0 {vdd}
vmeas vdd vddp 0
ven en 0 {vdd}

* the bias block from a 10 uA reference with 10 Mohm and 1 pF
iref 0 iref dc 10u
rsource iref 0 10meg
csource iref 0 1p
xbias vdd 0 iref en enb enc encb vbn vcn vbp vcp vbu vcu vcout seigm_bias

* inputs, 1.65 V common mode, 1 kohm rppd each
vcm cm 0 1.65
vdiff ps cm dc 0 ac 0.5
ediff ns cm ps cm -1
xrp ps inp 0 rppd w=1u l=3.6u
xrn ns inn 0 rppd w=1u l=3.6u

* squarer loop stand-in: the first cut's loop unit at 20 uA (code 0) or 46.5 uA (code 63)
iloop loop 0 20u
xloop loop loop vdd vdd sg13_hv_pmos w=26u l=3.2u ng=2
eqa qas 0 loop 0 1
vqa qa qas 0
eqb qbs 0 loop 0 1
vqb qb qbs 0

* ac probes for the load and cross-mirror poles
ida 0 xdut.da dc 0 ac 0
ina 0 xdut.na dc 0 ac 0

xdut vddp 0 en enb inp inn qa qb vbn vbp seigm_pair

.control
save i(vqa) i(vqb) i(vmeas) v(ps) v(ns) v(vdd) v(xdut.da) v(xdut.na)
op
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

* common current at the code 63 loop level
alter iloop dc = 46.5u
op
let icommon63_ua = -(i(vqa)+i(vqb))/2*1e6
echo "icommon63_ua = $&icommon63_ua"

* change of im at 150 mV from the code 0 to the code 63 loop level
dc vdiff -0.075 0.075 0.075
let im63 = -(i(vqa)-i(vqb))/2
let dev = abs(vector(2))
let dev[0] = abs(im63[0]/dc1.im[0]-1)
let dev[1] = abs(im63[2]/dc1.im[30]-1)
let outsat_pct = vecmax(dev)*100
echo "outsat_pct = $&outsat_pct"

* code law through the pair alone
* the loop level follows the code, and the chord im at +-50 mV scales an ideal law c - 0.8
setplot const
let law_code = vector(64)
let law_chord = vector(64)
let k = 0
while k < 64
  let level = 20e-6 + k*26.5e-6/63
  alter iloop dc = $&level
  dc vdiff -0.025 0.025 0.05
  let law_chord[k] = ((vqb#branch[1] - vqa#branch[1]) - (vqb#branch[0] - vqa#branch[0]))/2
  let k = k + 1
end
setplot const
let law = law_chord/law_chord[0]*(law_code - 0.8)
let law_c = law_code[2,63]
let law_y = law[2,63]
let law_slope = mean((law_c - mean(law_c))*(law_y - mean(law_y)))/mean((law_c - mean(law_c))^2)
let law_line = mean(law_y) + law_slope*(law_c - mean(law_c))
let law_full = mean(law_y) + law_slope*(63 - mean(law_c))
let code_bow_pct = 100*vecmax(abs(law_y - law_line))/abs(law_full)
let code_chord_pct = 100*(law_chord[63]/law_chord[0] - 1)
echo "code_bow_pct = $&code_bow_pct"
echo "code_chord_pct = $&code_chord_pct"

* device listings at the 150 mV peaks and both loop levels, from which measure.stress takes the smallest
* vds - vdsat of the conducting devices (margin_mv); the extraction renumbers devices, so none is named here
alter iloop dc = 20u
alter vdiff dc = -0.075
op
show all : vds vdss vgs > pair_low_minus.txt
alter vdiff dc = 0.075
op
show all : vds vdss vgs > pair_low_plus.txt
alter iloop dc = 46.5u
alter vdiff dc = -0.075
op
show all : vds vdss vgs > pair_high_minus.txt
alter vdiff dc = 0.075
op
show all : vds vdss vgs > pair_high_plus.txt
alter vdiff dc = 0
alter iloop dc = 20u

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

* disabled: en low, and the bias block puts its nets on their off rails
* the stand-in diode keeps 1 nA, because at zero current its own node needs gmin stepping at ss_cold.
* the run log must not show "Transient op started" after this echo.
echo "off-state operating point"
alter ven dc = 0
alter iloop dc = 1n
op
let idd_off_ua = i(vmeas)*1e6
echo "idd_off_ua = $&idd_off_ua"
show all : vds vdss vgs vsb > pair_off.txt
.endc
.end
