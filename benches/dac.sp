* seigm_dac with seigm_bias: output current at every code

* noopiter goes straight to gmin stepping, because the plain newton start diverges on the cold corners and costs seconds per point
.options reltol=1e-4 noopiter

vdd vdd 0 {vdd}
vss vss 0 0

* reference: 10 uA with 10 MOhm and 1 pF
iref 0 iref dc 10u
rsource iref 0 10meg
csource iref 0 1p

* enable and code pins through 10 kOhm
ven enable 0 {vdd}
xren enable en 0 rppd w=0.5u l=19.41u
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xrcode5 code5 gm5 0 rppd w=0.5u l=19.41u
xrcode4 code4 gm4 0 rppd w=0.5u l=19.41u
xrcode3 code3 gm3 0 rppd w=0.5u l=19.41u
xrcode2 code2 gm2 0 rppd w=0.5u l=19.41u
xrcode1 code1 gm1 0 rppd w=0.5u l=19.41u
xrcode0 code0 gm0 0 rppd w=0.5u l=19.41u

xbias vdd vss iref en enb enc encb vbn vcn vbp vcp vbu vcu vcout seigm_bias
xdac vdd vss en enb gm5 gm4 gm3 gm2 gm1 gm0 ixa ixb vbu vcu vcout seigm_dac

* outputs held at the core input level
vixa ixa 0 {vdd-1.1}
vixb ixb 0 {vdd-1.1}

.control
save v(vdd) i(vdd) i(vixa) i(vixb) v(xdac.xunita5_0.mid) v(xdac.casa)
setplot const
let code = vector(64)
let ia = vector(64)
let ib = vector(64)
let high = 0
let idd = 0
let level = 0
let k = 0

* every code, one operating point each
* a dc sweep or a transient across the code steps needs gmin stepping at every step on the cold corners, so each code is solved from scratch
while k < 64
  let level = high*(floor(k/32) - 2*floor(k/64))
  alter vcode5 dc = $&level
  let level = high*(floor(k/16) - 2*floor(k/32))
  alter vcode4 dc = $&level
  let level = high*(floor(k/8) - 2*floor(k/16))
  alter vcode3 dc = $&level
  let level = high*(floor(k/4) - 2*floor(k/8))
  alter vcode2 dc = $&level
  let level = high*(floor(k/2) - 2*floor(k/4))
  alter vcode1 dc = $&level
  let level = high*(k - 2*floor(k/2))
  alter vcode0 dc = $&level
  op
  let ia[k] = -i(vixa)
  let ib[k] = -i(vixb)
  if k = 0
    let high[0] = v(vdd)
    let idd[0] = -i(vdd)*1e6
  end
  let k = k + 1
end
setplot const

* least-squares line over codes 2 to 63
* ixa carries ix - ic, so code 0 reads -ic and the line has a negative intercept
let fitcode = code[2,63]
let fitcurrent = ia[2,63]
let meanx = mean(fitcode)
let meany = mean(fitcurrent)
let slope = mean((fitcode - meanx)*(fitcurrent - meany))/mean((fitcode - meanx)*(fitcode - meanx))
let offset = meany - slope*meanx
let deviation = abs(fitcurrent - (offset + slope*fitcode))
let inl = 100*vecmax(deviation)/abs(offset + 63*slope)

let ixa63 = ia[63]*1e6
let ixa32 = ia[32]*1e6
let ixa16 = ia[16]*1e6
let ixa8 = ia[8]*1e6
let ixa4 = ia[4]*1e6
let ixa2 = ia[2]*1e6
let ixa1 = ia[1]*1e6
let ixb63 = ib[63]*1e6
let ixb32 = ib[32]*1e6
let ixb16 = ib[16]*1e6
let ixb8 = ib[8]*1e6
let ixb4 = ib[4]*1e6
let ixb2 = ib[2]*1e6
let ixb1 = ib[1]*1e6
let lsb = slope*1e6
let ic = -ia[0]*1e6
let icb = -ib[0]*1e6
let icratio = ic/lsb
let sides = (ia[32] - ib[32])*1e9
echo "ixa63_ua = $&ixa63"
echo "ixa32_ua = $&ixa32"
echo "ixa16_ua = $&ixa16"
echo "ixa8_ua = $&ixa8"
echo "ixa4_ua = $&ixa4"
echo "ixa2_ua = $&ixa2"
echo "ixa1_ua = $&ixa1"
echo "ixb63_ua = $&ixb63"
echo "ixb32_ua = $&ixb32"
echo "ixb16_ua = $&ixb16"
echo "ixb8_ua = $&ixb8"
echo "ixb4_ua = $&ixb4"
echo "ixb2_ua = $&ixb2"
echo "ixb1_ua = $&ixb1"
echo "lsb_ua = $&lsb"
echo "inl_pct_fs = $&inl"
echo "ic_ua = $&ic"
echo "icb_ua = $&icb"
echo "ic_ratio = $&icratio"
echo "sides_na = $&sides"
echo "idd_ua = $&idd"

* code 63 over the output range
let lowlevel = high - 1.7
let toplevel = high - 0.8
dc vixa $&lowlevel $&toplevel 0.05
let span = -i(vixa)
let range = 100*(vecmax(span) - vecmin(span))/ixa63*1e6
echo "range_pct = $&range"

* saturation margin at code 63 with the outputs at the bottom of their range
* the listings judge the drawn cells too, whose devices the extraction renumbers; measure.stress keeps the
* dac's devices drawn longer than the rated lengths, which leaves out its switches, clamps and logic
alter vixa dc = $&lowlevel
alter vixb dc = $&lowlevel
op
let udrain = v(xdac.xunita5_0.mid)
let casv = v(xdac.casa)
echo "udrain_v = $&udrain"
echo "cas_v = $&casv"
show all : vds vdss vgs vsb l > dac_low.txt

* enable low at code 0
alter vcode5 dc = 0
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
let nominal = high - 1.1
alter vixa dc = $&nominal
alter vixb dc = $&nominal
alter ven dc = 0
op
let off = -i(vixa)*1e9
echo "ixa_off_na = $&off"
show all : vds vdss vgs vsb l > dac_off.txt
.endc

.end
