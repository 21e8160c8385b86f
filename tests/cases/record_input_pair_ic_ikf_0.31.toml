kit = "ihp-sg13g2"
cell = "vga_core"

[tail]
min_ma = 0.1
max_ma = 22.6

[input_pair]
nx = 8
parallel = 2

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
