vga two-tone bench of gain and IIP3 at code 5 over three logic-level pairs

* SUPPLY
VDD vdd 0 {vdd}

* TWO TONES IN ANTIPHASE
* 14.142 mV peak EMF a side, 28.28 mV differential, is -30 dBm per tone of differential available power
* in 100 ohm. The source is coupled through the smallest input coupling capacitor of the port table, as
* in the ac bench.
.param tone = 14.142m
.param coupling = 10p
VLOWERP lowerp 0 dc 0 sin(0 {tone} 2.35g)
VUPPERP emfp lowerp dc 0 sin(0 {tone} 2.45g)
VLOWERN lowern 0 dc 0 sin(0 {-tone} 2.35g)
VUPPERN emfn lowern dc 0 sin(0 {-tone} 2.45g)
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

* RUNS
* Code 5 at three of the ac bench's four logic-level pairs. The trust bench (manvel trust) runs every
* code at the detector's 1.2/0 V, code 5 included, on a copy of this circuit and its tran line, so this
* deck leaves that pair out and no transient runs twice.
set run_high = ( 0.9 1.08 1.32 )
set run_low = ( 0.3 0 0 )
set run_code = ( 5 5 5 )

* TABLE
* The post step reads runs.txt, one row a run with the record that the run wrote.
echo "vih_v vil_v code record" > runs.txt

set wr_singlescale
set wr_vecnames
option numdgt=12

foreach run 1 2 3
  set vih = $run_high[$run]
  set vil = $run_low[$run]
  set code = $run_code[$run]

  * code k is Dk alone at VIH
  foreach line 0 1 2 3 4 5
    if $line = $code
      alter vd$line dc = $vih
    else
      alter vd$line dc = $vil
    end
  end

  * TRANSIENT
  * The 2 ps print step puts both tones and both IM3 products on whole bins of the last 40 ns. The
  * largest internal step is 20 ps, since ngspice's default of the print step costs ten times as much
  * on the extracted block. Against 5 ps it moved gain by 0.002 dB and IM3 by 0.02 dB. linearize then
  * reads the input tones 0.06 dB low, which lowers IIP3 by as much.
  tran 2p 50n 0 20p
  linearize
  let vout = v(outp) - v(outn)
  let vemf = v(emfp) - v(emfn)
  wrdata twotone_$run vout vemf
  echo "$vih $vil $code twotone_$run" >> runs.txt
  destroy all
end
.endc

.end
