include = "signoff/macro.limits.toml"

[[cell]]
name = "musth_core"
layout = "build/musth_core.mag"
parasitics = "c"

[[spec]]
name = "right_plate_mismatch"
figure = "hold.right_min_v"
min = 0.15
unit = "V"
about = "Lowest held right plate, mismatch"
samples = 2
corners = ["ss_cold"]
