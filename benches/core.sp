seigm_core block bench

* supplies, the core on its own source
vcore vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vcm vcm 0 1.65
btemp celsius 0 v=temper

* enable: on = 1 runs the core, on = 0 puts en low, and the bias block puts every bias net at its off rail
von on 0 1
ben en 0 v=v(on)*v(vdd_bench)

* the bias block from a 10 uA reference with 10 Mohm and 1 pF
iref 0 iref dc 10u
rsource iref 0 10meg
csource iref 0 1p
xbias vdd_bench 0 iref en enb enc encb vbn vcn vbp vcp vbu vcu vcout seigm_bias

* dac stand-in: code units of 10/15 uA through the common output cascode, and ic = 0.8 unit into each input
* the 1 gohm holds the cascode source while the stand-in carries nothing
.param unit_stand = {1e-5/15}
.param ic_stand = {0.8*unit_stand}
vcode code 0 63
xdac_cascode_a sqa vcn dac_a 0 sg13_hv_nmos w=20u l=1u
bdac_a dac_a 0 i=v(on)*v(code)*unit_stand
rdac_a dac_a 0 1g
bic_a vdd_bench sqa i=v(on)*ic_stand
xdac_cascode_b sqb vcn dac_b 0 sg13_hv_nmos w=20u l=1u
bdac_b dac_b 0 i=v(on)*v(code)*unit_stand
rdac_b dac_b 0 1g
bic_b vdd_bench sqb i=v(on)*ic_stand

* pair stand-in: im in uA sunk from sqa and sourced into sqb
* kit devices held off stand in for the drain load of the pair's two pmos copies and its nmos cascode
vim im 0 dc 0 sin(0 0 100k)
bpair_a sqa 0 i=1e-6*v(im)
xpair_copy1_a sqa vdd_bench vdd_bench vdd_bench sg13_hv_pmos w=30u l=3u ng=4
xpair_copy2_a sqa vdd_bench vdd_bench vdd_bench sg13_hv_pmos w=30u l=3u ng=4
xpair_cascode_a sqa 0 0 0 sg13_hv_nmos w=30u l=1u ng=6
xpair_wire_a sqa 0 cparasitic c=30f
bpair_b sqb 0 i=-1e-6*v(im)
xpair_copy1_b sqb vdd_bench vdd_bench vdd_bench sg13_hv_pmos w=30u l=3u ng=4
xpair_copy2_b sqb vdd_bench vdd_bench vdd_bench sg13_hv_pmos w=30u l=3u ng=4
xpair_cascode_b sqb 0 0 0 sg13_hv_nmos w=30u l=1u ng=6
xpair_wire_b sqb 0 cparasitic c=30f

* ac drive, differential for the output and one probe at a time for the node poles
iac_a sqa 0 dc 0 ac 1
iac_b sqb 0 dc 0 ac 1 180
iprobe_sqa 0 sqa dc 0 ac 0
iprobe_sum 0 xdut.sum_a dc 0 ac 0
iprobe_cross 0 xdut.cross_a dc 0 ac 0

xdut vdd 0 en enb en enb sqa sqb outp outn vbn vbp vcp seigm_core

* replicas of the s-node diodes, each held at its s node by an ideal follower, read the squarer outputs without loading the core
* the static pedestal sinks also pull current from s, and their differential part is taken as zero
efollow_a follow_a 0 xdut.sum_a 0 1
vreplica_a follow_a replica_a 0
xreplica_a replica_a replica_a 0 0 sg13_hv_nmos w=7u l=3.5u
efollow_b follow_b 0 xdut.sum_b 0 1
vreplica_b follow_b replica_b 0
xreplica_b replica_b replica_b 0 0 sg13_hv_nmos w=7u l=3.5u

* channel loads
vread_p outp load_p 0
xload_res_p load_p vcm 0 rppd w=2u l=77u b=0
xload_cap_p load_p vcm cap_cmim w=18.26u l=18.26u
vread_n outn load_n 0
xload_res_n load_n vcm 0 rppd w=2u l=77u b=0
xload_cap_n load_n vcm cap_cmim w=18.26u l=18.26u

.options method=gear reltol=1e-4

