kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "deviation"
figure = "response.deviation_db"
max = 1.0
unit = "dB"
about = "Trimmed response within 1 dB"

[[spec]]
name = "attenuation"
figure = "response.stopband_db"
min = 40
unit = "dB"
about = "Attenuation at 200 MHz"

[[spec]]
name = "noise"
figure = "noise.noise_uv"
max = 400
unit = "uV"
about = "Output noise"

[[spec]]
name = "power"
figure = "wake.power_mw"
max = 10
unit = "mW"
about = "Enabled power"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "power_stretch"
figure = "wake.power_mw"
max = 5
unit = "mW"
about = "Enabled power (stretch)"
corners = ["tt"]
reason = "typical only"
stretch = true
