kit = "ihp-sg13g2"
cell = "vga_core"

[tail]
min_ma = 2.26
max_ma = 22.6

[input_pair]
nx = 10
parallel = 4

[cascode]
nx = 9
parallel = 2

[degeneration]
w_um = 9.42
l_um = 0.5

[load]
w_um = 9.42
l_um = 0.5

[substrate]
tap_um = 0.78

[dac]
units_per_step = 4
reference_units = 1
unit_w_um = 0.14
unit_l_um = 1.0
unit_ng = 1
reference_w_um = 1.0
reference_l_um = 40.0
switch_w_um_per_step = 40.0
switch_l_um = 0.13
switch_fingers_per_step = 8

[bias]
w_um = 0.5
cascode_top_l_um = 9.21
cascode_bottom_l_um = 36.96
input_top_l_um = 32.8
input_bottom_l_um = 29.0
