include = "signoff/vga.limits.toml"
name = "dc_clean"

[[cell]]
name = "vga_core"
layout = ""
schematic = "build/tests/clean/vga_core.spice"
ports = "VDD VSS INP INN OUTP OUTN VCAS TAIL"

[[bench]]
name = "dc"
deck = "benches/vga/dc.sp"
