kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "duty"
figure = "dcc.duty_pct"
min = 47
max = 53
unit = "%"
samples = 5
corners = ["tt"]
at = {fclk = [0.8e9, 1.2e9], din = [0.42, 0.58]}
about = "duty"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 16
unit = "mW"
about = "loop power"
