vga noise bench of the noise figure at 2.4 GHz and code 5

* SUPPLY
VDD vdd 0 {vdd}

* SOURCE
* 50 ohm a side, coupled through the smallest input coupling capacitor of the port table as in the ac
* bench. The noise analysis takes one source, so the EMF sits in the P side alone. The circuit is
* symmetric, so the common-mode half of that drive leaves no differential output, and the gain to the
* output is that of a 1 V differential EMF.
.param coupling = 10p
VEMF emf 0 dc 0 ac 1
RSOURCEP emf sourcep 50
RSOURCEN sourcen 0 50
CINP sourcep inp {coupling}
CINN sourcen inn {coupling}

* LOAD
* 50 ohm a side, 100 ohm differential, AC coupled through 1 nF. The load is the next stage, whose noise
* belongs to its own noise figure, so its resistors are noiseless.
COUTP outp loadp 1n
COUTN outn loadn 1n
RLOADP loadp 0 50 noisy=0
RLOADN loadn 0 50 noisy=0

* DAC LINES
* code 5 at the detector's 1.2/0 V
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 1.2

xdut vdd 0 inp inn outp outn d0 d1 d2 d3 d4 d5 vga

.control
* ngspice runs two OpenMP threads unless told, even under OMP_NUM_THREADS=1.
set num_threads=1

* INPUT-REFERRED NOISE
* With the source resistors noiseless the input-referred density is the block's own, and its square is
* F - 1 times the 4 k T0 R of the standard 290 K source. The first run keeps them noisy, and their share
* gives back the bench temperature as a check of the referral.
noise v(outp, outn) vemf lin 1 2.4g 2.4g
let total = inoise_spectrum
set total = "$&total"
destroy all
alter rsourcep noisy = 0
alter rsourcen noisy = 0
noise v(outp, outn) vemf lin 1 2.4g 2.4g
let added = inoise_spectrum

* FIGURES
let source_k = ($total ^ 2 - added ^ 2) / (4 * const.boltz * 100)
let nf = 10 * log10(1 + added ^ 2 / (4 * const.boltz * 290 * 100))
let input_nv = $total * 1e9
let added_nv = added * 1e9
echo "nf_db = $&nf"
echo "input_noise_nv = $&input_nv"
echo "added_noise_nv = $&added_nv"
echo "source_temperature_k = $&source_k"
.endc

.end
