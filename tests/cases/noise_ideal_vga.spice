* An ideal stand-in for vga in the noise bench: a 100 ohm resistor across the inputs, read by noiseless
* controlled sources, so that the noise figure has a closed form.
.subckt vga VDD VSS INP INN OUTP OUTN D0 D1 D2 D3 D4 D5
RSHUNT INP INN 100
RBIASP INP VSS 1e9 noisy=0
RBIASN INN VSS 1e9 noisy=0
EOUTP OUTP VSS INP INN 2.5
EOUTN OUTN VSS INN INP 2.5
.ends vga
