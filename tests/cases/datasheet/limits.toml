kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "range_low"
figure = "ring.f_low_ghz"
max = 0.8
unit = "GHz"
about = "lowest band at DAC code 0"

[[spec]]
name = "range_high"
figure = "ring.f_high_ghz"
min = 1.2
unit = "GHz"
about = "highest band at full DAC code"

[[spec]]
name = "lock_balance"
figure = "loop.up_share_pct"
min = 25
max = 75
unit = "%"
about = "share of up decisions over the lock window; a walking integral path reads near 0 or 100"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 12
unit = "ps"
about = "integrated rms jitter"

[[spec]]
name = "flow_routed"
figure = "flow.route_violations"
max = 0
corners = ["tt"]
reason = "the flow times its own corners"
about = "violations after routing"
