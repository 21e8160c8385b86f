include = "signoff/vga.limits.toml"
name = "dc_short"

[[cell]]
name = "vga_core"
layout = ""
schematic = "build/tests/short/vga_core.spice"
ports = "VDD VSS INP INN OUTP OUTN VCAS TAIL"

[[bench]]
name = "dc"
deck = "benches/vga/dc.sp"
