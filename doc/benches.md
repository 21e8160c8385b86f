# The benches of vga

The ac and dc benches run on `vga`, the whole block of gain core, six-level bias DAC and bias networks.
Both drive the DAC lines D0 to D5 at four logic-level pairs, since the review's case 2 asks every gain,
range and step figure to hold at each of them. Each deck writes tables into its run folder, and a Rust
post step reads them and prints the figures that signoff judges.

| VIH | VIL | source of the levels |
|---|---|---|
| 0.9 V | 0.3 V | the port table's VIH and VIL |
| 1.2 V | 0 V | the detector's output at its typical 1.2 V supply |
| 1.08 V | 0 V | the detector's output at its slow supply |
| 1.32 V | 0 V | the detector's output at its fast supply |

## Bench circuit

The VDD source feeds the block alone, and the block sets its own input common mode and cascode base, so
the supply current holds the bias networks.

| net | source |
|---|---|
| VDD | {vdd} |
| INP, INN | free in the dc bench but for its two reference points, coupled to the source in the ac bench |
| D0 to D5 | one ideal source each, at VIH or VIL |
| VSS | ground through a 0 V source (dc bench) |

The ac bench adds a 50 ohm source on each side, in antiphase with 1 V of differential EMF and coupled
through 10 pF, the smallest input coupling capacitor of the port table, where the gain is lowest. Each
output drives 50 ohm through 1 nF. The input is not terminated, so each input's 7.9 kohm divider loads its
50 ohm side by 0.6 %. The gain is 20 log10(2 |Vout_diff|/|Vemf_diff|).

## dc bench

`benches/vga/dc.sp` runs one operating point for each of the 64 words at each level pair, 256 in all, with
bit k of the word on Dk. After each point it writes one row of `table.txt` and `show q : vbc` of every
npn13G2 into `vbc.txt`.

| column | meaning |
|---|---|
| vih_v, vil_v, word | the levels and the word |
| idd_ma | current of the VDD source |
| vce_v | largest VCE of Q1 to Q4, from OUTP, OUTN and the labelled C1, C2, E1 and E2 |
| mos_v | largest \|VGS\|, \|VDS\| or \|VGD\| of any sg13_lv_nmos, from GATE, TAIL, S1 to S5, D1 to D5 and VSS |
| tail_ma | tail current |

Every current that enters the block leaves through the 0 V source in its VSS return. Besides the tail that
current holds the reference branch, the cascode network's bottom resistors and the input dividers' bottom
resistors. Two reference points before the words measure them, with the inputs forced through 1 mohm.

- With both inputs at 0 V the core is off and the input dividers' bottom resistors carry nothing, so the
  return holds the reference branch and the cascode network alone (`core_off_ma`).
