kind = "models"
kit = "sky130"

[[spec]]
name = "standby"
figure = "standby.idd_ua"
max = 2.0
unit = "uA"
corners = ["fast_hot"]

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