.control
* disabled operating point, solved first and from nothing
alter von dc=0
alter vcode dc=0
op
show all : vds vdss vgs vsb > core_off.txt
let off_idd_ua = -1e6*i(vcore)
echo "off_idd_ua = $&off_idd_ua"

* im at 50, 100 and 150 mV from the pair bench's gm1 at this corner: 119 uS at tt, 101 ss_hot, 117 ss_cold, 135 ff_cold
let supply = v(vdd)
let celsius_now = v(celsius)
let gm1_us = 119
if supply > 3.45
  let gm1_us = 135
else
  if celsius_now > 75
    let gm1_us = 101
  end
  if celsius_now < 0
    let gm1_us = 117
  end
end
let im_chord = gm1_us*0.05
let im_peak = gm1_us*0.15
let im_thd = gm1_us*0.1
set im_chord = "$&im_chord"
set im_peak = "$&im_peak"
set im_thd = "$&im_thd"
echo "im_chord_ua = $&im_chord"
echo "im_peak_ua = $&im_peak"
destroy all
alter von dc=1

* chord gain over codes 0 to 63, in output current per im
save vread_p#branch vread_n#branch vreplica_a#branch vreplica_b#branch code
alter vim dc=$im_chord
dc vcode 0 63 1
let id_plus = (i(vread_p) - i(vread_n))/2
let squarer_plus = i(vreplica_a) - i(vreplica_b)
alter vim dc=-$im_chord
dc vcode 0 63 1
let id_minus = (i(vread_p) - i(vread_n))/2
let squarer_minus = i(vreplica_a) - i(vreplica_b)
let gain = (dc1.id_plus - id_minus)/(2e-6*$im_chord)
let squarer = (dc1.squarer_plus - squarer_minus)/(2e-6*$im_chord)
let ac63 = gain[63]
let ac32 = gain[32]
let ac8 = gain[8]
let ac2 = gain[2]
echo "ac63 = $&ac63"
echo "ac32 = $&ac32"
echo "ac8 = $&ac8"
echo "ac2 = $&ac2"
set ac32 = "$&ac32"
set ac63 = "$&ac63"

* intercepts in code steps and bow over codes 2 to 63
let codes = v(code)
let g = gain[2,63]
let c = codes[2,63]
let mean_c = mean(c)
let mean_g = mean(g)
let slope = mean((c - mean_c)*(g - mean_g))/mean((c - mean_c)*(c - mean_c))
let g0_steps = mean_g/slope - mean_c
let fit = slope*(c + g0_steps)
let bow_pct = 100*vecmax(abs(g - fit))/abs(slope*(63 + g0_steps))
let g0_chord_steps = (63*gain[2] - 2*gain[63])/(gain[63] - gain[2])
let g0_chord8_steps = (63*gain[8] - 8*gain[63])/(gain[63] - gain[8])
echo "g0_steps = $&g0_steps"
echo "g0_chord_steps = $&g0_chord_steps"
echo "g0_chord8_steps = $&g0_chord8_steps"
echo "bow_pct = $&bow_pct"

* squarer and mirror shares of the bow
* the mirrors' share puts their own gain, output chord over squarer chord, on the squarer's best-fit line
let s = squarer[2,63]
let mean_s = mean(s)
let s_slope = mean((c - mean_c)*(s - mean_s))/mean((c - mean_c)*(c - mean_c))
let s_line = mean_s + s_slope*(c - mean_c)
let s_full = mean_s + s_slope*(63 - mean_c)
let squarer_bow_pct = 100*vecmax(abs(s - s_line))/abs(s_full)
let mirrored = g/s*s_line
let mean_m = mean(mirrored)
let m_slope = mean((c - mean_c)*(mirrored - mean_m))/mean((c - mean_c)*(c - mean_c))
let m_line = mean_m + m_slope*(c - mean_c)
let m_full = mean_m + m_slope*(63 - mean_c)
let mirror_bow_pct = 100*vecmax(abs(mirrored - m_line))/abs(m_full)
let mirror_gain63 = gain[63]/squarer[63]
let mirror_gain2 = gain[2]/squarer[2]
echo "squarer_bow_pct = $&squarer_bow_pct"
echo "mirror_bow_pct = $&mirror_bow_pct"
echo "mirror_gain63 = $&mirror_gain63"
echo "mirror_gain2 = $&mirror_gain2"
destroy all

