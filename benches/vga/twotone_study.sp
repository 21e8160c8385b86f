vga_core two-tone transient and ac gain at code 5

* The study writes corner.lib beside this deck with the corner's cornerHBT and cornerRES sections.
.include corner.lib
.include vga_core.spice
.param vdd=3.3 tone=14.142m

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VCAS vcas 0 2.61
ITAIL tail 0 20m
VCM cm 0 1.5
RBP cm inp 5k
RBN cm inn 5k

* TWO TONES IN ANTIPHASE
* 14.142 mV peak a side is -30 dBm per tone of differential available power in 100 ohm.
* Only the 2.35 GHz source of each side carries the ac drive, so that the ac EMF is 1 V differential.
VP1 sp1 0 dc 0 ac 0.5 sin(0 {tone} 2.35g)
VP2 sp sp1 sin(0 {tone} 2.45g)
VN1 sn1 0 dc 0 ac 0.5 180 sin(0 {-tone} 2.35g)
VN2 sn sn1 sin(0 {-tone} 2.45g)
RSP sp bp 50
RSN sn bn 50
CINP bp inp 1n
CINN bn inn 1n

* LOAD
COUTP outp lp 1n
COUTN outn ln 1n
RLP lp 0 50
RLN ln 0 50

xdut vdd 0 inp inn outp outn vcas tail vga_core

.control
* ngspice runs two OpenMP threads unless told, even under OMP_NUM_THREADS=1.
set num_threads=1
op
let input_common_mode = (v(inp) + v(inn)) / 2
echo "input_common_mode_v = $&input_common_mode"

* TWO-TONE TRANSIENT
tran 2p 50n 0 2p
linearize
let vout = v(outp) - v(outn)
let vemf = v(sp) - v(sn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata twotone.txt vout vemf

* AC GAIN AT 2.4 GHZ
ac lin 1 2.4g 2.4g
let ac_gain = 20 * log10(2 * mag(v(outp) - v(outn)) / mag(v(sp) - v(sn)))
echo "ac_gain_db = $&ac_gain"
.endc

.end
