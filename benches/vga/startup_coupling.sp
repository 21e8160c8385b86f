vga_core start-up with an input coupling capacitor

* The tail follows VDD above 1 V, as a mirror fed from VDD would, so that it is on before the inputs settle.
.lib cornerRES.lib res_typ
.lib cornerHBT.lib hbt_typ
.include vga_core.spice
.param cin=10p itail=2m

* SUPPLY RAMP
VDD vdd 0 pwl(0 0 1u 3.3 3u 3.3)

* BENCH BIAS
RCASTOP vdd vcas 1.25k
RCASBOTTOM vcas 0 5k
RCMTOP vdd cm 2.2k
RCMBOTTOM cm 0 1.83k
RBP cm inp 1k
RBN cm inn 1k
BTAIL tail 0 I = {itail} * max(0, min(1, (v(vdd) - 1) / 1.3))

* COUPLED SOURCE
CP inp sp {cin}
CN inn sn {cin}
RSP sp 0 50
RSN sn 0 50

xdut vdd 0 inp inn outp outn vcas tail vga_core

.control
* ngspice runs two OpenMP threads unless told, even under OMP_NUM_THREADS=1.
set num_threads=1

foreach coupling 10p 1n
  alterparam cin = $coupling
  reset
  tran 2n 3u
  let vce1 = v(xdut.c1) - v(xdut.e1)
  let vce3 = v(outn) - v(xdut.c1)
  echo "input coupling $coupling"
  meas tran vce1_v max vce1
  meas tran vce3_v max vce3
  meas tran inp_at_top_v find v(inp) at=1u
end
.endc

.end
