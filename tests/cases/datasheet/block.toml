[library]
cells = ["core"]
layout = "{cell}.gds"
schematic = "{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[bench]]
name = "ratio"
deck = "ratio.sp"

[[spec]]
name = "ratio"
figure = "ratio.ratio"
min = 0.95
max = 1.05
