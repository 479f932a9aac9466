* seigm_bias: bias bus into one cascoded unit of each kind

.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
vload vload 0 {vdd}

* reference: 10 uA with 10 MOhm and 1 pF
iref 0 iref dc 10u
rsource iref 0 10meg
csource iref 0 1p

* enable: low, high from 1 us to 21 us, through 10 kOhm
ven enable 0 pulse(0 {vdd} 1u 10n 10n 20u 80u)
xren enable en 0 rppd w=0.5u l=19.41u

xbias vdd vss iref en enb enc encb vbn vcn vbp vcp vbu vcu vcout seigm_bias

* nmos unit
xnunit ndrain vbn 0 0 sg13_hv_nmos w=5u l=2u
xncas nout vcn ndrain 0 sg13_hv_nmos w=5u l=1u
vnout nout 0 {vdd/2}

* pmos unit
xpunit pdrain vbp vload vload sg13_hv_pmos w=10u l=2u
xpcas pout vcp pdrain vload sg13_hv_pmos w=10u l=1u
vpout pout 0 {vdd/2}

* dac unit
xuunit udrain vbu 0 0 sg13_hv_nmos w=2.5u l=20u
xucas uout vcu udrain 0 sg13_hv_nmos w=2u l=1u
vuout uout 0 {vdd/2}

* dac output cascode at full scale
xocas oout vcout osource 0 sg13_hv_nmos w=25u l=1u
iosink osource 0 dc 42u
voout oout 0 {vdd-1.1}

.control
save i(vdd) i(vnout) i(vpout) i(vuout) v(iref) v(ndrain) v(pdrain) v(udrain) v(osource) v(vload) v(enb)
tran 20n 40u
linearize

* enabled at 20 us, disabled at 39 us
let on = 1000
let off = 1950
let in = -i(vnout)[on]*1e6
let ip = i(vpout)[on]*1e6
let iu = -i(vuout)[on]*1e6
let viref = v(iref)[on]
let idd = -i(vdd)[on]*1e6
let idd_off = -i(vdd)[off]*1e6
let in_off = -i(vnout)[off]*1e9
let ndrain = v(ndrain)[on]
let pdrop = v(vload)[on] - v(pdrain)[on]
let udrain = v(udrain)[on]
let casv = v(osource)[on]
let enbon = v(enb)[on]
let enboff = v(enb)[off]
echo "in_ua = $&in"
echo "ip_ua = $&ip"
echo "iu_ua = $&iu"
echo "viref_v = $&viref"
echo "idd_ua = $&idd"
echo "idd_off_ua = $&idd_off"
echo "in_off_na = $&in_off"
echo "ndrain_v = $&ndrain"
echo "pdrop_v = $&pdrop"
echo "udrain_v = $&udrain"
echo "cas_v = $&casv"
echo "enb_on_v = $&enbon"
echo "enb_off_v = $&enboff"
.endc

.end
