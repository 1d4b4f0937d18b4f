kind = "models"
kit = "sky130"

[[spec]]
name = "nonlinearity"
figure = "linearity.nonlinearity_c"
max = 0.6
unit = "C"

[[spec]]
name = "nonlinearity_stretch"
figure = "linearity.nonlinearity_c"
max = 0.3
unit = "C"
stretch = true

[[spec]]
name = "weak_inversion"
figure = "inversion.gmid_ratio"
min = 0.91
at = {temp = 70}

[[spec]]
name = "startup"
figure = "startup.startup_us"
max = 100
unit = "us"
at = {temp = 0}

[[spec]]
name = "phase_margin"
figure = "stability.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "supply_current"
figure = "trim.supply_ua"
max = 12
corners = ["tt"]

[[spec]]
name = "trim_error_mismatch"
figure = "trim.error_c"
max = 1.5
samples = 40
