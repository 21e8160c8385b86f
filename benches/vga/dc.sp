vga dc bench over the 64 words of D0 to D5 at four logic-level pairs

* SUPPLY
VDD vdd 0 {vdd}

* VSS RETURN
* Every current that enters the block leaves through this source. Less the reference branch and the
* bottom resistors of the bias networks it is the tail current.
VRETURN vss 0 0

* INPUT FORCING
* The inputs take their level from the block. Only the reference points below pull them down, through
* 1 mohm, and otherwise 1 Tohm leaves them free.
RFORCEP inp forcep 1e12
RFORCEN inn forcen 1e12
VFORCEP forcep 0 0
VFORCEN forcen 0 0

* DAC LINES
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0

xdut vdd vss inp inn outp outn d0 d1 d2 d3 d4 d5 vga

.control
* ngspice runs two OpenMP threads unless told, even under OMP_NUM_THREADS=1.
set num_threads=1

* LOGIC-LEVEL PAIRS
* VIH/VIL of the port table, then the detector's 1.2 V output and its slow and fast supplies
set level_high = ( 0.9 1.2 1.08 1.32 )
set level_low = ( 0.3 0 0 0 )

* WORD ORDER
set first_word = 0
set word_step = 1

* REFERENCE POINTS
* With both inputs forced to 0 V the core is off, and the return carries the reference branch and the
* cascode network. Forced to 0.5 V the core stays off, and the return adds both input dividers' bottom
* resistors at 0.5 V, which gives their conductance. Neither depends on the word, so two operating points
* serve all. The tail then reads low by the cascode network's droop over its bottom resistor, a few uA.
alter rforcep = 1e-3
alter rforcen = 1e-3
op
let core_off_ma = i(vreturn) * 1000
set core_off_ma = "$&core_off_ma"
destroy all
alter vforcep dc = 0.5
alter vforcen dc = 0.5
op
let divider_ms = (i(vreturn) * 1000 - $core_off_ma) / 1.0
set divider_ms = "$&divider_ms"
destroy all
alter vforcep dc = 0
alter vforcen dc = 0
alter rforcep = 1e12
alter rforcen = 1e12
echo "core_off_ma = $core_off_ma"
echo "divider_ms = $divider_ms"

* TABLES
* The post step reads table.txt, one row a word at each level pair, and vbc.txt, which holds
* `show q : vbc` of every npn13G2 after each operating point.
echo "vih_v vil_v word idd_ma vce_v mos_v tail_ma" > table.txt
echo > vbc.txt

* Loop state lives in shell variables, because each operating point opens a new plot.
foreach pair 1 2 3 4
  set vih = $level_high[$pair]
  set vil = $level_low[$pair]

  set word = $first_word
  repeat 64

    * DAC LINES
    * bit k of the word drives Dk
    foreach line 0 1 2 3 4 5
      let bit = floor($word / 2^$line) - 2 * floor($word / 2^($line + 1))
      let level = $vil + bit * ($vih - $vil)
      alter vd$line dc = $&level
    end
    op

    * SUPPLY AND TAIL
    let idd_ma = -i(vdd) * 1000
    let tail_ma = i(vreturn) * 1000 - $core_off_ma - $divider_ms * (v(inp) + v(inn))

    * COLLECTOR-EMITTER VOLTAGES
    let vce1 = v(xdut.xcore.c1) - v(xdut.xcore.e1)
    let vce2 = v(xdut.xcore.c2) - v(xdut.xcore.e2)
    let vce3 = v(outn) - v(xdut.xcore.c1)
    let vce4 = v(outp) - v(xdut.xcore.c2)
    let vce_v = vce1
    let vce_v = vce_v + (vce2 - vce_v) * pos(vce2 - vce_v)
    let vce_v = vce_v + (vce3 - vce_v) * pos(vce3 - vce_v)
    let vce_v = vce_v + (vce4 - vce_v) * pos(vce4 - vce_v)

    * MOS TERMINAL VOLTAGES
    * MREF and MB between GATE, TAIL and VSS, each leg between GATE, TAIL and its source, and each
    * switch between its line, its leg source and VSS
    let gate = v(xdut.xdac.gate)
    let tail = v(xdut.tail)
    let ground = v(vss)
    let mos_v = abs(gate - ground)
    let term = abs(tail - ground)
    let mos_v = mos_v + (term - mos_v) * pos(term - mos_v)
    let term = abs(gate - tail)
    let mos_v = mos_v + (term - mos_v) * pos(term - mos_v)
    foreach leg 1 2 3 4 5
      let source = v(xdut.xdac.s$leg)
      let term = abs(gate - source)
      let mos_v = mos_v + (term - mos_v) * pos(term - mos_v)
      let term = abs(tail - source)
      let mos_v = mos_v + (term - mos_v) * pos(term - mos_v)
      let term = abs(source - ground)
      let mos_v = mos_v + (term - mos_v) * pos(term - mos_v)
      foreach line 1 2 3 4 5
        if $line >= $leg
          let term = abs(v(d$line) - source)
          let mos_v = mos_v + (term - mos_v) * pos(term - mos_v)
        end
      end
    end
    foreach line 1 2 3 4 5
      let term = abs(v(d$line) - ground)
      let mos_v = mos_v + (term - mos_v) * pos(term - mos_v)
    end

    echo "$vih $vil $word $&idd_ma $&vce_v $&mos_v $&tail_ma" >> table.txt
    echo "step word $word vih $vih vil $vil" >> vbc.txt
    show q : vbc >> vbc.txt

    * CASCODE AT CODE 5
    * VCE of Q3 and the tail with D5 alone hot at VIH/VIL, for the hand calculation of the tests
    if $word = 32 & $pair = 1
      set cascode_vce_v = "$&vce3"
      set cascode_tail_ma = "$&tail_ma"
    end

    destroy all
    let next = $word + $word_step
    set word = "$&next"
  end
end

echo "cascode_vce_v = $cascode_vce_v"
echo "cascode_tail_ma = $cascode_tail_ma"
.endc

.end
