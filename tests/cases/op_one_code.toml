record = "designs/vga.toml"
record_sha256 = "{record_sha256}"
netlist = "schematic"
corner = "typical"
vdd_v = 3.3
temperature_c = 27.0
vih_v = 1.2
vil_v = 0.0

[[code]]
code = 0
degeneration_ohm = 4.44367
load_ohm = 49.9892
input_top_ohm = 16800.8
input_bottom_ohm = 14870.5
emitter_path_ohm = [4.44368, 4.44368]
output_admittance_s = [0.0200249, 0.000727347]
tail = []
device = []
