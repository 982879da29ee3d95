# Mismatch configuration of the table's tests

kind = "models"
kit = "ihp-sg13g2"

[[cell]]
name = "quad"
layout = "build/layout/quad.gds"

[[corner]]
name = "typ"
process = "tt"
vdd = 2.5
temp = 27

[[spec]]
name = "gain"
figure = "conversion.cg_hg_db"
min = 12
unit = "dB"
samples = 4

[[spec]]
name = "offset"
figure = "conversion.if_offset_mv"
min = -25
max = 25
unit = "mV"
samples = 4
