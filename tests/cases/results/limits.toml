kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.7
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "image_rejection"
figure = "response.irr_db"
min = 35
unit = "dB"

[[spec]]
name = "image_rejection_mismatch"
figure = "response.irr_db"
min = 30
unit = "dB"
samples = 40
corners = ["tt"]

[[spec]]
name = "image_rejection_typical"
figure = "response.irr_db"
min = 40
unit = "dB"
stretch = true

[[spec]]
name = "centre_frequency"
figure = "response.fc_mhz"
min = 2.79
max = 3.21
unit = "MHz"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 0.8
unit = "mW"

[[spec]]
name = "linearity"
figure = "linearity.in_1pct_ua"
min = 5
unit = "uA peak"
at = {vdd = 1.7}

[[spec]]
name = "noise"
figure = "noise.irn_na"
max = 5
unit = "nA rms"
