# The chosen point of a make size run (round 2), for the wire width test
kit = "ihp-sg13g2"
cell = "vga_core"

[tail]
min_ma = 1.2307692307692308
max_ma = 16.0

[input_pair]
nx = 8
parallel = 4

[cascode]
nx = 6
parallel = 3

[degeneration]
w_um = 30.0
l_um = 0.5

[load]
w_um = 12.0
l_um = 2.5

[substrate]
tap_um = 0.78

[dac]
units_per_step = 4
reference_units = 1
unit_w_um = 6.15
unit_l_um = 1.0
unit_ng = 1
reference_w_um = 1.0
reference_l_um = 47.59
switch_w_um_per_step = 32.82
switch_l_um = 0.13
switch_fingers_per_step = 4

[bias]
w_um = 0.5
cascode_top_l_um = 9.21
cascode_bottom_l_um = 36.96
input_top_l_um = 32.8
input_bottom_l_um = 29.0
