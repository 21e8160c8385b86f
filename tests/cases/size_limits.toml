# The test specification of the sizing search: the corners of vga and the rows that the model predicts,
# with the supply row tightened to 21 mA.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
hbt = "wcs"
res = "wcs"
cap = "wcs"
vdd = 3.3
temp = 27

[[corner]]
name = "fast"
process = "ff"
hbt = "bcs"
res = "bcs"
cap = "bcs"
vdd = 3.3
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 12
unit = "dB"

[[spec]]
name = "gain_range"
figure = "ac.range_db"
min = 6
unit = "dB"

[[spec]]
name = "monotonic"
figure = "ac.step_db"
min = 0.1
unit = "dB"

[[spec]]
name = "bandwidth"
figure = "ac.bw_ghz"
min = 8
unit = "GHz"

[[spec]]
name = "iip3"
figure = "twotone.iip3_dbm"
min = -5
unit = "dBm"

[[spec]]
name = "supply"
figure = "dc.idd_ma"
max = 21
unit = "mA"

[[spec]]
name = "vce_dc"
figure = "dc.vce_v"
max = 1.5
unit = "V"
