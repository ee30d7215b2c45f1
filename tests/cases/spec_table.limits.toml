# Specification for tests/spec_table.test: two rows of the cell amp, one of them stretch, a row of
# the cell ref between them, and amp's area row, which names no cell.
kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "gain"
about = "open-loop gain"
figure = "loop.gain_db"
cell = "amp"
min = 90
unit = "dB"

[[spec]]
name = "current"
about = "reference current"
figure = "iref.iout_ua"
cell = "ref"
min = 0.2
unit = "uA"

[[spec]]
name = "offset"
about = "input offset, 3 sigma"
figure = "offset.vos_mv"
cell = "amp"
min = -6
max = 6
unit = "mV"

[[spec]]
name = "area"
about = "bounding box of amp"
figure = "amp.area_um2"
max = 40000
unit = "um2"
stretch = true