- With both inputs at 0.5 V the core is still off, and the return grows by the current of both bottom
  resistors at 0.5 V, which gives their conductance (`divider_ms`, one input's).

At each word the tail is the return less `core_off_ma` and less `divider_ms` times the sum of the two input
levels. It reads low by the cascode network's droop over its bottom resistor, because the base current of
Q3 and Q4 pulls the cascode base down at high codes. The test `tail_agrees_with_a_sense_source` puts a 0 V
source in series with the tail in a copy of vga, and on the schematic at typical the two agree to 5 uA at
code 5. Outside the reference points the forcing resistors are 1 Tohm.

`manvel dc` reads both files and prints `idd_ma`, `vce_v`, `vbc_v` and `mos_v`, each the largest over all
256 rows, and `tail0_ma` to `tail5_ma`, the tail of each one-hot word (Dk alone) at the level pair where it
is largest. It refuses a table with a missing, extra, repeated or garbled row, levels other than the four
pairs, a value that is not a finite number, or a `vbc.txt` whose operating points are not the table's rows
in the same order. The deck also prints `core_off_ma` and `divider_ms`, and the VCE of Q3 and the tail
with D5 alone at 0.9/0.3 V as `cascode_vce_v` and `cascode_tail_ma`, for the hand calculation of the tests.

## ac bench

`benches/vga/ac.sp` takes the gain at 2.4 GHz for each one-hot code at each level pair into `gain.txt`.
At each pair it then sweeps code 5 from 2.4 GHz to 100 GHz at 40 points a decade into `sweep.txt`. One run
takes about 2 s, so the 40 mismatch samples of gain_sigma stay cheap.

`manvel ac` prints each figure as the worst over the level pairs.

| figure | meaning |
|---|---|
| gain_db | code-5 gain |
| range_db | code 5 less code 0 |
| step_db | smallest step between adjacent codes, signed, so that a falling step is negative |
| bw_ghz | first frequency where the code-5 gain is 3 dB below its 2.4 GHz value, linear in dB over log frequency between the two points around it |
| gain0_db to gain5_db | the gain of each code at the level pair of the worst gain_db |

The sweep must start at 2.4 GHz, rise in frequency, and start at the gain of its pair's code-5 row, which
shows that it ran at code 5. If the gain has not fallen by 3 dB at the sweep's last point, `manvel ac` says
so on stderr and prints that frequency, which is then a lower bound.

## ramp bench

`benches/vga/ramp.sp` runs on the whole cell `vga`, whose own rppd dividers set the cascode base and the
input common mode, so both follow VDD through start-up. Each run is a transient of 3 us with steps of at
most 1 ns, in which VDD rises from 0 to {vdd} in 1 us and then holds for 2 us.

| net | source |
|---|---|
| VDD | 0 to {vdd} in 1 us, then held |
| INP, INN | each through the coupling capacitor into 50 ohm to ground, with no signal |
| OUTP, OUTN | each through 1 nF into 50 ohm |
| D0 to D5 | one ideal source each, held through the ramp |
| VSS | ground through a 0 V source |

The coupling capacitors belong to the bench, and the port table states 10 pF as the smallest and 22 pF as
the largest. The D lines come from the detector's own 1.2 V domain, so they hold their levels while VDD
rises. We run eight transients, one for each combination of:

- the 10 pF and the 22 pF capacitor,
- code 0 (no line high) and code 5 (D5 alone high),
- VIH/VIL 0.9/0.3 V, where the off switches leak most, and 1.32/0 V, the detector's highest gate level.

The capacitor changes by alterparam and reset. The reset drops every alter, so the deck sets the D lines
after it. Each run writes one row of `ramp.txt`.

| column | meaning |
|---|---|
| vih_v, vil_v, code, coupling_pf | the run |
| vce_v | largest VCE of Q1 to Q4 over the whole transient, from OUTP, OUTN and the labelled C1, C2, E1 and E2 |
| input_vce_v | largest VCE of the input pair Q1 and Q2 over the whole transient, from C1, C2, E1 and E2 |
| mos_v | largest \|VGS\|, \|VDS\| or \|VGD\| of any sg13_lv_nmos over the whole transient, from the same nets as the dc bench |

`manvel ramp` prints `vce_v` and `mos_v`, each the largest of the eight rows, for the rows vce_ramp and
mos_ramp. It also prints `input_vce_small_v` and `input_vce_large_v`, the largest input pair VCE of the
four runs with the 10 pF and of the four with the 22 pF capacitor. It refuses a missing table, a garbled
or short row, a value that is not a finite number, and a missing, repeated or extra run, since the table
must hold each of the eight runs once. The deck also prints the input and the cascode VCE at the end of
the 10 pF run at code 0 and 0.9/0.3 V, as `input_end_v` and `cascode_end_v`, for the hand calculations of
the tests.

We report the input pair on its own because vce_v cannot show the capacitor. In every run the largest VCE
is the settled cascode at code 0, which does not depend on the capacitor, while the capacitor moves the
input pair.

### Figures on the schematic

We ran `signoff sim` at the three corners with `--schematic` and a private configuration that has the four
cells of the tests' configuration, none with a layout.

| figure | typical | slow | fast | row |
|---|---|---|---|---|
| vce_v | 1.3967 | 1.4098 | 1.3887 | at most 1.5 (vce_ramp) |
| mos_v | 1.32 | 1.32 | 1.32 | at most 1.32 (mos_ramp) |
| input_vce_small_v | 1.2022 | 1.2145 | 1.1892 | |
| input_vce_large_v | 1.3456 | 1.3697 | 1.3196 | |
| input_end_v | 1.5381 | 1.5309 | 1.542 | |

The input pair's peak for each code and capacitor, the larger of the two level pairs, is as follows.

| code | capacitor | typical | slow | fast |
|---|---|---|---|---|
| 0 | 10 pF | 1.2022 | 1.2145 | 1.1892 |
| 0 | 22 pF | 1.3456 | 1.3697 | 1.3196 |
| 5 | 10 pF | 1.1911 | 1.1938 | 1.1828 |
| 5 | 22 pF | 1.3118 | 1.3093 | 1.3013 |

- vce_v is the settled VCE of the cascode at code 0 at every corner, the same with both capacitors.
- The larger capacitor holds the inputs back longer while the collectors rise. With 22 pF the input pair
  peaks 0.13 to 0.16 V higher at code 0 and about 0.12 V higher at code 5 than with 10 pF.
- Both input pair figures come from code 0 at every corner. The worst is 1.3697 V at slow with 22 pF,
  0.13 V under the 1.5 V of vce_ramp and 0.04 V under vce_v there.
- A trial at slow with 33 pF in place of 10 pF gave an input pair peak of 1.5011 V at code 0, over the
  1.5 V of vce_ramp, so a 33 pF capacitor would fail that row.
- mos_v is the gate level of D5 itself at 1.32/0 V. At code 0, with no line high, the largest terminal
  voltage is 0.771 V (fast).

## twotone bench

`benches/vga/twotone.sp` measures gain and IIP3 under two tones at 2.35 and 2.45 GHz. Each side has two
sine sources in series behind its 50 ohm, in antiphase with the other side, at 14.142 mV peak each. That
is 28.28 mV of differential EMF per tone, or -30 dBm of differential available power
(Vemf_diff_peak^2/(8 x 100 ohm)). The source is coupled through 10 pF and the outputs drive 50 ohm through
1 nF, as in the ac bench.

The deck runs three transients, each at code 5.

| run | levels | code |
|---|---|---|
| 1 | 0.9/0.3 V | 5 |
| 2 | 1.08/0 V | 5 |
| 3 | 1.32/0 V | 5 |

The detector's 1.2/0 V is not among them. The trust bench (`manvel trust`) runs every code at 1.2/0 V,
code 5 included, on its own deck built from the circuit part of `twotone.sp` and its `tran` line. Leaving
that pair out here means no transient runs twice.

Each transient lasts 50 ns with a 2 ps print step and at most 20 ps between time points. After `linearize`
the deck writes the differential output and the differential EMF into its own record, and one row of
`runs.txt` with the levels, the code and the record's name.

`benches/spectrum.py --runs runs.txt` is the post step. For each record it takes a periodic Hann window
over the last 40 ns, 20000 samples, where both tones (bins 94 and 98) and both IM3 products (bins 90 and
102) fall on whole bins and leak only into the bins beside them. It reads the tones and products at those
bins and the EMF at the tone bins.

| figure | meaning |
|---|---|
| iip3_dbm | code 5, the worst of the three level pairs and of the lower and upper product |
| iip3_0p9_0p3_dbm, iip3_1p08_0_dbm, iip3_1p32_0_dbm | code-5 IIP3 at each level pair |
| gain_0p9_0p3_db, gain_1p08_0_db, gain_1p32_0_db | code-5 two-tone gain at each level pair, the mean of both tones |
| floor_margin_db | the smallest distance of an IM3 product above the numerical floor over the three runs |

`benches/spectrum.py RECORD` reads a single record and prints its own figures, among them `gain_db` and
`iip3_dbm`. The trust bench reads each of its records this way.

The gain is 20 log10(2 |Vout|/|Vemf|) at each tone, and IIP3 is the input power less half the IM3 level in
dBc. Both are measured under the two tones. At code 5 the compression is 0.05 dB. At code 0, which only
the trust bench runs, IIP3 is near -15 dBm, and the compressed fundamental reads the gain about 0.9 dB low
and IIP3 about 0.4 dB low.

We ran `signoff sim tests/cases/vga_bench.toml twotone --schematic --corner typical --samples 0 -j 1` on
the netlist of `make netlist`. The three runs and the post step took 9 s on one core.

| figure | typical |
|---|---|
| iip3_dbm | -3.3405 dBm |
| iip3_0p9_0p3_dbm | -3.3405 dBm |
| iip3_1p08_0_dbm | -3.0904 dBm |
| iip3_1p32_0_dbm | -2.9465 dBm |
| gain_0p9_0p3_db | 14.310 dB |
| gain_1p08_0_db | 14.389 dB |
| gain_1p32_0_db | 14.435 dB |
| floor_margin_db | 81.47 dB |

IIP3 and gain both rise with VIH and are lowest at 0.9/0.3 V, as the ac bench's gain is.

### What makes a run fail

The script exits with 1 and gives the reason on its last line, which signoff quotes, so the row reads as
not measured and fails. Each case has its own test in `benches/test_spectrum.py`.

- The time base is not uniform, is shorter than 50 ns, or does not put the tones and products within
  0.001 bin of whole bins.
- The EMF shows more than -70 dBc at the midpoints between the lines (2.0 to 2.8 GHz in steps of 100 MHz).
  An input tone 0.002 bin off its bin leaks that much there.
- The two input tones differ by more than 0.1 dB.
- An IM3 product lies less than 20 dB above the numerical floor, the largest output line at those
  midpoints. No product of the two tones falls on them, and an on-bin line leaves nothing there.
- The run table lacks a planned run, holds one twice, holds levels or a code that is not planned, or names
  a record that is missing or garbled. Levels of 1.2/0 V count as unplanned.

### Step and record

ngspice takes the print step as its largest step unless told, and a run on the extracted block then costs
about ten times as much. We ran copies of the deck with three largest steps through `signoff sim` on the
extracted vga at the fast corner, each with code 5 and code 0 at 1.2/0 V.

| largest step | gain, code 5 | IM3, code 5 | IIP3, code 5 | IIP3, code 0 | read input power |
|---|---|---|---|---|---|
| 5 ps | 14.8036 dB | -53.533 dBc | -3.241 dBm | -14.850 dBm | -30.004 dBm |
| 10 ps | 14.8035 dB | -53.533 dBc | -3.252 dBm | -14.859 dBm | -30.016 dBm |
| 20 ps | 14.8030 dB | -53.540 dBc | -3.297 dBm | -14.899 dBm | -30.066 dBm |

`linearize` interpolates linearly between time points, which reads each tone
low by the same factor in output and EMF, so the gain and the IM3 level hold and the read input power
falls. IIP3 then reads low by as much, 0.06 dB at 20 ps. We take 20 ps, where one transient costs about a
minute with six running side by side, and accept that bias, which is on the safe side of the row.

## trust bench

The trust bench is a command, not a deck. signoff runs `manvel trust --figures` once a corner on the
extracted vga (`cell = "vga"`), with the netlist in `$SIGNOFF_NETLIST` and the corner's model libraries in
`$SIGNOFF_HEADER`. `manvel trust` runs its own decks in the bench's run folder.

- `op/` holds the op deck of `manvel op` on the same netlist and header, and `op.toml` the operating point
  of every code.
- `code0/` to `code5/` each hold one transient. The deck is the circuit of `twotone.sp` above `.control`
  and its lines from `tran` up to `wrdata`, with Dk alone at 1.2 V and the other lines at 0 V. It writes
  `twotone.txt`, and `benches/spectrum.py twotone.txt` writes `spectrum.txt` beside it.

Two runs go at a time on one ngspice thread each. `manvel trust` predicts every code from `op.toml`,
compares each with its spectrum, and prints these figures. The table and any code outside the bands go
to the command's log.

| figure | meaning |
|---|---|
| codes | the codes whose two-tone gain lies within 1 dB and whose IIP3 lies within 2 dB of the model's (row `trust`, at least 5) |
| gain_db, iip3_dbm | code 5's two-tone gain and IIP3 at 1.2/0 V (row `iip3_trust`, at least -5 dBm) |
| codeK_gain_db, codeK_iip3_dbm | each code's two-tone gain and IIP3 from the transient |
| codeK_gain_error_db, codeK_iip3_error_db | the model less the transient |
| codeK_beyond_band_db | how far the code lies beyond the band it misses by more, negative within both |

The row `iip3_trust` holds the run at 1.2/0 V that the twotone bench leaves out to the iip3 row's limit,
so the four level pairs of code 5 stay judged.

A failed run, a missing record or spectrum, and an op file of another record each fail the command, so the
rows read as not measured. So does a header whose libraries, `.temp` or `vdd` are not those of
`$SIGNOFF_CORNER` in the limits file, since the op file takes its corner from there. A low count does not fail the command, since the row judges it.

## noise bench

`benches/vga/noise.sp` takes the noise figure at 2.4 GHz and code 5 at 1.2/0 V, from 50 ohm a side through
the 10 pF coupling capacitors, with the outputs into 50 ohm through 1 nF. A noise analysis takes one
source, so the EMF sits in the P side alone. The block is symmetric, so the common-mode half of that drive
gives no differential output, and the transfer is that of a 1 V differential EMF. A copy of the deck with
an ac analysis in place of the noise runs gave 14.239 dB of code-5 gain on the extracted vga at typical
through `signoff sim`, and the ac bench's balanced drive 14.2386 dB at 1.2/0 V in the CI run.

The load is the next stage, so its resistors are noiseless. The deck runs the analysis twice.

- With the source resistors noiseless, the input-referred density is the block's own added noise N, and
  F = 1 + N^2/(4 k T0 x 100 ohm) with T0 = 290 K, the standard source temperature.
- With them noisy, the difference of the two squared densities is the sources' own 4 k T x 100 ohm, which
  gives back the bench temperature as a check of the referral (`source_temperature_k`).

It prints `nf_db`, `input_noise_nv` and `added_noise_nv` (nV per root hertz) and `source_temperature_k`.
The test `noise_figure_of_an_ideal_element_matches_hand_calculation` puts a 100 ohm resistor across the
inputs of an ideal stand-in for vga (`tests/cases/noise_ideal_vga.spice`), for which
F = 1 + (T/T0) |Zs|^2/(Rs Rp) with Zs the source loop of 2 x 50 ohm and both capacitors. The bench gives
3.1243 dB, the hand 3.1243 dB.

## Figures of the dc and ac benches on the schematic

We ran `signoff sim` on both benches at the three corners with `--schematic` and a private configuration
that gives every cell no layout. The README gives the same figures on the extracted netlist from
`signoff run`.

| figure | typical | slow | fast | row |
|---|---|---|---|---|
| gain_db | 14.365 | 13.7 | 15.022 | at least 12 |
| range_db | 10.027 | 10.519 | 8.6727 | at least 6 |
| step_db | 1.0581 | 1.0843 | 0.9733 | at least 0.1 |
| bw_ghz | 25.792 | 23.305 | 28.832 | at least 8 |
| idd_ma | 20.207 | 17.873 | 22.81 | at most 24 |
| vce_v | 1.3967 | 1.4098 | 1.3887 | at most 1.5 |
| vbc_v | -0.19149 | -0.19003 | -0.17455 | at most 0 (vbc) |
| mos_v | 1.32 | 1.32 | 1.32 | at most 1.32 |
| tail_ma | 19.614 | 17.345 | 22.143 | at most 22.6 (tail_budget) |
| tail0_ma | 2.304 | 1.9119 | 3.1882 | |
| tail5_ma | 19.202 | 17.011 | 21.623 | |

- mos_v is the 1.32 V of the highest level pair on the lines D1 to D5, exactly at the row.
- Gain, range and bandwidth are worst at 0.9/0.3 V at every corner. At 0.9/0.3 V the switches are least on,
  and the off switches at VIL = 0.3 V leak. That lifts the code-0 tail at the fast corner and takes about
  1.6 dB from the range there.
- tail_ma, the largest tail of any word, comes from a word with several hot lines, which carries more than
  code 5 alone (see below).

## Known miss

Several hot lines do not give exactly the level of the highest one. Each extra hot line puts another switch
in parallel in the lower legs, so their sources sit closer to VSS and they carry more. On the schematic of
the written record at typical, with all of D1 to D5 hot at 0.9/0.3 V, the tail is 0.56 mA above the D5
level. The smallest step between levels is about 1.37 mA, so the test
`every_word_takes_the_level_of_its_highest_line`, which holds every word to 0.2 mA of its level, fails for
128 of the 256 rows. On the hand-written record it was 0.71 mA and 154 rows. It is ignored in `cargo test` and listed
in `signoff/pending` as `manvel:test:word_levels`. The test
`every_word_lies_nearest_the_level_of_its_highest_line` passes: every word lies nearer its own level than
any other.

A schematic trial on the hand-written record with switches twice and four times as wide left 0.42 mA and
0.22 mA at 0.9/0.3 V, and at four times the leakage at VIL = 0.3 V lifted the code-0 tail to 2.65 mA at
typical. That trial ran with RREF at 38 um.
