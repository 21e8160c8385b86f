record = "designs/vga.toml"
record_sha256 = "{record_sha256}"
netlist = "schematic"
corner = "typical"
vdd_v = 3.3
temperature_c 27.0
vih_v = 1.2
vil_v = 0.0
