vga_core dc bench with bench-side bias

* SUPPLY
VDD vdd 0 {vdd}
VCORE vdd core 0

* CASCODE BASE
RCASTOP vdd vcas 1.25k
RCASBOTTOM vcas 0 5k

* INPUT COMMON MODE
RCMTOP vdd cm 1.8k
RCMBOTTOM cm 0 1.5k

* TAIL
ITAIL tail 0 2m

* CORE
xdut core 0 cm cm outp outn vcas tail vga_core

.control
set vce_runs = ( )
set core_runs = ( )

* TAIL CURRENT STEPS
foreach tail_current 2m 20m
  alter itail dc = $tail_current
  op

  * collector-emitter voltages
  let vce1 = v(xdut.c1) - v(xdut.e1)
  let vce2 = v(xdut.c2) - v(xdut.e2)
  let vce3 = v(outn) - v(xdut.c1)
  let vce4 = v(outp) - v(xdut.c2)
  let vce = vector(4)
  let vce[0] = vce1
  let vce[1] = vce2
  let vce[2] = vce3
  let vce[3] = vce4
  let vce_run = vecmax(vce)
  let core_run = i(vcore) * 1000
  echo "tail $tail_current vce1 $&vce1 vce2 $&vce2 vce3 $&vce3 vce4 $&vce4 core_ma $&core_run"

  set vce_runs = ( $vce_runs "$&vce_run" )
  set core_runs = ( $core_runs "$&core_run" )
end

* FIGURES
compose vce_steps values $vce_runs
compose core_steps values $core_runs
let vce_v = vecmax(vce_steps)
let core_ma = vecmax(core_steps)
print vce_v
print core_ma
.endc

.end
