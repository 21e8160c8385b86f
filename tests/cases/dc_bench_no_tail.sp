vga_core dc bench at one tail current

VDD vdd 0 {vdd}
RCASTOP vdd vcas 1.25k
RCASBOTTOM vcas 0 5k
RCMTOP vdd cm 1.8k
RCMBOTTOM cm 0 1.5k
ITAIL tail 0 2m
xdut vdd 0 cm cm outp outn vcas tail vga_core

.control
op
let vce_v = v(outn) - v(xdut.c1)
print vce_v
.endc

.end
