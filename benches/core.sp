seigm_core block bench

* supplies, the core on its own source
vcore vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vcm vcm 0 1.65

* bias bus stand-in from kit unit devices
icn vdd_bench vcn 10u
xcn_diode vcn vcn cn_source 0 sg13_hv_nmos w=5u l=1u
vcn_hold cn_source 0 0.5
ibn vdd_bench vbn 10u
xbn_cascode vbn vcn bn_drain 0 sg13_hv_nmos w=5u l=1u
xbn_unit bn_drain vbn 0 0 sg13_hv_nmos w=5u l=2u
icp vcp 0 10u
xcp_diode vcp vcp cp_source vdd_bench sg13_hv_pmos w=10u l=1u
vcp_hold cp_source 0 {vdd-0.5}
ibp vbp 0 10u
xbp_cascode vbp vcp bp_drain vdd_bench sg13_hv_pmos w=10u l=1u
xbp_unit bp_drain vbp vdd_bench vdd_bench sg13_hv_pmos w=10u l=2u

* input currents in uA, set by the control voltages
vix ix 0 31.5
vim im 0 0
xdac_cascode_a sqa vcn dac_a 0 sg13_hv_nmos w=20u l=1u ng=2
bdac_a dac_a 0 i=1e-6*v(ix)
bpair_a sqa 0 i=1e-6*v(im)
cpair_a sqa 0 40f
iac_a sqa 0 dc 0 ac 1
xdac_cascode_b sqb vcn dac_b 0 sg13_hv_nmos w=20u l=1u ng=2
bdac_b dac_b 0 i=1e-6*v(ix)
bpair_b sqb 0 i=-1e-6*v(im)
cpair_b sqb 0 40f
iac_b sqb 0 dc 0 ac 1 180

xdut vdd 0 sqa sqb outp outn vbn vcn vbp vcp seigm_core

* channel loads
vread_p outp load_p 0
xload_res_p load_p vcm 0 rppd w=2u l=77u b=0
xload_cap_p load_p vcm cap_cmim w=18.26u l=18.26u
vread_n outn load_n 0
xload_res_n load_n vcm 0 rppd w=2u l=77u b=0
xload_cap_n load_n vcm cap_cmim w=18.26u l=18.26u

.options method=gear reltol=1e-4

.control
save vread_p#branch vread_n#branch ix

* chord gain over ix at im = +-8 uA
alter vim dc=8
dc vix 1 31.5 0.5
let id_plus = (i(vread_p) - i(vread_n))/2
alter vim dc=-8
dc vix 1 31.5 0.5
let id_minus = (i(vread_p) - i(vread_n))/2
let ix_ua = v(ix)
let gain = (dc1.id_plus - id_minus)/16e-6
let ac63 = gain[61]
let ac32 = gain[30]
let ac8 = gain[6]
echo "ac63 = $&ac63"
set ac63 = $&ac63
echo "ac32 = $&ac32"
set ac32 = $&ac32
echo "ac8 = $&ac8"

* least-squares line gain = k*(ix + ix0)
let mean_x = mean(ix_ua)
let mean_g = mean(gain)
let k_per_ua = mean((ix_ua - mean_x)*(gain - mean_g))/mean((ix_ua - mean_x)*(ix_ua - mean_x))
let ix0_ua = (mean_g - k_per_ua*mean_x)/k_per_ua
let g0_step = ix0_ua/0.5
let fit = k_per_ua*(ix_ua + ix0_ua)
let bow_pct = 100*vecmax(abs(gain - fit))/(k_per_ua*(31.5 + ix0_ua))
echo "k_per_ua = $&k_per_ua"
echo "ix0_ua = $&ix0_ua"
echo "g0_step = $&g0_step"
echo "bow_pct = $&bow_pct"

* full scale, im = +-24 uA
save vread_p#branch vread_n#branch vcore#branch sqa xdut.sum_a xdut.cross_a
set devices = ( xstack_top.nsg13_hv_pmos xstack_bottom.nsg13_hv_pmos xdiode_a.nsg13_hv_pmos
+ xstack_a.nsg13_hv_pmos xcopy_a.nsg13_hv_pmos xcopy_cas_a.nsg13_hv_pmos xdiode_b.nsg13_hv_pmos
+ xstack_b.nsg13_hv_pmos xcopy_b.nsg13_hv_pmos xcopy_cas_b.nsg13_hv_pmos xrep_source.nsg13_hv_pmos
+ xrep_cascode.nsg13_hv_pmos xcross_diode_a.nsg13_hv_pmos xcross_copy_a.nsg13_hv_pmos
+ xcross_diode_b.nsg13_hv_pmos xcross_copy_b.nsg13_hv_pmos xstack_sink.nsg13_hv_nmos
+ xrep_diode.nsg13_hv_nmos xped_a.nsg13_hv_nmos xped_cas_a.nsg13_hv_nmos xped_b.nsg13_hv_nmos
+ xped_cas_b.nsg13_hv_nmos xsum_diode_a.nsg13_hv_nmos xdirect_a.nsg13_hv_nmos xcross_a.nsg13_hv_nmos
+ xsum_diode_b.nsg13_hv_nmos xdirect_b.nsg13_hv_nmos xcross_b.nsg13_hv_nmos )
alter vix dc=31.5
set margin = 10
set odd = 0
foreach sign 1 -1
  let level = 24*$sign
  alter vim dc=$&level
  op
  let odd = $odd + $sign*(i(vread_p) - i(vread_n))/4
  set odd = "$&odd"
  foreach device $devices
    let headroom = @n.xdut.{$device}[vds] - @n.xdut.{$device}[vdss]
    if headroom < $margin
      set margin = "$&headroom"
      set worst = $device
    end
  end
end
let margin_mv = 1000*$margin
let lin24_pct = 100*(1 - $odd/($ac63*24e-6))
echo "lin24_pct = $&lin24_pct"
echo "margin_mv = $&margin_mv"
echo "smallest margin in $worst"

* supply current at zero input
alter vim dc=0
op
let idd_ua = -1e6*i(vcore)
echo "idd_ua = $&idd_ua"

* pole of id at ix = 31.5 uA
ac dec 40 1e4 1e9
let id_mag = abs((i(vread_p) - i(vread_n))/2)
let relative = id_mag/id_mag[0]
meas ac pole_hz when relative=0.70711 fall=1
let pole_mhz = pole_hz/1e6
echo "pole_mhz = $&pole_mhz"

* node poles: sqa from im, sum from sqa, cross from sum
let sqa_gain = abs(v(sqa))/abs(v(sqa))[0]
let sum_gain = abs(v(xdut.sum_a)/v(sqa))/abs(v(xdut.sum_a)/v(sqa))[0]
let cross_gain = abs(v(xdut.cross_a)/v(xdut.sum_a))/abs(v(xdut.cross_a)/v(xdut.sum_a))[0]
meas ac sqa_hz when sqa_gain=0.70711 fall=1
meas ac sum_hz when sum_gain=0.70711 fall=1
meas ac cross_hz when cross_gain=0.70711 fall=1
let sqa_pole_mhz = sqa_hz/1e6
let sum_pole_mhz = sum_hz/1e6
let cross_pole_mhz = cross_hz/1e6
echo "sqa_pole_mhz = $&sqa_pole_mhz"
echo "sum_pole_mhz = $&sum_pole_mhz"
echo "cross_pole_mhz = $&cross_pole_mhz"

* input-referred offset at ix = 16 uA, as im
alter vix dc=16
op
let im_offset_na = 1e9*(i(vread_p) - i(vread_n))/2/$ac32
echo "im_offset_na = $&im_offset_na"
.endc

.end
