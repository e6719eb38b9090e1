include = "limits.toml"

[[corner]]
name = "ss_rc_low"
process = "ss"
vdd = 1.7
temp = -40
res = "low"
cap = "low"

[[bench]]
name = "response"
deck = "benches/response.sp"
post = "python3 -m measure.response"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name = "headroom"
deck = "benches/headroom.sp"

[[bench]]
name = "linearity"
deck = "benches/linearity.sp"
post = "python3 -m measure.linearity"