* full scale at code 63, smallest vds - vdsat over the analog devices
save vread_p#branch vread_n#branch vcore#branch
alter vcode dc=63
set odd = 0
foreach sign 1 -1
  let level = $im_peak*$sign
  alter vim dc=$&level
  op
  let odd = $odd + $sign*(i(vread_p) - i(vread_n))/4
  set odd = "$&odd"
  if $sign > 0
    show all : vds vdss vgs > core_plus.txt
  else
    show all : vds vdss vgs > core_minus.txt
  end
end
let lin_fs_pct = 100*(1 - $odd/($ac63*$im_peak*1e-6))
echo "lin_fs_pct = $&lin_fs_pct"

* supply current at zero input, and the stand-in's unit and ic as solved
alter vim dc=0
op
let idd_ua = -1e6*i(vcore)
echo "idd_ua = $&idd_ua"
let unit_ua = 1e6*@bdac_a[i]/63
let ic_ua = 1e6*@bic_a[i]
echo "unit_ua = $&unit_ua"
echo "ic_ua = $&ic_ua"

* code 0 at zero input, where the s nodes sit lowest
alter vcode dc=0
op
show all : vds vdss vgs > core_zero.txt
alter vcode dc=63
destroy all

* output pole at code 63
save vread_p#branch vread_n#branch sqa xdut.sum_a xdut.cross_a
ac dec 40 1e5 1e9
let id_mag = abs((i(vread_p) - i(vread_n))/2)
let relative = id_mag/id_mag[0]
meas ac pole_hz when relative=0.70711 fall=1
let pole_mhz = pole_hz/1e6
echo "pole_mhz = $&pole_mhz"
destroy all

* node poles from the driving-point impedance, one probe at a time
alter @iac_a[acmag] = 0
alter @iac_b[acmag] = 0
alter @iprobe_sqa[acmag] = 1
ac dec 40 1e5 1e10
let z = abs(v(sqa))
let edge = z[0]/sqrt(2)
meas ac sqa_hz when z=edge fall=1
let sqa_pole_mhz = sqa_hz/1e6
echo "sqa_pole_mhz = $&sqa_pole_mhz"
alter @iprobe_sqa[acmag] = 0
destroy all
alter @iprobe_sum[acmag] = 1
ac dec 40 1e5 1e10
let z = abs(v(xdut.sum_a))
let edge = z[0]/sqrt(2)
meas ac sum_hz when z=edge fall=1
let sum_pole_mhz = sum_hz/1e6
echo "sum_pole_mhz = $&sum_pole_mhz"
alter @iprobe_sum[acmag] = 0
destroy all
alter @iprobe_cross[acmag] = 1
ac dec 40 1e5 1e10
let z = abs(v(xdut.cross_a))
let edge = z[0]/sqrt(2)
meas ac cross_hz when z=edge fall=1
let cross_pole_mhz = cross_hz/1e6
echo "cross_pole_mhz = $&cross_pole_mhz"
alter @iprobe_cross[acmag] = 0
destroy all

* thd at 100 mV peak, codes 16 and 63, a quasi-static sine at 100 kHz
alter @vim[sin] = [ 0 $im_thd 100k ]
foreach code 16 63
  alter vcode dc=$code
  tran 10n 10u 0 10n
  linearize vread_p#branch vread_n#branch
  let id = (vread_p#branch - vread_n#branch)/2
  let last = length(id) - 2
  let period = id[0,$&last]
  let phase = 2*pi*1e5*time[0,$&last]
  let fundamental = mean(period*sin(phase))^2 + mean(period*cos(phase))^2
  let harmonics = 0
  foreach order 2 3 4 5 6 7 8 9 10
    let harmonics = harmonics + mean(period*sin($order*phase))^2 + mean(period*cos($order*phase))^2
  end
  let thd_db = 10*log10(harmonics/fundamental)
  echo "thd{$code}_db = $&thd_db"
  destroy all
end
alter @vim[sin] = [ 0 0 100k ]

* offset at code 32, referred to im
save vread_p#branch vread_n#branch
alter vcode dc=32
op
let im_offset_na = 1e9*(i(vread_p) - i(vread_n))/2/$ac32
echo "im_offset_na = $&im_offset_na"
.endc

.end
