kind = "models"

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
