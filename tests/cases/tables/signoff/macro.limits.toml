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

[[spec]]
name = "function"
figure = "hold.gain"
min = 0.75
max = 1.0
unit = "V/V"
about = "Held gain"

[[spec]]
name = "noise"
figure = "noise.noise_uv"
max = 200
unit = "uV"
about = "Hold noise, 85 C"
at = {temp = 85}

[[spec]]
name = "model_sfdr"
figure = "model.sfdr_error_db"
max = 3
unit = "dB"
about = "Model SFDR minus transistor SFDR"
corners = ["tt"]

[[spec]]
name = "trim_yield_stretch"
figure = "model.trim_yield_pct"
min = 99
unit = "%"
about = "Trim population within 1.5 mV"
stretch = true
