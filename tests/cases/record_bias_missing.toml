kit = "ihp-sg13g2"
cell = "vga_core"

[tail]
min_ma = 2.0
max_ma = 20.0

[input_pair]
nx = 10
parallel = 2

[cascode]
nx = 10
parallel = 2

[degeneration]
w_um = 45.0
l_um = 0.5

[load]
w_um = 12.0
l_um = 2.04

[substrate]
tap_um = 0.78

[dac]
units_per_step = 4
reference_units = 1
unit_w_um = 7.5
unit_l_um = 1.0
unit_ng = 1
reference_w_um = 1.0
reference_l_um = 39.0
switch_w_um_per_step = 40.0
switch_l_um = 0.13
switch_fingers_per_step = 4
