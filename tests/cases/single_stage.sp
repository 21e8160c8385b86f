single npn13G2 stage, Nx = 10, Re = 5 ohm, 5 mA, between the twotone bench's source and load

VCC vcc 0 2.0

* SOURCE
VLOWER lower 0 dc 0 sin(0 14.142m 2.35g)
VUPPER emf lower dc 0 sin(0 14.142m 2.45g)
RSOURCE emf source 50
CIN source base 10p
RBIAS base bias 7.9k
VBIAS bias 0 1.5

* STAGE
* The sink holds 5 mA at dc, and its 1 uF returns Re to ground for the tones.
XQ1 collector base emitter 0 npn13G2 Nx=10
RE emitter sink 5
ISINK sink 0 dc 5m
CSINK sink 0 1u

* LOAD
RL vcc collector 50
COUT collector load 1n
RLOAD load 0 50

.control
set num_threads=1
set code = 0
echo "code key value" > op.txt
op
* DEVICE PROBES

tran 2p 50n 0 20p
linearize
let vout = 2 * v(load)
let vemf = 2 * v(emf)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata twotone vout vemf
.endc

.end
