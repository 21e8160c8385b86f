vga_core dc bench with bench-side bias

* SUPPLY
VDD vdd 0 {vdd}
VCORE vdd core 0

* CASCODE BASE
* An ideal source that follows VDD, so the cascode base sits at 2.61 V at 3.3 V with no drop for the
* base current of Q3 and Q4. The bias network that comes later states its own drop.
VCAS vcas 0 {vdd*2.61/3.3}

* INPUT COMMON MODE
RCMTOP vdd cm 1.8k
RCMBOTTOM cm 0 1.5k

* TAIL
ITAIL tail 0 2m

* CORE
xdut core 0 cm cm outp outn vcas tail vga_core

.control
* ngspice runs two OpenMP threads unless told, even under OMP_NUM_THREADS=1.
set num_threads=1

set vce_runs = ( )
set core_runs = ( )
let top_tail = 0
let cascode_top = 0

* The post step reads vbc.txt, which holds `show q : vbc` of every npn13G2 after each step.
echo > vbc.txt

* TAIL CURRENT STEPS
* the record's smallest and largest tail, and the budget of 22.6 mA
foreach tail_current 2m 20m 22.6m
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

  * every device's internal base-collector voltage
  echo "step tail $tail_current" >> vbc.txt
  show q : vbc >> vbc.txt

  * cascode at the largest step
  let step_tail = @itail[dc]
  if step_tail > top_tail
    let top_tail = step_tail
    let cascode_top = vce3
  end
end

* FIGURES
compose vce_steps values $vce_runs
compose core_steps values $core_runs
let vce_v = vecmax(vce_steps)
let core_ma = vecmax(core_steps)
let top_tail_ma = top_tail * 1000
let cascode_vce_v = cascode_top
print vce_v
print core_ma
print top_tail_ma
print cascode_vce_v
.endc

.end
