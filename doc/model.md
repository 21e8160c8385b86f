# The Volterra model of vga

MANVEL predicts the gain and IIP3 of every DAC code with the common-emitter Volterra analysis of
Linearity Improvement Analysis for PAs at mm-Wave Frequencies, section 2, carried to the degenerated
and cascoded differential pair of vga. `manvel op` runs ngspice on the whole block and writes the
operating point of every code, and `manvel predict` builds the kernels from it. `manvel trust` compares
the prediction with a two-tone transient of the same netlist at every code. The model lives in
`crates/volterra`, which holds arithmetic on complex admittances and no I/O.

## The model

Each side of the pair is solved as a half circuit on a nodal admittance matrix by Cramer's rule. The
paper's two-node matrix of equation 9 is the special case that the unit tests hold to its closed forms.

| node | what sits on it |
|---|---|
| base | the bench's 50 ohm source through 10 pF, the input bias network, and the ohmic base resistance to the inner base |
| inner base | g_pi1 and C_diff1 + C_j to the inner emitter, C_BC to the collector |
| inner emitter | the emitter branch to TAIL: Re, the wiring, the device's re and VT/IKF |
| collector | gm1 from the inner base-emitter voltage, the cascode's emitter admittance and the collector-substrate capacitance |
| TAIL | half the admittance of everything on TAIL but the pair, in the common-mode half circuit only |

- The Taylor coefficients follow equations 1 to 8 from the exponential law. gm1 = IC/VT,
  gm2 = IC/(2 VT^2) and gm3 = IC/(6 VT^3), with g_pi = gm/beta_f and C_diff = tauF gm at each order. VT is
  nf kT/q at the device's own temperature, ambient plus the rise that its thermal node reports.
- Every nonlinear source is controlled by its device's internal base-emitter voltage, between the inner
  base and the inner emitter.
- High injection is a series emitter resistance VT/IKF a device, with VT = nf kT/q, so the intrinsic
  coefficients stay exponential. Each resistance of a device is divided by the parallel count of its
  side.
- Odd orders use the differential half circuit, where TAIL is an AC ground. The second order uses the
  common-mode half circuit, where TAIL carries half the measured tail admittance, since both sides
  share it.
- The cascode passes the current into its emitter to the output with alpha = gm/(gm + y_pi). The output
  is that current into RL, the measured output capacitance and the bench's 50 ohm through 1 nF.
- C_BC is the device's cbc at the inner base and cbep at the outer base. The C_BC = 0 form sets both to
  zero in the input pair and leaves the rest of the circuit as it is.

The figures are in the specification's terms. The half circuit sees half of the differential EMF, so
the differential first-order kernel is the half circuit's and the third-order kernel is a quarter of it.

- Power is the differential available power per tone, Vemf_diff^2/(8 x 100 ohm), so -30 dBm is 14.142 mV
  of peak EMF a side.
- The small-signal gain is 20 log10(2 |H1|). The two-tone gain takes the fundamental under both tones,
  A H1(w1) + 3/4 A^3 H3(w1, w1, -w1) + 3/2 A^3 H3(w1, w2, -w2), with A the peak differential EMF a tone,
  and averages both tones in dB, as the bench does.
- IIP3 is read as the bench reads it, Pin less half of IM3 in dBc against the fundamental under both
  tones, the worse of the products at 2w1 - w2 and 2w2 - w1. The paper's IIP3 from H1 alone is computed
  beside it. At code 0 the two differ by half the two-tone compression, about 0.45 dB.

## Operating points

`manvel op` writes the schematic of the record into its run folder, or reads any netlist with
`.subckt vga` (`--netlist`). It walks the netlist's subcircuits and finds every npn13G2 below vga. A
device is of the input pair where its base is INP or INN, and a cascode where its emitter is the
collector of an input device. The emitters of each side must share one net, and vga must have a net
TAIL. Otherwise it stops and says which rule failed.

Each corner of `signoff/vga.limits.toml` runs as one ngspice deck on one thread in `build/op/run/CORNER`,
with the kit's `.spiceinit` beside it, and the corners run side by side. The deck places vga between the
twotone bench's sources with no load and runs every code at 1.2/0 V.

