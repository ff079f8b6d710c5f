kind = "analog"
kit = "sky130"

[[spec]]
name = "core_function"
figure = "core.gain"
min = 0.75
max = 1.0
unit = "V/V"
about = "Held gain of the extracted core"
