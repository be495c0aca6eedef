include = "amp.limits.toml"

[library]
cells = ["core", "bias", "reference", "buffer"]
schematic = "{cell}.spice"

[[cell]]
name = "core"
layout = "core.gds"

[[cell]]
name = "bias"
layout = "bias.gds"

[[bench]]
name = "gain"
deck = "gain.sp"

[[spec]]
name = "leak_hot"
figure = "gain.leak_ua"
max = 10
unit = "uA"
corners = ["ss_hot"]
at = {temp = [85], vdd = [1.98]}
reason = "the leakiest case"

[[spec]]
name = "window"
figure = "gain.current_ma"
min = 3
max = 6
unit = "mA"
