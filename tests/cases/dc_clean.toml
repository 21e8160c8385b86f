include = "signoff/vga.limits.toml"
name = "dc_clean"

# The tests give each run its own folder, deck and manvel with -D.
[vars]
folder = "build/tests/clean"
deck = "benches/vga/dc.sp"
manvel = "target/release/manvel"

[[cell]]
name = "vga_core"
layout = ""
schematic = "$folder/vga_core.spice"
ports = "VDD VSS INP INN OUTP OUTN VCAS TAIL"

[[bench]]
name = "dc"
deck = "$deck"
post = "$manvel vbc"
as_printed = ["vbc_v"]
