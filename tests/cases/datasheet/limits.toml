kind = "models"
kit = "sky130"

[[spec]]
name = "power"
figure = "power.idd_ua"
max = 70.0
unit = "uA"
corners = ["typical"]

[[spec]]
name = "wakeup"
figure = "wakeup.t_wake_us"
max = 20.0
unit = "us"

[[spec]]
name = "ratio"
figure = "ratio.dem_ratio"
min = 4.9975
max = 5.0025

[[spec]]
name = "inaccuracy"
figure = "accuracy.error_c"
max = 1.5
unit = "C"
samples = 4
statistic = "3sigma"

[[spec]]
name = "supply_sensitivity"
figure = "supply.sensitivity_c_per_v"
max = 0.2
stretch = true
