kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.3
temp = -40
res = "bcs"
cap = "bcs"

[[spec]]
name = "settling"
figure = "settling.t99_ns"
max = 1000
unit = "ns"
cell = "column_slice"
