include = "tests/cases/datasheet/limits.toml"
name = "demo"

[[bench]]
name = "ring"
deck = "benches/ring.sp"

[[bench]]
name = "loop"
command = "python3 -m benches.loop"

[[bench]]
name = "model"
command = "python3 -m benches.model"

[[spec]]
name = "range_high_crossings"
figure = "ring.f_high_ghz"
min = 1.2
unit = "GHz"
corners = ["slow", "fast"]
at = {temp = [-40, 125]}
reason = "the temperature extremes"
about = "as range_high, at both temperature extremes"

[[spec]]
name = "drift_stretch"
figure = "ring.drift_pct"
max = 6
unit = "%"
stretch = true
about = "printed: drift from -40 to 125 C"

[[spec]]
name = "divider_span"
figure = "divider.span_ghz"
min = 1.44
unit = "GHz"
about = "highest input at which every ratio divides"
