include = "signoff/vga.limits.toml"
name = "vga_bench"

# The tests give each run its own folder, decks and manvel with -D.
[vars]
folder = "build/tests/vga"
dc_deck = "benches/vga/dc.sp"
ac_deck = "benches/vga/ac.sp"
bias_deck = "tests/cases/bias_network.sp"
ramp_deck = "benches/vga/ramp.sp"
twotone_deck = "benches/vga/twotone.sp"
noise_deck = "benches/vga/noise.sp"
manvel = "target/release/manvel"

[[cell]]
name = "vga_core"
layout = ""
schematic = "$folder/vga_core.spice"
ports = "VDD VSS INP INN OUTP OUTN VCAS TAIL"

[[cell]]
name = "vga_dac"
layout = ""
schematic = "$folder/vga_dac.spice"
ports = "VDD VSS TAIL D0 D1 D2 D3 D4 D5"

[[cell]]
name = "vga_bias"
layout = ""
schematic = "$folder/vga_bias.spice"
ports = "VDD VSS VCAS INP INN"

[[cell]]
name = "vga"
layout = ""
schematic = "$folder/vga.spice"
ports = "VDD VSS INP INN OUTP OUTN D0 D1 D2 D3 D4 D5"

[[bench]]
name = "dc"
deck = "$dc_deck"
post = "$manvel dc"
as_printed = ["vbc_v"]

[[bench]]
name = "ac"
deck = "$ac_deck"
post = "$manvel ac"

[[bench]]
name = "bias"
deck = "$bias_deck"

[[bench]]
name = "ramp"
deck = "$ramp_deck"
post = "$manvel ramp"

[[bench]]
name = "twotone"
deck = "$twotone_deck"
post = "python3 benches/spectrum.py --runs $SIGNOFF_DIR/runs.txt"

[[bench]]
name = "noise"
deck = "$noise_deck"
