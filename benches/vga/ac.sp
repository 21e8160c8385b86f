vga ac bench of the transducer gain for each code at four logic-level pairs

* SUPPLY
VDD vdd 0 {vdd}

* SOURCE
* 50 ohm a side in antiphase with 1 V of differential EMF, AC coupled through the smallest input
* coupling capacitor of the port table, where the gain is lowest. The block biases its inputs, and the
* input is not terminated, as in the architecture.
.param coupling=10p
VEMFP emfp 0 dc 0 ac 0.5
VEMFN emfn 0 dc 0 ac 0.5 180
RSOURCEP emfp sourcep 50
RSOURCEN emfn sourcen 50
CINP sourcep inp {coupling}
CINN sourcen inn {coupling}

* LOAD
* 50 ohm a side, 100 ohm differential, AC coupled through 1 nF
COUTP outp loadp 1n
COUTN outn loadn 1n
RLOADP loadp 0 50
RLOADN loadn 0 50

* DAC LINES
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0

xdut vdd 0 inp inn outp outn d0 d1 d2 d3 d4 d5 vga

.control
* ngspice runs two OpenMP threads unless told, even under OMP_NUM_THREADS=1.
set num_threads=1

* LOGIC-LEVEL PAIRS
* VIH/VIL of the port table, then the detector's 1.2 V output and its slow and fast supplies
set level_high = ( 0.9 1.2 1.08 1.32 )
set level_low = ( 0.3 0 0 0 )

* TABLES
* The post step reads gain.txt, one row a code at each pair, and sweep.txt, one row a frequency of
* the code-5 sweep at each pair.
echo "vih_v vil_v code gain_db" > gain.txt
echo "vih_v vil_v frequency_hz gain_db" > sweep.txt

* Loop state lives in shell variables, because each analysis opens a new plot.
foreach pair 1 2 3 4
  set vih = $level_high[$pair]
  set vil = $level_low[$pair]

  * GAIN AT 2.4 GHZ
  * code k is Dk alone at VIH
  foreach code 0 1 2 3 4 5
    foreach line 0 1 2 3 4 5
      if $line = $code
        alter vd$line dc = $vih
      else
        alter vd$line dc = $vil
      end
    end
    ac lin 1 2.4g 2.4g
    let gain = db(2 * (v(outp) - v(outn)) / (v(emfp) - v(emfn)))
    echo "$vih $vil $code $&gain" >> gain.txt
    destroy all
  end

  * CODE-5 SWEEP
  * D5 is still the hot line. The sweep starts at 2.4 GHz, so its first point is the reference.
  ac dec 40 2.4g 100g
  let gain = db(2 * (v(outp) - v(outn)) / (v(emfp) - v(emfn)))
  let hertz = real(frequency)
  let point = 0
  let points = length(gain)
  while point < points
    let point_hz = hertz[point]
    let point_db = gain[point]
    echo "$vih $vil $&point_hz $&point_db" >> sweep.txt
    let point = point + 1
  end
  destroy all
end
.endc

.end