| quantity | how the deck reads it |
|---|---|
| ic, ib, gm, gpi, gx, cbe, cbc, cbep, cbcp, vbe, vbc | `@q.PATH.qnpn13g2[...]` after the operating point |
| temperature rise | the thermal node `v(PATH.t)` |
| re, rbx, rbi, rcx, ikf, tf, nf, their exponents xre, xrbx, xrcx, and tnom | the model card, `@PATH:npn13g2_nx_vbic[...]` |
| Re, RL and the input network's resistors | one rppd of each of the record's sizes alone at the corner, carrying 1 mA |
| the emitter path of each side | the dc drop from its emitters to TAIL over its emitter current |
| the tail admittance | 1 A of ac into TAIL at dc, 0.1, 4.7, 4.8 and 4.9 GHz |
| the output admittance | 1 A of ac in antiphase into OUTP and OUTN at 2.4 GHz |

The current into TAIL returns through the pair's emitter paths and through everything else on the node.
The deck reads the ac drop across each emitter path, so the rest of the node is
(1 A less the paths' current)/V(TAIL). The intrinsic base resistance is 1/gx, because VBIC divides rbi by
the base charge (gx is 0.128 S at code 0 against 1/rbi = 0.109 S). C_j is cbe less tauF times
ngspice's gm. The resistances take the card's temperature exponents at the device's temperature.

The op file carries the SHA-256 of the design record. `manvel predict` refuses an op file of another
record, a garbled line, a missing field and a value that is not finite, and names the file and the field.

## Prediction on the schematic

`make predict` runs `manvel op` and then `manvel predict` on `build/op/typical.toml`. On the schematic of
designs/vga.toml at typical, with 1.2/0 V on the DAC lines and two tones of -30 dBm at 2.35 and 2.45 GHz,
it gave this table.

| code | tail, mA | IC a device, mA | gm VT/IC, ngspice | gm VT/IC, model | gain, dB | two-tone gain, dB | IIP3, dBm | gain, C_BC = 0 | two-tone gain, C_BC = 0 | IIP3, C_BC = 0 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.10 | 0.525 | 0.975 | 0.977 | 3.78 | 2.86 | -15.70 | 3.85 | 2.91 | -15.80 |
| 1 | 5.00 | 1.249 | 0.951 | 0.947 | 9.13 | 8.70 | -12.23 | 9.18 | 8.75 | -12.31 |
| 2 | 6.92 | 1.727 | 0.937 | 0.929 | 10.75 | 10.47 | -10.39 | 10.81 | 10.52 | -10.46 |
| 3 | 8.82 | 2.203 | 0.923 | 0.911 | 11.82 | 11.63 | -8.80 | 11.88 | 11.68 | -8.87 |
| 4 | 11.66 | 2.911 | 0.904 | 0.885 | 12.89 | 12.77 | -6.75 | 12.94 | 12.82 | -6.82 |
| 5 | 19.08 | 4.764 | 0.862 | 0.825 | 14.38 | 14.34 | -2.58 | 14.44 | 14.39 | -2.65 |

- ngspice's gm VT/IC falls from 0.975 at code 0 to 0.862 at code 5. The model's 1/(1 + IC/IKF) follows
  it within 0.02 up to code 4 and sits 0.037 below it at code 5.
- C_BC moves the gain by 0.05 to 0.07 dB and IIP3 by 0.07 to 0.10 dB.
- The measured tail admittance at code 0 is 1.8 mS + j 8.9 mS at 4.8 GHz, about 0.3 pF of the DAC's
  drains and switches.

## Trust

`manvel trust` holds the model to the circuit it describes. On one netlist at one corner it runs
`manvel op`, and a two-tone transient at each code at 1.2/0 V, and compares the prediction from that op
file with the transient. Each run has its own folder under `--out` and one ngspice thread, and `--jobs`
runs go at a time.

- The transient deck is the twotone bench's own circuit, everything above its `.control`, and its lines
  from `tran` up to `wrdata`, with Dk alone at 1.2 V. So the drive, source, load and step are the
  bench's.
- `benches/spectrum.py` reads each record with its single-record checks and writes `spectrum.txt`.
- A code is within the bands when the model's two-tone gain lies within 1 dB of the transient's and its
  IIP3 within 2 dB. The bands are the plan's.
- It prints a table a code, a line for each code outside the bands, and the count. Below five codes it
  exits non-zero with "N of 6 codes within both bands, at least 5 are needed".
- `--compare` compares again from the op file and spectra that an earlier run left, for a change of the
  model alone. It refuses an op file of another record, a garbled one and a missing spectrum.
- `--header` takes the corner's model libraries from a file, as signoff gives them. A header without the
  corner's `.lib` lines, `.temp` or `vdd` is refused before anything runs.

`make trust` runs it on the schematic of designs/vga.toml at typical, three runs at a time, in about 7 s.
`make check` runs it before signoff. On the sized record it gave this table in the CI run of this landing.

| code | two-tone gain, model | bench | difference | IIP3, model | IIP3, C_BC = 0 | bench | difference | beyond band |
|---|---|---|---|---|---|---|---|---|
| 0 | 4.21 dB | 4.14 dB | +0.08 dB | -14.52 dBm | -14.68 dBm | -14.21 dBm | -0.31 dB | -0.92 dB |
| 1 | 8.33 dB | 8.25 dB | +0.08 dB | -11.55 dBm | -11.68 dBm | -11.63 dBm | +0.08 dB | -0.92 dB |
| 2 | 9.78 dB | 9.71 dB | +0.07 dB | -9.92 dBm | -10.04 dBm | -10.11 dBm | +0.19 dB | -0.93 dB |
| 3 | 10.78 dB | 10.71 dB | +0.06 dB | -8.49 dBm | -8.60 dBm | -8.74 dBm | +0.25 dB | -0.94 dB |
| 4 | 11.81 dB | 11.76 dB | +0.05 dB | -6.62 dBm | -6.72 dBm | -6.90 dBm | +0.28 dB | -0.95 dB |
| 5 | 13.30 dB | 13.28 dB | +0.02 dB | -2.71 dBm | -2.80 dBm | -3.01 dBm | +0.30 dB | -0.98 dB |

Every code is within 0.08 dB of gain and 0.31 dB of IIP3. The model puts IIP3 high from code 1 up, and low
at code 0, where the two-tone compression is largest. On the hand-written record the same run gave 0.08 dB
and 0.58 dB. "Beyond band" is how far the code lies beyond the
band it misses by more, so it is negative within both.

The trust bench of `signoff/vga.toml` runs the same comparison with `--figures` on the extracted vga at
the three corners, and the row `trust` holds its count at five or more. In the CI run of this landing
every code was within both bands at every corner, within 0.16 dB of gain and 0.59 dB of IIP3. The README
gives the table.

### The gm3 sign fault

`tests/faults/gm3_sign.patch` flips the sign of gm3 in the Taylor coefficients and leaves g_pi3 and
C_diff3 as they are. signoff's faults check builds the tool with it and runs `make trust`, which must
fail with the count's line. In the faults check of `signoff run signoff/vga.toml` on the sized record, the
flipped model gave this on the schematic at typical.

| code | IIP3, flipped model | bench | difference | gain difference | beyond band |
|---|---|---|---|---|---|
| 0 | -17.99 dBm | -14.21 dBm | -3.78 dB | -0.72 dB | 1.78 dB |
| 1 | -14.82 dBm | -11.63 dBm | -3.19 dB | -0.31 dB | 1.19 dB |
| 2 | -13.14 dBm | -10.11 dBm | -3.02 dB | -0.19 dB | 1.02 dB |
| 3 | -11.67 dBm | -8.74 dBm | -2.93 dB | -0.13 dB | 0.93 dB |
| 4 | -9.77 dBm | -6.90 dBm | -2.87 dB | -0.07 dB | 0.87 dB |
| 5 | -5.85 dBm | -3.01 dBm | -2.84 dB | -0.03 dB | 0.84 dB |

No code holds, so the count is 0 of 6. The flip lowers the predicted IIP3 by only 3.1 to 3.5 dB, because
the pair's third-order term is mostly the gm2 interaction through the tail. At codes 3 to 5 the clean
model already sits 0.25 to 0.30 dB above the transient, so the fault lands less than 1 dB beyond the band
there. On the hand-written record the margins were 2.19, 1.27, 1.03, 0.90, 0.81 and 0.74 dB. That thin
catch is the known miss `manvel:fault:gm3_margin` in `signoff/pending`. We don't make the model or the
design worse to widen it. `manvel size` predicts the same margins for the chosen point (the sizing
report, Planted faults).

## Operating points for the search

A candidate of the sizing search has no netlist of its own in the model's loop, so `manvel op --table`
sweeps one npn13G2 of each Nx of the search space at each corner instead. The emitter is pulled by a
current source and the collector held VCE above the emitter, with the base at 1.55 V, and every device
value of the op table above, the terminal VBE and the thermal node go to `build/op/table.toml` at each
point. The grid has 25 collector currents from 0.01 to 0.8 mA a unit of Nx and VCE at 0.4 to 0.8 V in
steps of 0.1 V and up to 2 V in steps of 0.2 V.

- A point between the grid's is linear in VCE and in the logarithm of IC, and a value that is positive at
  both ends is taken in its logarithm, since most scale with the current. A point outside the grid is
  refused, which refuses a candidate that would saturate.
- Two rppd probes, 50 x 0.5 um and 0.5 x 50 um, give the corner's sheet and end resistance. They read
  260.08 ohm and 34.98 ohm um at typical, against 260 and 35 on the kit's card.
- The dc point of each code is a fixed point on the two collector-emitter voltages, with the input and
  cascode networks' source resistance carrying the base currents.

The TAIL admittance, the emitter wiring, the output capacitance less the cascodes and each code's tail
against its nominal level come from the op of the current record. Sizing is in the README.

## Tests

| test | what it holds | figures |
|---|---|---|
| `first_order_matches_equation_10` to `imd3_without_feedback_matches_equation_21` | the nodal solver on the paper's two-node stage against equations 10, 14, 15, 19, 20 and 21, at 2.35, 2.45 and -2.6 GHz | 1e-9 relative |
| `coefficients_match_hand_calculation` | gm1 to gm3, g_pi1 and C_diff1 at 2 mA, 300.15 K, nf = 1.018 | 75.958 mS, 1.44239 A/V^2, 18.2600 A/V^3 by hand |
| `an_ideal_tail_gives_the_compressive_third_order_term` | gm3 - 2 gm2^2/gm1 = -IC/(3 VT^3), with its sign | 1e-4 relative |
| `the_cubic_element_gives_the_same_gain_and_iip3_as_the_spectrum` | the model and `benches/spectrum.py` on y = a1 x + a3 x^3 | 13.953 dB and -0.013 dBm from both, 13.979 dB and 0 dBm by hand |
| `a_degenerated_stage_matches_a_two_tone_transient` | one npn13G2, Nx = 10, Re = 5 ohm, 5 mA, against ngspice and the spectrum | 10.553 dB against 10.701 dB, -1.855 dBm against -1.780 dBm |
| `tail_admittance_of_2_pf_matches_hand_calculation` | `manvel op` on vga with an ideal 10 mA tail and 2 pF on TAIL | j 60.53 mS against j 60.32 mS at 4.8 GHz |
| `collector_current_at_code_5_matches_the_dc_bench` | IC a device at code 5 against the dc bench's tail over the four input devices | 4.7643 mA against 4.7695 mA |
| the refusals in `crates/manvel/tests/op.rs` | another record, a missing field, a garbled line, nan, a missing file | each names the file and the field |
| the count tests in `crates/manvel/tests/trust.rs` | 1.01 dB of gain and 2.01 dB of IIP3 miss, 0.99 dB and 1.99 dB hold, in both signs, and the larger miss sets the margin in either order | five codes pass and four fail |
| `two_tone_gain_of_code_5_matches_the_ac_bench` | `manvel trust`'s code-5 two-tone gain on the schematic at typical against the ac bench's gain at 1.2/0 V | 14.417 dB against 14.467 dB, band 0.5 dB |
| the refusals in `crates/manvel/tests/trust.rs` | a missing spectrum, a garbled or incomplete spectrum, a garbled op file, an op file of another record, a twotone deck that can't be cut | each fails |
| `the_model_from_the_table_matches_the_prediction_from_the_op` | the record through the op table against `manvel predict` on its own op, every code at three corners | within 0.05 dB of gain and 0.1 dB of IIP3 |
| `the_table_matches_ngspice_off_its_grid` | the table at 3 mA and 1.1 V, between grid points, against one ngspice run there, Nx = 10 at typical | gm within 0.5 %, ib, cbe and cbc within 1 %, VBE within 1 mV |

The TAIL test reads 0.35 % high, from the capacitance of Re to the substrate. A model whose sources
follow the base's voltage to ground passes the paper's tests and fails the degenerated stage.

## Cost

`make bench-predict` times 20 runs of `manvel predict` on one op file and the twotone bench's three
transients on the schematic at typical on one core. One run gave 13.5 ms for the prediction of six
codes, whole process and op file included, and 3.34 s a transient (10.0 s for three, with signoff's start
and the FFT), a ratio of 247. Before the trust bench took over the runs at 1.2/0 V, the bench ran nine
transients, and signoff's start weighed less in each (2.66 s, a ratio of 197).

## What the model leaves out

- Self-heating follows the signal below about 30 MHz (rth cth is 5.4 ns at Nx = 10). The model holds the
  temperature at its operating point, also for the terms at dc and at the 100 MHz tone spacing.
- The cascode base is an AC ground in both half circuits. In the common-mode one it sees the cascode
  network's 3.84 kohm.
- The input pair's output conductance, the collector's quasi-saturation (rci) and the bias dependence of
  tauF are not modelled, and the third-order output of the cascode is taken as linear.
- Removing the ohmic base resistance moves the prediction by only 0.01 dB on this design, so the figure
  tests can't see it. A test of the half circuit's matrix holds the base branch instead.
