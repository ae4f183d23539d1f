include = "tests/cases/corners/limits.toml"

[library]
cells = ["bias", "ring", "dcc"]
schematic = "circuits/{cell}.spice"

[[bench]]
name = "ring"
deck = "benches/ring.sp"

[[bench]]
name = "loop"
command = "python3 -m benches.loop"
cell = ["bias", "ring"]

[[bench]]
name = "bias"
deck = "benches/blocks/bias.sp"

[[bench]]
name = "dcc"
deck = "benches/blocks/dcc.sp"

[[bench]]
name = "detector"
deck = "benches/detector.sp"

[[bench]]
name = "div2"
deck = "benches/blocks/div2.sp"

[[bench]]
name = "div456"
deck = "benches/blocks/div456.sp"

[[spec]]
name = "divider_low_tt"
figure = "dividers.f_low_ghz"
max = 0.544
unit = "GHz"
corners = ["tt"]
reason = "span"
about = "lowest"

[[spec]]
name = "race"
figure = "div456.race_margin_ps"
min = 10
unit = "ps"
about = "race"

[[spec]]
name = "bias_start_temp"
figure = "bias.start_ok"
min = 1
corners = ["slow", "fast"]
reason = "extremes"
at = {temp = [-40, 125]}
about = "start"
