kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40

[[spec]]
name = "linearity"
figure = "gmcode.dev_pct_fs"
max = 2
unit = "% FS"
about = "Gm deviation from best-fit line"
corners = ["tt", "ss_hot", "ff_cold"]
samples = 3

[[spec]]
name = "ratio"
figure = "gmcode.gm_ratio"
min = 28
about = "Gm(63)/Gm(2)"

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 10
unit = "MHz"
about = "-3 dB bandwidth at code 63"
corners = ["ss_hot"]

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -15
max = 15
unit = "mV"
about = "input-referred offset at code 32"
samples = 30
statistic = "3sigma"

[[spec]]
name = "power"
figure = "power.p_mw"
max = 6
unit = "mW"
about = "supply power"
corners = ["tt"]

[[spec]]
name = "thd_model"
figure = "model.thd150_db"
max = -46
unit = "dB"
about = "THD at 150 mV peak over all 64 codes, from the model"
stretch = true

[[spec]]
name = "area"
figure = "$core.area_um2"
unit = "um2"
about = "area of the drawn core, reported only"
stretch = true
