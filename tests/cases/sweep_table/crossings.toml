kind = "models"
kit = "sky130"

[[corner]]
name = "fast_hot_1v7"
process = "ff"
vdd = 1.7
temp = 100
res = "low"
cap = "low"

[[spec]]
name = "startup"
figure = "startup.bias_error_pct"
min = -2.0
max = 2.0
unit = "%"
about = "bias current from a dead start"

[[spec]]
name = "comparator_mismatch"
figure = "comparator.wrong_decisions"
max = 0
samples = 10
