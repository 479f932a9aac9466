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

* smallest vds - vdsat at 150 mV, both loop levels
set devices = ( xtail_a xtail_b xtail_ref xm1 xm2 xn1d xnc1 xn1a xnc1a xn2d xnc2 xn2b xnc2b xrep_sink xcx_rep )
set pdevices = ( xtail_src xp1 xp2 xbleed_a xbleed_b xp1b xp2a xp1n xpc1n xp2n xpc2n xrep_load xrep_cas xcx_src )
set margin = 10
foreach level 20u 46.5u
  alter iloop dc = $level
  foreach input -0.075 0.075
    alter vdiff dc = $input
    op
    foreach device $devices
      let headroom = @n.xdut.{$device}.nsg13_hv_nmos[vds] - @n.xdut.{$device}.nsg13_hv_nmos[vdss]
      if headroom < $margin
        set margin = "$&headroom"
        set worst = $device
      end
    end
    foreach device $pdevices
      let headroom = abs(@n.xdut.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.{$device}.nsg13_hv_pmos[vdss])
      if headroom < $margin
        set margin = "$&headroom"
        set worst = $device
      end
    end
  end
end
let margin_mv = 1000*$margin
echo "margin_mv = $&margin_mv"
echo "smallest margin in $worst"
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
set offn = ( $devices xoff_vcx xoff_tail )
set offp = ( $pdevices xoff_src_a xoff_src_b xoff_da xoff_db xoff_y1n xoff_y2n xoff_na xoff_nb xoff_rep xoff_vcq )
let off_vmax_v = 0
let pass = 0
foreach type nmos pmos
  if pass = 0
    set list = ( $offn )
  else
    set list = ( $offp )
  end
  let pass = pass + 1
  foreach device $list
    let vds = @n.xdut.{$device}.nsg13_hv_{$type}[vds]
    let vgs = @n.xdut.{$device}.nsg13_hv_{$type}[vgs]
    let vsb = @n.xdut.{$device}.nsg13_hv_{$type}[vsb]
    let terminals = vector(6)
    let terminals[0] = abs(vds)
    let terminals[1] = abs(vgs)
    let terminals[2] = abs(vsb)
    let terminals[3] = abs(vgs-vds)
    let terminals[4] = abs(vds+vsb)
    let terminals[5] = abs(vgs+vsb)
    if vecmax(terminals) > off_vmax_v
      let off_vmax_v = vecmax(terminals)
      set offworst = $device
    end
  end
end
echo "off_vmax_v = $&off_vmax_v"
echo "largest off-state voltage in $offworst"
.endc
.end
