vga_bias against a step of VDD with known loads

* SUPPLY
* The operating points take the dc value, and the transient steps from 0 V in 1 ps.
VDD vdd 0 dc {vdd} pwl(0 0 1p {vdd})

* LOADS
* 1 pF stands for the cascode bases, and 10 pF for the smallest input coupling capacitor into its source.
.param draw=0
CCAS vcas 0 1p
CINP inp 0 10p
CINN inn 0 10p
ICAS vcas 0 dc {draw}
IINP inp 0 dc {draw}
IINN inn 0 dc {draw}

xdut vdd 0 vcas inp inn vga_bias

.control
set num_threads=1

* LEVELS UNLOADED
op
let supply_ma = -i(vdd) * 1000
echo "supply_ma = $&supply_ma"
echo "cascode_v = $&v(vcas)"
echo "input_p_v = $&v(inp)"
echo "input_n_v = $&v(inn)"
let cascode_open = v(vcas)
let input_open = v(inp)
set cascode_open = "$&cascode_open"
set input_open = "$&input_open"
destroy all

* SOURCE RESISTANCE
* 25 uA drawn from each output, the base current of the plan's droop bound
alterparam draw = 25u
reset
op
let cascode_kohm = ($cascode_open - v(vcas)) / 0.025
let input_kohm = ($input_open - v(inp)) / 0.025
echo "cascode_kohm = $&cascode_kohm"
echo "input_kohm = $&input_kohm"
destroy all
alterparam draw = 0
reset

* TIME CONSTANTS
* A first-order network reaches 1 - 1/e of its final level after one time constant.
tran 0.05n 400n
let cascode_mark = $cascode_open * (1 - exp(-1))
let input_mark = $input_open * (1 - exp(-1))
meas tran cascode_s when v(vcas) = cascode_mark cross = 1
meas tran input_s when v(inp) = input_mark cross = 1
let cascode_ns = cascode_s * 1e9
let input_ns = input_s * 1e9
echo "cascode_ns = $&cascode_ns"
echo "input_ns = $&input_ns"
.endc

.end
