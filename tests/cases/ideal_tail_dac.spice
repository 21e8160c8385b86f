.subckt vga_dac VDD VSS TAIL D0 D1 D2 D3 D4 D5
ITAIL TAIL VSS dc 10m
CTAIL TAIL VSS 2p
.ends vga_dac
