# Two crossings and two rows with known margins

kind = "models"

[[cell]]
name = "quad"
layout = "build/layout/quad.gds"

[[corner]]
name = "cold"
process = "ss"
vdd = 2.25
temp = -20

[[corner]]
name = "hot"
process = "ff"
vdd = 2.75
temp = 85

[[spec]]
name = "gain"
figure = "gain.gain_db"
min = 0
max = 6
unit = "dB"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 50
unit = "deg"
