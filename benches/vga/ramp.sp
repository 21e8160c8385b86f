vga start-up ramp at codes 0 and 5, two input coupling capacitors and two logic-level pairs

* SUPPLY RAMP
VDD vdd 0 pwl(0 0 1u {vdd} 3u {vdd})

* VSS RETURN
VRETURN vss 0 0

* INPUT COUPLING
* The capacitors belong to the bench. The port table states 10 pF as the smallest and 22 pF as the
* largest, and the loop below runs both. The inputs take their level from the dividers inside the cell.
.param coupling_pf = 10
CINP inp sourcep {coupling_pf * 1e-12}
CINN inn sourcen {coupling_pf * 1e-12}
RSOURCEP sourcep 0 50
RSOURCEN sourcen 0 50

* LOAD
* 50 ohm a side, AC coupled through 1 nF, as in the ac bench
COUTP outp loadp 1n
COUTN outn loadn 1n
RLOADP loadp 0 50
RLOADN loadn 0 50

* DAC LINES
* The detector drives them from its own 1.2 V domain, so they hold their levels through the ramp.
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

* RUNS
* VIH/VIL of the port table, where off switches leak most, then the detector's highest gate level
set level_high = ( 0.9 1.32 )
set level_low = ( 0.3 0 )

* TABLE
* The post step reads ramp.txt, one row a run, with the largest VCE of Q1 to Q4, the largest VCE of the
* input pair Q1 and Q2, and the largest MOS terminal voltage, each over the whole transient.
echo "vih_v vil_v code coupling_pf vce_v input_vce_v mos_v" > ramp.txt

* Loop state lives in shell variables, because each transient opens a new plot. The reset after
* alterparam rebuilds the circuit and drops every alter, so the lines are set after it.
foreach coupling 10 22
  alterparam coupling_pf = $coupling
  reset

  foreach pair 1 2
    set vih = $level_high[$pair]
    set vil = $level_low[$pair]

    * code 0 is no line high, code 5 is D5 alone high
    foreach code 0 5
      foreach line 0 1 2 3 4 5
        if $code > 0 & $line = $code
          alter vd$line dc = $vih
        else
          alter vd$line dc = $vil
        end
      end
      tran 1n 3u 0 1n

      * COLLECTOR-EMITTER VOLTAGES
      let vce1 = v(xdut.xcore.c1) - v(xdut.xcore.e1)
      let vce2 = v(xdut.xcore.c2) - v(xdut.xcore.e2)
      let vce3 = v(outn) - v(xdut.xcore.c1)
      let vce4 = v(outp) - v(xdut.xcore.c2)
      let input_vce_v = vecmax(vce1)
      let peak = vecmax(vce2)
      let input_vce_v = input_vce_v + (peak - input_vce_v) * pos(peak - input_vce_v)
      let vce_v = input_vce_v
      let peak = vecmax(vce3)
      let vce_v = vce_v + (peak - vce_v) * pos(peak - vce_v)
      let peak = vecmax(vce4)
      let vce_v = vce_v + (peak - vce_v) * pos(peak - vce_v)

      * MOS TERMINAL VOLTAGES
      * the same pairs as the dc bench, each at its peak over the transient
      let gate = v(xdut.xdac.gate)
      let tail = v(xdut.tail)
      let ground = v(vss)
      let mos_v = vecmax(abs(gate - ground))
      let peak = vecmax(abs(tail - ground))
      let mos_v = mos_v + (peak - mos_v) * pos(peak - mos_v)
      let peak = vecmax(abs(gate - tail))
      let mos_v = mos_v + (peak - mos_v) * pos(peak - mos_v)
      foreach leg 1 2 3 4 5
        let source = v(xdut.xdac.s$leg)
        let peak = vecmax(abs(gate - source))
        let mos_v = mos_v + (peak - mos_v) * pos(peak - mos_v)
        let peak = vecmax(abs(tail - source))
        let mos_v = mos_v + (peak - mos_v) * pos(peak - mos_v)
        let peak = vecmax(abs(source - ground))
        let mos_v = mos_v + (peak - mos_v) * pos(peak - mos_v)
        foreach line 1 2 3 4 5
          if $line >= $leg
            let peak = vecmax(abs(v(d$line) - source))
            let mos_v = mos_v + (peak - mos_v) * pos(peak - mos_v)
          end
        end
      end
      foreach line 1 2 3 4 5
        let peak = vecmax(abs(v(d$line) - ground))
        let mos_v = mos_v + (peak - mos_v) * pos(peak - mos_v)
      end

      echo "$vih $vil $code $coupling $&vce_v $&input_vce_v $&mos_v" >> ramp.txt

      * SETTLED LEVELS
      * The input and the cascode VCE at the end of the 10 pF run at code 0 and VIH/VIL, for the hand
      * calculations of the tests
      if $coupling = 10 & $code = 0 & $pair = 1
        let last = length(vce3) - 1
        let input_v = v(inp)[last]
        let cascode_v = vce3[last]
        set input_end_v = "$&input_v"
        set cascode_end_v = "$&cascode_v"
      end

      destroy all
    end
  end
end

echo "input_end_v = $input_end_v"
echo "cascode_end_v = $cascode_end_v"
.endc

.end
