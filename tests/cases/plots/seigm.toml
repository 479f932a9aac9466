include = "tests/cases/plots/seigm.limits.toml"

[[spec]]
name = "ratio_mismatch"
figure = "gmcode.gm_ratio"
min = 28
about = "Gm(63)/Gm(2) on every mismatch sample"
samples = 3

[[spec]]
name = "intercept"
figure = "g0.g0_steps"
min = -0.95
max = -0.65
unit = "code steps"
about = "chord intercept of Gm through codes 2 and 63"

[[spec]]
name = "tie_reach"
figure = "rules.lub_far"
max = 0
about = "N+ areas farther than 20 um from a substrate tie"

[[bench]]
name = "gmcode"
deck = "benches/gmcode.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name = "g0"
deck = "benches/g0.sp"

[[bench]]
name = "rules"
command = "python3 layout/rules.py build/gds/seigm_core.gds --cell seigm_core"
no_corners = "geometry only"
