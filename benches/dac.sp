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

xbias vdd vss iref en vbn vcn vbp vcp vbu vcu vcout seigm_bias
xdac vdd vss en gm5 gm4 gm3 gm2 gm1 gm0 ixa ixb vbu vcu vcout seigm_dac

* outputs held at the core input level
vixa ixa 0 {vdd-1.1}
vixb ixb 0 {vdd-1.1}

.control
save v(vdd) i(vdd) i(vixa) i(vixb)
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

* least-squares line over codes 0 to 63
let meanx = mean(code)
let meany = mean(ia)
let slope = mean((code - meanx)*(ia - meany))/mean((code - meanx)*(code - meanx))
let offset = meany - slope*meanx
let deviation = abs(ia - (offset + slope*code))
let inl = 100*vecmax(deviation)/abs(offset + 63*slope)

let ixa63 = ia[63]*1e6
let ixa32 = ia[32]*1e6
let ixa8 = ia[8]*1e6
let ixa2 = ia[2]*1e6
let ixb63 = ib[63]*1e6
let leak0 = ia[0]*1e9
let leakb0 = ib[0]*1e9
let sides = 100*(ib[63] - ia[63])/ia[63]
let lsb = slope*1e6
echo "ixa63_ua = $&ixa63"
echo "ixa32_ua = $&ixa32"
echo "ixa8_ua = $&ixa8"
echo "ixa2_ua = $&ixa2"
echo "ixb63_ua = $&ixb63"
echo "lsb_ua = $&lsb"
echo "inl_pct_fs = $&inl"
echo "leak0_na = $&leak0"
echo "leakb0_na = $&leakb0"
echo "sides_pct = $&sides"
echo "idd_ua = $&idd"

* code 63 over the output range
let lowlevel = high - 1.4
let toplevel = high - 0.8
dc vixa $&lowlevel $&toplevel 0.05
let span = -i(vixa)
let range = 100*(vecmax(span) - vecmin(span))/ixa63*1e6
echo "range_pct = $&range"

* enable low at code 63
alter ven dc = 0
op
let off = -i(vixa)*1e9
echo "ixa_off_na = $&off"
.endc

.end
