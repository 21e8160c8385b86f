# MANVEL

MANVEL sizes, draws and signs off bias-controlled SiGe gain stages on IHP SG13G2. Its first product is a
2.4 GHz differential variable-gain amplifier whose gain is set by a six-level tail-current DAC. This
landing holds the whole block `vga`, built from the design record through schematic, layout and sign-off.
It joins the gain core `vga_core`, the bias DAC `vga_dac` and the bias networks `vga_bias`. `manvel size`
wrote the design record `designs/vga.toml` from the hand-written one, and the sections below describe the
sized record.

## The design

### vga

`vga` places `vga_core` above `vga_dac` and joins them at TAIL. The bias networks of `vga_bias` set the
cascode base VCAS and the DC level of each input from VDD, so both follow the supply during start-up.
VCAS and TAIL are inner nets.

| port | direction | function |
|---|---|---|
| VDD | supply | 3.3 V, rising from 0 in 1 us or longer |
| VSS | supply | ground and substrate |
| INP, INN | input | differential input, set on chip to 1.55 V through 8.0 kohm, AC coupled by the source through 10 pF to 22 pF, with no series inductance |
| OUTP, OUTN | output | differential output into 100 ohm differential, AC coupled by the bench |
| D0 to D5 | input | one-hot DAC code, VIH 0.9 V and VIL 0.3 V, D5 the highest gain |

The input coupling capacitors belong to the source. 22 pF is the largest we state. A larger one holds the
inputs low while VDD rises, and the input pair's VCE grows with it. On the schematic at typical the input
pair peaks at 1.20 V with 10 pF and at 1.35 V with 22 pF (ramp bench, the test
`larger_coupling_lifts_the_input_pair_peak`). The largest VCE of any device through the ramp, with either
capacitor, is 1.383 V at the slow corner, against the row's 1.5 V less its 50 mV band (make size on the
schematic). 10 pF is the smallest we state, 6.6 ohm at 2.4 GHz, and the ac bench runs with it, where the
gain is lowest.

A faster rise of VDD holds the inputs low in the same way, and the input pair's VCE then exceeds the 1.5 V
row.

The source must reach INP and INN without series inductance. With a bond wire or package lead in series
with each input, the input common mode oscillates at the higher codes, because Q1 and Q2 act as emitter
followers into the capacitance on TAIL.

Under a layout fault a net keeps its name only where it is a port or carries a label, so every net that
a bench probes is labelled in the top cell with the flattened name that signoff gives it.

| label | net |
|---|---|
| xcore_c1, xcore_c2 | collectors of Q1 and Q2 |
| xcore_e1, xcore_e2 | emitters of Q1 and Q2 |
| VCAS | the cascode base |
| TAIL | the mirror's drains and the core's tail plate |
| xdac_gate | the mirror gate |
| xdac_s1 to xdac_s5 | the sources of legs M1 to M5 |

The join is drawn in `crates/manvel/src/layout/vga.rs`, and the cell is mirror-symmetric about its vertical
axis but for RREF and the riser to it.

- A Metal1 VSS bar runs between the core and the DAC. It joins both VSS trunks of the DAC, the core's
  substrate tap and the lower ends of the bias networks, and carries half the return on each side of the
  VSS port in its middle.
- A Metal2 strap carries the tail from the DAC's TAIL bus up across the bar into the core's tail plate,
  with Via1 cuts along the plate's lower edge.
- A Metal2 feed along the top takes VDD from cuts under the VDD port out to both sides of vga_bias and to
  a riser outside the bias columns down to RREF, so the core's supply plate carries only its loads.
- vga_bias stands beside the core above the bar. Each side is six columns of vertical rppd, one resistor a
  column, 0.42 um apart and clear of the core's outermost device by the kit's spacing for its kind. From the
  core outwards they are RIB, RIT, RCT A, RCT B, RCB A and RCB B. RIT and RCT A hang from a VDD strip, RIB
  and RCB B stand in a VSS strip, and each joint of a chain is a Metal1 jog in the gap between two columns,
  so vga_bias draws any segment lengths that fit in the core's height.
- The input joint sits at the top of RIB, below Q1's base strip, and meets its outer end with a short Metal1
  join, so the RF input's wiring stays short. Where RIB ends above the strip, a Metal2 drop over RIB takes
  the joint down. The lower end of RCT B sits in the band of the cascode base strip, and a Metal2 bridge
  crosses the columns between it and the strip's outer end.
- The VSS bar reaches the VSS strips of vga_bias where the core and its bias networks are wider than the
  DAC, and the riser to RREF then runs outside them.
- A tail plate deeper than 29.9 um is drawn as bars with 0.6 um slits between them, since Metal1 more than
  30 um wide both ways needs a slit (Slt.c.M1). Each slit is open for 2 um every 10 um and ribs fill the rest,
  so the bars together keep the plate's depth. The sized core's plate is two bars of 16.575 um.

The cell is 178.6 um wide and 123.1 um tall (21992 um2). The DAC sets the width, and the bias networks fit
in the free space beside the core. In `vga_bias` alone the two sides are separate pieces, and signoff
takes VDD, VSS and VCAS as joined by the level above (`joined` in `signoff/vga.toml`).

### Bias networks

`vga_bias` holds two rppd networks on VDD, all of w = 0.5 um. The cascode network is one divider of a top
segment (l = 9.08 um) and a bottom segment (l = 37.09 um), built as two mirror halves in parallel, each half
two top and two bottom segments in series. Each input has a divider of its own (l = 33.26 um and 29.43 um).
One shared divider with a resistor to each input would draw more current for the same droop. The cell's box
is 173.8 um by 64.7 um and holds the core's place between its two sides.

| network | level at 3.3 V | source resistance | current, typical | current, fast | time constant |
|---|---|---|---|---|---|
| cascode base VCAS | 2.639 V | 3.80 kohm | 0.139 mA | 0.155 mA | 3.8 ns with 1 pF |
| each input | 1.550 V | 7.999 kohm | 0.103 mA | 0.114 mA | 80 ns with 10 pF, 176 ns with 22 pF |
| both | | | 0.345 mA | 0.383 mA | |

The levels, source resistances and currents are the kit's typical rppd by hand, and the test
`levels_and_resistances_match_hand_calculation` finds the same to 0.1 % in ngspice. The fast-corner current
of each network is the loader's estimate, its typical current with the rppd 10 % under its sheet
resistance, and ngspice gives 0.3825 mA for both against the estimate's 0.3829 mA
(`networks_draw_within_their_share_at_the_fast_corner`). The time constants are the source resistance with
a known load, and ngspice agrees to 0.8 %.

`manvel size` derived both networks from the hand-written record (Sizing).

- The cascode network keeps the hand record's series resistance, 23.7 kohm, and so its current. Its ratio
  of VDD, 0.7998, sits in the middle of the window of 0.7797 to 0.8190 that keeps the VCE rows and vbc with
  their bands at every code and corner on the model (Sizing of vga, Chosen point), and its source resistance
  follows.
- The cascode network sits at 2.639 V with no load. The base current of Q3 and Q4 pulls it down to 2.566 V
  at code 5 with a 14.8 mA tail on the schematic at typical (`cascode_vce_matches_hand_calculation`), where
  the output sits lowest, and by about 11 mV at code 0, where VCE of the cascode is largest (by hand at a
  beta of 800, `ramp_vce_lies_between_the_settled_cascode_and_the_row`). The droop widens the window between
  vbc at code 5 and VCE at code 0.
- The six cascode devices add about 54 fF each to VCAS at code 5 (`manvel op` on the schematic at typical),
  0.32 pF in all, which leaves 0.68 pF of the bench's 1 pF for wiring. With 1 pF the network follows VDD
  within 3.8 ns, inside the plan's 11 ns.
- Each input divider sits at 1.55 V. Its source resistance is the one across which the base current of the
  largest code-5 tail drops 0.2 V, capped at the loader's 8 kohm, and the cap binds, so each input sees
  7.999 kohm. With the coupling capacitor it sets the start-up time constant, which bounds the capacitor at
  22 pF.
- Both networks draw 0.383 mA at the fast corner, within the 0.4 mA that the 24 mA supply row leaves them.

The record loader refuses an input network over 8 kohm and networks that would draw more than 0.4 mA with
the rppd 10 % under its typical sheet resistance.

### vga_core

`vga_core` is a differential pair of npn13G2 with rppd emitter degeneration, cascoded by a second npn13G2
pair and loaded by rppd resistors to VDD. Q1 and Q2 are each four Nx = 8 devices in parallel, and Q3 and
Q4 each three. With 8 mA a side at I_max that is IC/IKF 0.11 in the input pair and 0.15 in the cascode,
and 0.16 and 0.21 at the loader's 11.3 mA a side. The tail current source, the cascode base and the input
common mode come from outside the core. Inside vga the DAC feeds TAIL and the bias networks feed VCAS, INP
and INN.

| port | direction | function |
|---|---|---|
| VDD | supply | 3.3 V |
| VSS | supply | ground and substrate, tied by one ptap1 |
| INP, INN | input | bases of Q1 and Q2 |
| OUTP, OUTN | output | collectors of Q4 and Q3, loaded by RL |
| VCAS | input | cascode base of Q3 and Q4 |
| TAIL | input | the node below both Re |

The layout also labels the inner nets C1, C2 (collectors of Q1 and Q2) and E1, E2 (their emitters), so
that benches can probe every collector-emitter voltage on the extracted netlist and under a layout fault.
The layout is 158.2 um wide and 66.4 um tall (10499 um2).

| device | size | from |
|---|---|---|
| Q1, Q2 | 4 x npn13G2 Nx = 8 each | the least supply of the search, IC/IKF at most 0.3 |
| Q3, Q4 | 3 x npn13G2 Nx = 8 each | the least supply of the search, IC/IKF at most 0.3 |
| Re | rppd w = 30 um, l = 0.5 um, 6.66 ohm | IIP3 at the slow corner, and at least the input devices' 1.13 ohm at hbt_wcs |
| RL | rppd w = 12 um, l = 2.5 um, 59.9 ohm | gain at the slow corner, 1 mA per um in the Metal1 that feeds it |
| tail | 2.29 mA to 16 mA, by the DAC | the least code-5 supply that meets every row, within the budget of 22.6 mA at code 5, fast corner |
| cascode base | 2.639 V at VDD = 3.3 V with no load, from vga_bias | the middle of the window between vbc at code 5 and VCE at code 0 |

`manvel size` wrote `designs/vga.toml` from the hand-written record `designs/vga_hand.toml`, the base of
its search (Sizing). It chose these sizes as the point of least code-5 supply that meets every row with its
guard band on the schematic at every corner, and its report, Sizing of vga, sets them beside the hand record
with every derived value and the reasons. Gain and IIP3 at the slow corner bind it, at 12.66 dB and -3.67 dBm
against 12.5 dB and -4 dBm with their bands (make size on the schematic). RL is the longest of the search
space, and below 16 mA of I_max no candidate of the space meets every row on the model. The input devices'
1.13 ohm is the kit's re of 4.53 ohm a device at hbt_wcs over four in parallel (`manvel op` at the slow
corner).

The hand record came from the first core, which had Re = 3.3 ohm and RL = 55 ohm and left IIP3 at
-5.56 dBm at the fast corner. Its Re of 4.4 ohm, RL of 50 ohm and cascode base follow the schematic study
of the first review (design review, finding 11).

### Bias DAC

`vga_dac` is the tail mirror and its six-level DAC. An rppd from VDD (RREF, w = 1 um, l = 51.27 um,
13.24 kohm) feeds the diode-connected unit MREF. The base leg MB and the unary legs M1 to M5 mirror it into
TAIL, and each unary leg's source S_j goes to VSS through one switch for each of D_j to D5, so the tail
follows the highest hot line. A unit is sg13_lv_nmos with w = 5.71 um and l = 1 um. A step of
(I_max - I_min)/18, 0.762 mA, is four units, so every leg is an even count of units. The base leg is 12
units, and the mirror ratio 84 against one reference unit.

The DAC keeps the hand record's current density, so the unit width and the switch width a step scale with
the step current, and the mirror's gate voltage and the switches' drop stay those of the hand record. RREF
carries I_max over the mirror ratio, 0.190 mA, with the hand record's 2.52 V across it. The code-5 tail is
15.45 mA at typical on the schematic (`tail_of_code_5_matches_hand_calculation`), and the largest tail of
any word is 15.78 mA at typical and 17.77 mA at the fast corner, within the 22.6 mA budget (make size on the
schematic). The record loader refuses a DAC whose base leg is not a whole number of units, whose mirror
ratio is under 50, or whose reference could carry more than 1.2 mA per um.

| port | direction | function |
|---|---|---|
| VDD | supply | 3.3 V, feeds RREF |
| VSS | supply | ground and substrate |
| TAIL | output | the drains of the mirror, joined to the TAIL plate of `vga_core` from above |
| D0 to D5 | input | one-hot code, of which D0 drives nothing, since code 0 is the base leg alone |

| device | size | carries at the record's largest tail, 18.58 mA |
|---|---|---|
| MREF | 1 unit | at most 0.277 mA, VDD over RREF at its lowest |
| MB, M1 to M5 | 12, 12, 8, 8, 12 and 32 units | 0.221 mA a unit |
| switches of leg j | (3, 2, 2, 3 or 8) x 30.48 um, l = 0.13 um, 4 fingers of 7.62 um a step | the whole leg, alone |

The record's largest tail is I_max over 0.9, for RREF 10 % under its typical sheet resistance, with 0.8 mA
more for the largest word, at the fast corner.

The layout is 178.6 um by 53.5 um (9554 um2). One row of 87 units, 164.2 um long, runs under the TAIL bus,
with MREF in the centre, the legs interleaved in mirror pairs about it and a dummy at each end on VSS. One
GatPoly strap with a Cont on every finger joins the gates. Rails for VSS, GATE and S1 to S5 run under the
row, and the switches sit below them in a row of 125.7 um as mirror halves, each half rising to its leg's
rail. The VSS bus and the code lines run below the switches, and VSS trunks at both ends and RREF at the
left end reach the top edge. RREF reaches 12 um further down than the code lines and sets the bottom edge,
and D0 to D5 are pins on that edge. GATE and S1 to S5 are labelled for the benches.

Every Via1 pad, strip, rail, bus and trunk is sized for its current at the record's largest tail at the fast
corner, and every rail holds at least one row of Via1 cuts, and no length of a
PCell's 0.16 um Metal1 stripe carries more than 0.16 mA. `doc/nmos_spacing.md` gives the clearances of the
nmos, measured with the kit's DRC, and how the cell meets the latch-up rule LU.b.

## Flow

1. `pcells/devices.py`, run by `klayout -zz`, writes one GDS per device size from the SG13_dev PCells,
   with a JSON view of its bounding box and pins, into `build/cells`.
2. `manvel netlist` writes `build/spice/vga_core.spice`, `vga_dac.spice`, `vga_bias.spice` and the whole
   `vga.spice` from the record.
3. `manvel layout` places the device cells with the tiler (`crates/tiler`) and draws Metal1 and Metal2
   plates and Via1 arrays, each sized for the record's own branch current at the fast corner, never above
   the 22.6 mA tail budget (1 mA per um on Metal1, 2 mA per um on Metal2 and 0.4 mA a Via1 cut, from the kit's process
   specification). It writes `build/gds/vga_core.gds`, `vga_dac.gds`, `vga_bias.gds` and `vga.gds`. Every
   floorplan is mirror-symmetric about its vertical axis, but for the DAC's reference resistor and the VDD
   riser to it.
4. `signoff run signoff/vga.toml` judges DRC, LVS, extraction, every specification row at the three
   corners, and the planted faults.
5. `manvel op` runs ngspice on the whole vga at each corner and writes the operating point of every code
   to `build/op/CORNER.toml`, with the hash of the design record. `manvel predict` builds the Volterra
   kernels from one op file and prints the gain and IIP3 of each code.
6. `manvel trust` runs the operating points and a two-tone transient at each code on one netlist at one
   corner, and compares the prediction with the transient. `make trust` runs it on the schematic at
   typical, and signoff's trust bench on the extracted vga at the three corners.
7. `manvel op --table` sweeps one npn13G2 of each Nx of the search space at each corner, and `manvel size`
   searches the space with the model, draws and runs the best candidates on the schematic and writes
   `doc/sizing.md` (Sizing). With `--write` it writes the chosen point to `designs/vga.toml`.

The netlist and the layout share the design record and nothing else, so LVS compares two independent
views.

## Results

`signoff run signoff/vga.toml` at this landing ends SIGNOFF PASS on the record that `manvel size` wrote.
We ran it through `bash .ci/run` on a clean clone, and every figure here comes from that run, on the
netlists that signoff extracted with wire resistance (`parasitics = "rc"`). Each row takes the worst of the
four logic-level pairs, and the ramp rows the worst of their eight runs. The iip3 row takes three pairs, and
iip3_trust holds the fourth, 1.2/0 V, which the trust bench runs.

Every figure is at 27 C. At 125 C and the fast corner, with VIL of 0.3 V, the off switches leak into the
code-0 tail and the gain range falls below 6 dB.

| row | typical | slow | fast | limit |
|---|---|---|---|---|
| gain | 12.99 dB | 12.43 dB | 13.51 dB | at least 12 dB |
| gain_range | 7.91 dB | 8.27 dB | 7.03 dB | at least 6 dB |
| monotonic | 0.899 dB | 0.929 dB | 0.830 dB | at least 0.1 dB |
| bandwidth | 19.0 GHz | 17.1 GHz | 21.3 GHz | at least 8 GHz |
| supply | 15.68 mA | 13.97 mA | 17.60 mA | at most 24 mA |
| vce_dc | 1.3705 V | 1.3847 V | 1.3619 V | at most 1.5 V |
| vce_ramp | 1.3705 V | 1.3847 V | 1.3619 V | at most 1.5 V |
| mos_dc | 1.32 V | 1.32 V | 1.32 V | at most 1.32 V |
| mos_ramp | 1.32 V | 1.32 V | 1.32 V | at most 1.32 V |
| iip3 (code 5) | -3.49 dBm | -3.80 dBm | -3.22 dBm | at least -5 dBm |
| vbc (own) | -237 mV | -235 mV | -200 mV | at most 0 V |
| tail_budget (own) | 15.14 mA | 13.50 mA | 17.01 mA | at most 22.6 mA |
| trust (own) | 6 codes | 6 codes | 6 codes | at least 5 of the 6 codes |
| iip3_trust (own) | -3.16 dBm | -3.41 dBm | -2.94 dBm | at least -5 dBm |

The stretch rows are met. nf is 1.40 dB at typical, 1.59 dB at slow and 1.24 dB at fast (at most 10 dB),
gain_sigma is 0.033 dB over 40 mismatch samples at typical (at most 0.3 dB), and the area of vga is
21992 um2 (at most 40000 um2).

- The gain row binds the sized block, with 0.43 dB at slow, and IIP3 keeps 1.20 dB at slow. The search
  left 0.16 dB over the 0.5 dB band on the schematic at slow, and the extraction took 0.22 dB of it
  (12.66 dB on the schematic in `doc/sizing.md`, 12.43 dB here), inside the band.
- The supply row now holds the bias networks, about 0.38 mA at fast.
- mos_dc and mos_ramp are the 1.32 V logic level on the gate of an on switch, exactly at the row.
- The largest VCE, in the dc bench and through the ramp alike, is that of the cascode at code 0 once VDD
  has settled, where its collector sits highest. The largest vbc is that of the cascode at the largest
  tail, where the base current of Q3 and Q4 has pulled the cascode base down.
- The ramp's input pair peaks at 1.20 V, 1.22 V and 1.19 V with 10 pF of input coupling, and at 1.35 V,
  1.37 V and 1.32 V with 22 pF (typical, slow, fast), both at code 0.
- IIP3 is worst at 0.9/0.3 V at every corner, where the switches are least on and the tail is lowest. At
  1.2/0 V it is -3.16 dBm, -3.41 dBm and -2.94 dBm (iip3_trust). Every IM3 product of the twotone bench
  stood at least 81.5 dB above the numerical floor of its run.

The ac bench gives the gain of each code at the level pair of the worst code-5 gain, which is 0.9/0.3 V at
every corner. The dc bench gives the tail of each one-hot code, the largest over the level pairs.

| code | gain, typical | gain, slow | gain, fast | tail, typical | tail, slow | tail, fast |
|---|---|---|---|---|---|---|
| 0 | 5.08 dB | 4.16 dB | 6.49 dB | 2.51 mA | 2.15 mA | 3.20 mA |
| 1 | 8.44 dB | 7.75 dB | 9.27 dB | 4.52 mA | 4.06 mA | 5.29 mA |
| 2 | 9.71 dB | 9.07 dB | 10.40 dB | 5.93 mA | 5.32 mA | 6.71 mA |
| 3 | 10.61 dB | 10.00 dB | 11.23 dB | 7.34 mA | 6.57 mA | 8.21 mA |
| 4 | 11.56 dB | 10.97 dB | 12.13 dB | 9.41 mA | 8.43 mA | 10.53 mA |
| 5 | 12.99 dB | 12.43 dB | 13.51 dB | 14.77 mA | 13.18 mA | 16.54 mA |

The trust bench runs every code at 1.2/0 V and compares the model with it (`manvel trust --figures`, whose
table signoff keeps in the bench's log). Gain is measured under two tones of -30 dBm, which compress the
fundamental most at code 0, where IIP3 is lowest. Each difference is the model less the transient.

| corner | code | two-tone gain, model | transient | difference | IIP3, model | transient | difference |
|---|---|---|---|---|---|---|---|
| typical | 0 | 4.15 dB | 4.11 dB | +0.04 dB | -14.26 dBm | -13.94 dBm | -0.31 dB |
| typical | 1 | 8.13 dB | 8.10 dB | +0.04 dB | -11.43 dBm | -11.54 dBm | +0.11 dB |
| typical | 2 | 9.55 dB | 9.53 dB | +0.02 dB | -9.84 dBm | -10.06 dBm | +0.22 dB |
| typical | 3 | 10.53 dB | 10.52 dB | +0.01 dB | -8.44 dBm | -8.71 dBm | +0.28 dB |
| typical | 4 | 11.54 dB | 11.55 dB | -0.01 dB | -6.61 dBm | -6.92 dBm | +0.32 dB |
| typical | 5 | 12.99 dB | 13.04 dB | -0.04 dB | -2.82 dBm | -3.16 dBm | +0.33 dB |
| slow | 0 | 3.54 dB | 3.47 dB | +0.07 dB | -14.25 dBm | -13.91 dBm | -0.34 dB |
| slow | 1 | 7.55 dB | 7.50 dB | +0.06 dB | -11.52 dBm | -11.62 dBm | +0.10 dB |
| slow | 2 | 8.99 dB | 8.94 dB | +0.04 dB | -9.96 dBm | -10.18 dBm | +0.22 dB |
| slow | 3 | 9.98 dB | 9.95 dB | +0.03 dB | -8.58 dBm | -8.86 dBm | +0.28 dB |
| slow | 4 | 11.00 dB | 10.99 dB | +0.01 dB | -6.79 dBm | -7.11 dBm | +0.32 dB |
| slow | 5 | 12.48 dB | 12.50 dB | -0.02 dB | -3.07 dBm | -3.41 dBm | +0.34 dB |
| fast | 0 | 4.76 dB | 4.75 dB | +0.02 dB | -14.24 dBm | -13.94 dBm | -0.29 dB |
| fast | 1 | 8.69 dB | 8.68 dB | +0.01 dB | -11.33 dBm | -11.44 dBm | +0.11 dB |
| fast | 2 | 10.09 dB | 10.09 dB | -0.00 dB | -9.72 dBm | -9.93 dBm | +0.22 dB |
| fast | 3 | 11.05 dB | 11.07 dB | -0.02 dB | -8.29 dBm | -8.57 dBm | +0.28 dB |
| fast | 4 | 12.04 dB | 12.08 dB | -0.04 dB | -6.44 dBm | -6.75 dBm | +0.31 dB |
| fast | 5 | 13.48 dB | 13.55 dB | -0.07 dB | -2.61 dBm | -2.94 dBm | +0.33 dB |

Every code is within both bands at every corner, so the trust row counts 6 at each. The largest
differences are 0.07 dB of gain and 0.34 dB of IIP3. The model's IIP3 sits low at code 0 and high from
code 1 up, as on the schematic.

| check | result |
|---|---|
| drc, lvs, pex on vga_core, vga_dac, vga_bias and vga | pass |
| area | vga_core 10499 um2, vga_dac 9554 um2, vga_bias 11253 um2 (its box holds the core's place), vga 21992 um2 |
| wiring capacitance | vga_core 345 fF, vga_dac 1322 fF, vga_bias 50 fF, vga 1823 fF |
| cascode_short_lvs fault | caught by lvs on vga |
| cascode_short_vce fault | caught by spec:vce_dc, 1.659 V, 1.669 V and 1.651 V at typical, slow and fast |
| undersized_tail fault | caught by spec:gain, 7.23 dB, 6.48 dB and 7.96 dB at typical, slow and fast |
| half_degeneration fault | caught by spec:iip3, -7.84 dBm, -7.95 dBm and -7.78 dBm at typical, slow and fast |
| gm3_sign fault | caught by `make trust`, 0 of 6 codes within the bands on the schematic at typical |
| drc and lvs of the smallest and the largest record of the search space (`make extremes`) | pass |

The benches are described in `doc/benches.md`. The dc bench runs all 64 words at the four level pairs,
writes `show q : vbc` for every npn13G2 after each operating point, and the post step `manvel dc` prints the
largest vbc. We read every device this way because the extraction renames the parallel devices, so a
probe by schematic name would void the run. The ramp bench runs codes 0 and 5 with 10 pF and 22 pF of
input coupling at 0.9/0.3 V and 1.32/0 V, and `manvel ramp` prints the largest of the eight runs. The
twotone bench runs three transients of 50 ns, code 5 at 0.9/0.3, 1.08/0 and 1.32/0 V, and
`benches/spectrum.py` takes a Hann-windowed FFT of the last 40 ns of each. The trust bench runs the same
transient at every code at 1.2/0 V beside `manvel op`, and compares the model with it. The noise bench takes the
noise figure at 2.4 GHz and code 5 from 50 ohm a side.

The tests compare each kind of figure that signoff does not simulate again with a hand calculation or a
second simulation, on the schematic at typical. A row's figures are those of the sized record unless it names
the hand-written record or an element of its own.

| figure | bench | by hand | band |
|---|---|---|---|
| cascode VCE at code 5, with the bench's own tail and cascode base | 1.1166 V | 1.1128 V | 20 mV, where a factor of 2 in the tail or RL moves the hand figure by at least 199 mV |
| code-5 tail, from RREF and the mirror ratio of 84, with 0.7 V for the diode | 15.45 mA | 16.49 mA | 15 %, where a factor of 2 is -50 % or +100 % |
| code-5 tail, against a 0 V source in series with the tail | 14.787 mA | 14.791 mA in the source | 20 uA, where a factor of 2 in the input dividers' share is 0.2 mA |
| code-5 gain, from gm, Re with the device's re, RL in parallel with 50 ohm and the input divider's share | 13.22 dB | 13.79 dB | 1 dB, where a factor of 2 is 6 dB |
| levels of the bias networks, VCAS and each input | 2.6392 V, 1.5501 V | 2.6392 V, 1.5501 V | 5 mV |
| source resistances of the bias networks | 3.800 kohm, 7.999 kohm | 3.800 kohm, 7.999 kohm | 1 %, where a factor of 2 in any resistor moves one by a tenth or more |
| time constants with 1 pF on VCAS and 10 pF on each input | 3.83 ns, 80.0 ns | 3.80 ns, 80.0 ns | 5 % |
| current of both networks | 0.3446 mA | 0.3446 mA | 1 % |
| settled cascode VCE at code 0 at the end of the ramp | 1.3665 V | 1.3683 V | 20 mV |
| input at the end of the ramp with 10 pF | 1.5374 V | 1.5386 V, the divider less 8.0 kohm times a base current at beta 800 | 20 mV |
| code-5 gain at 1.2/0 V under two tones, against the ac bench | 13.275 dB | 13.326 dB from ac | 0.5 dB, where a factor of 2 in either reference is 6 dB |
| noise figure of an ideal element, a 100 ohm resistor across the inputs read without noise | 3.1243 dB | 3.1243 dB | 0.02 dB, where the bench temperature in place of 290 K is 0.08 dB |
| gain and IIP3 of an ideal cubic element in `benches/spectrum.py` | | | 0.05 dB |
| two-tone gain and IIP3 of the same element from the model, against `benches/spectrum.py` | 13.953 dB, -0.013 dBm | 13.953 dB, -0.013 dBm from the spectrum | 0.1 dB, where the half circuit's EMF taken as the power costs 6 dB |
| one npn13G2 stage, Nx = 10, Re = 5 ohm, 5 mA, model against a two-tone transient | 10.553 dB, -1.855 dBm | 10.701 dB, -1.780 dBm from ngspice | 0.5 dB of gain, 1 dB of IIP3 |
| TAIL admittance from `manvel op` with an ideal tail and 2 pF, at 4.8 GHz | j 60.46 mS | j 60.32 mS | 3 %, where a factor of 2 is 50 % |
| IC a device at code 5 from `manvel op`, against the dc bench's tail over eight devices | 1.9175 mA | 1.9194 mA | 1 %, where a count wrong by one is 12 % or more |
| the model's nodal solver against the paper's equations 10, 14, 15, 19, 20 and 21 | | | 1e-9 relative |
| code-5 gain and IIP3 of the hand-written record through the op table, against `manvel predict` on its own op | 14.386 dB, -2.581 dBm | 14.385 dB, -2.581 dBm | 0.05 dB and 0.1 dB at every code and corner |
| gm of one Nx = 10 device at 3 mA and 1.1 V, between the table's points, against one ngspice run there | 101.01 mS | 101.04 mS | 0.5 %, where the next point of the grid lies 19 % away in current |
| the model's code-5 tail and supply and its largest VCE on the hand-written record, against the dc bench (D5 alone, and D0 alone, at 1.2/0 V) | 19.084 mA, 19.670 mA, 1.3967 V | 19.078 mA, 19.672 mA, 1.3967 V | 5 %, 0.1 mA and 20 mV, where a factor of 2 in the reference branch is 0.24 mA |
| the model's ramp VCE of the input pair on the hand-written record, against the ramp bench with 22 pF | 1.3549 V | 1.3456 V | 50 mV, where a factor of 2 in the 0.27 V lag is 0.13 V |
| the input's lag at the end of the ramp, the hand-written record's 1.549 V through 7887 ohm and 50 ohm into 22 pF | 0.26958 V | 0.26958 V | 1e-4 V |
| the model's bandwidth at code 5 on the hand-written record, against the ac bench, the worst level pair | 33.03 GHz | 25.79 GHz | above it and under 1.45 times it, which a factor of 2 leaves |
| the cascode's VCE on the hand-written record with the network moved to the window's lower bound, against the 1.45 V target | 1.4485 V | 1.45 V | 10 mV, where a slope wrong by 2 stops 20 mV short |
| a candidate's DAC unit, RREF and a cascode network at 0.8 of VDD, derived from the hand-written record by manvel and by hand | 5.85 um, 50.05 um, 37.10 um | the same | 10 nm |
| the gain target after 0.4 dB of model error at slow, on the hand-written record | 12.9 dB | 12 dB + 0.5 dB + 0.4 dB | 1e-12 |

### Emitter and tail wiring

vga_core is extracted with wire resistance (`parasitics = "rc"`). Wiring in series with Re adds to the
degeneration without tracking the rppd over corners, so we hold it under 2 % of Re, 0.133 ohm for the
written record's Re of 30 um (6.665 ohm).

- A Metal1 landing covers each Re terminal from end to end, with rows of Via1 cuts along all of it, so no
  PCell strip carries branch current. The Metal2 plate above spans the emitters and the landing.
- The differential current crosses the tail plate from one Re to the other. The centre of each Re lies
  39.8 um from the middle, so the plate needs 32.8 um of Metal1 to keep the share. Metal1 over 30 um wide
  both ways needs a slit (Slt.c.M1), so the plate is drawn as two bars of 16.575 um with a 0.6 um slit
  between them. The slit is open for 2 um every 10 um and ribs fill the rest, so the bars carry the current
  as one plate.
- signoff attaches the terminals of an npn13G2 at its net's label, with no wire resistance (its pex note),
  and Magic hangs the net's resistance from there. The E1 and E2 labels therefore sit at the centre of
  their pair's emitters.

The cargo test `emitter_and_tail_paths_match_the_hand_calculation` runs `signoff extract` in its own
folder and solves the extracted wire resistors between the emitters and Re, and between the TAIL label
and Re. It compares each with a hand calculation from the drawn plates, the Via1 count and the PCell's
contact bar, using the sheet and cut resistances of Magic's rules in the kit (typical), within 15 %.

| path, each side | Magic | by hand | added over the schematic |
|---|---|---|---|
| emitters to Re | 0.2135 ohm | 0.2173 ohm | 0.0635 ohm, 0.95 % of Re |
| TAIL label to Re | 0.3262 ohm | 0.3025 ohm | 0.1762 ohm, 2.6 % of Re |

Most of each figure is the rppd's own contact bar, 0.1705 ohm by hand (88 cuts). The kit's rppd model takes
4.5 ohm um off each end on an extracted netlist (`postsim=1`, 0.150 ohm at w = 30 um) for that bar, so the
last column is Magic's figure less that credit. The emitter wiring meets the 2 % bound. On the tail side the
plate is 0.132 ohm by hand, just within the share, and Magic's tail path lies 7.8 % above the hand figure,
which takes the path to 2.6 % of Re with the contact bar's share above the credit.

On the hand-written record (Re of 45 um, a plate 29.5 um tall drawn whole) the same test gave 0.1426 ohm
against 0.1491 ohm from the emitters, 0.96 % of Re, and 0.2021 ohm against 0.2016 ohm from TAIL, 2.3 %.

### Faults

The fault `undersized_tail` draws every output leg of the mirror at a quarter of its width, in the
schematic and in the layout, and signoff catches it by the gain row at all three corners, by 4.04 dB at
the fast corner, the nearest.

The fault `half_degeneration` draws each Re at twice the record's width, in the schematic and in the
layout, and makes the device cell for it, so each side's drawn degeneration falls to half and the layout
generator sizes its plates and landings as for any drawn Re. The faulty layout passes DRC and LVS, so the
extracted netlist that signoff judges is the circuit we meant. signoff catches it by the iip3 row at every
corner, by 2.78 dB beyond the row at fast, the nearest. We first drew the fault as a second Re beside each
Re, joined in Metal1 to its landing and to the tail plate. The current of that Re then ran along thin
Metal1 to the vias, which left it well above Re, and signoff caught the fault by only 0.62 dB at fast
(-5.62 dBm), against the 2.24 dB that the sizing report predicts for half the degeneration.

The fault `gm3_sign` flips the sign of gm3 in the model's Taylor coefficients. signoff's faults check
builds the tool with it and runs `make trust`, which counts 0 of 6 codes and fails. Its catch margins,
how far each code lies beyond its bands, are 1.78, 1.19, 1.02, 0.93, 0.87 and 0.84 dB for codes 0 to 5
on the schematic at typical (`doc/model.md`).

The fault `cascode_short` draws Metal1 from the cascode base strip of vga_core into its OUTN plate. On vga
the cascode base is an inner net, so signoff extracts the faulty layout and judges it twice. lvs finds
the short ("port OUTN also has 2 npn13g2 base, 2 rppd end; unmatched nets of the schematic: vcas"), and the
dc bench gives 1.65 V to 1.67 V of VCE against the 1.5 V row, since the 60 ohm load now holds the cascode
base near VDD and Q1 takes the rest. The cargo test `cascode_short_lifts_vce_over_the_row` draws the same
short in the schematic.

`manvel size` predicts every fault at every corner, for the chosen point and the base record, and its
report gives a table of fault, row, corner, predicted figure, limit and catch margin under Planted faults.
The margin is how far the figure lies beyond the row that must catch the fault, or beyond make trust's
bands for gm3_sign. The model halves Re with 4 % of Re of emitter wiring in series, quarters the code-5
tail and flips gm3 in Taylor coefficients of its own, and the cascode short is a hand calculation of the
joint that RL and the cascode network hold. Where a point ran on the schematic, the model's error at code 5
comes off the first two. Every assumption errs towards a thin catch.

For the written record the report of `make size` gives these predictions, beside what the CI run of this
landing measured on the extracted vga (gm3_sign on the schematic at typical, code 5).

| fault | predicted, typical, slow, fast | measured, typical, slow, fast |
|---|---|---|
| half_degeneration | -7.38, -7.56 and -7.24 dBm | -7.84, -7.95 and -7.78 dBm |
| undersized_tail | 7.60, 6.92 and 8.23 dB | 7.23, 6.48 and 7.96 dB |
| gm3_sign | 0.88, 0.94 and 0.84 dB beyond the bands | 0.84 dB at typical |
| cascode_short | 1.661, 1.663 and 1.659 V | 1.659, 1.669 and 1.651 V |

Every prediction of the two rows lies above the measured figure, on the side of a thin catch, and the
cascode short lies within 8 mV. The half_degeneration figures were measured by `signoff run --only spec`
on the faulty design in a copy of the project, with the patch that the faults check of CI applies. The cargo tests in `crates/manvel/tests/faults.rs` hold each kind of figure to one that signoff
measured on the hand-written record or to a hand calculation.

### Known misses

- With several DAC lines hot the lower legs see their switches in parallel, so the tail sits above the
  level of the highest line, by up to 0.56 mA at typical on the schematic (0.71 mA on the hand-written
  record). The test
  `every_word_takes_the_level_of_its_highest_line` holds each word to 0.2 mA, fails, and is ignored, and
  `signoff/pending` lists it as `manvel:test:word_levels`. Every word still lies nearer its own level than
  any other.
- The gm3 sign fault is caught at every code, but by less than 1 dB beyond the IIP3 band at codes 3 to 5,
  because the pair's third-order term is mostly the gm2 interaction through the tail. `signoff/pending`
  lists it as `manvel:fault:gm3_margin`.
- The extracted DAC gives about 5 % less code-5 tail than the schematic, from the rails and risers in
  series with the switches. The rows above are judged with that loss.

Every row, cell, bench and fault of the plan that is not built yet is listed in `signoff/pending`,
which CI prints on every run.

## Model

`crates/volterra` holds the common-emitter Volterra analysis of Linearity Improvement Analysis for PAs
at mm-Wave Frequencies, section 2, carried to the degenerated and cascoded pair of vga. Odd orders are
solved on the differential half circuit, and the second order on the common-mode half circuit, which
carries the measured TAIL admittance. Every nonlinear source is controlled by its device's internal
base-emitter voltage, and high injection enters as VT/IKF in each emitter. `doc/model.md` describes the
model and what `manvel op` reads.

`make predict` on the schematic of designs/vga.toml at typical, 1.2/0 V and two tones of -30 dBm gives
this table. Gain is 20 log10(2 |Vout_diff|/|Vemf_diff|), and IIP3 is the differential available power per
tone, read against the fundamental under both tones as the twotone bench reads it.

| code | tail, mA | IC a device, mA | gm VT/IC, ngspice | gm VT/IC, model | gain, dB | two-tone gain, dB | IIP3, dBm | gain, C_BC = 0 | two-tone gain, C_BC = 0 | IIP3, C_BC = 0 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.10 | 0.525 | 0.975 | 0.977 | 3.78 | 2.86 | -15.70 | 3.85 | 2.91 | -15.80 |
| 1 | 5.00 | 1.249 | 0.951 | 0.947 | 9.13 | 8.70 | -12.23 | 9.18 | 8.75 | -12.31 |
| 2 | 6.92 | 1.727 | 0.937 | 0.929 | 10.75 | 10.47 | -10.39 | 10.81 | 10.52 | -10.46 |
| 3 | 8.82 | 2.203 | 0.923 | 0.911 | 11.82 | 11.63 | -8.80 | 11.88 | 11.68 | -8.87 |
| 4 | 11.66 | 2.911 | 0.904 | 0.885 | 12.89 | 12.77 | -6.75 | 12.94 | 12.82 | -6.82 |
| 5 | 19.08 | 4.764 | 0.862 | 0.825 | 14.38 | 14.34 | -2.58 | 14.44 | 14.39 | -2.65 |

`make trust` compares this prediction with a two-tone transient at each code on the same schematic. Every
code is within 0.08 dB of two-tone gain and 0.58 dB of IIP3, inside the bands of 1 dB and 2 dB, so it
counts 6 of 6. The trust bench makes the same comparison on the extracted vga at each corner (Results).
`doc/model.md` gives both tables and the gm3 sign fault.

`make bench-predict` times the prediction against the twotone bench. One run gave 13.5 ms for the
prediction of six codes (the whole `manvel predict` process, the mean of 20) and 3.34 s for one two-tone
transient on the schematic on one core (the bench's three in 10.0 s, with signoff's start), a ratio of 247.

## Sizing

`manvel size` searches the sizes of vga against the locked limits in `signoff/vga.limits.toml`, the
file that signoff reads. The model ranks every candidate, the layout generators draw the best, and
ngspice runs those on the schematic at the three corners. `make size` runs it by hand from the
hand-written record in `designs/vga_hand.toml`, writes the chosen point to `designs/vga.toml` and writes
`doc/sizing.md`, which sets the chosen point beside the hand-written record. `designs/vga.toml` is the
design that every other section describes and that CI signs off.

### Search space and derived values

`designs/vga_search.toml` lists the values of each variable, and the search tries every combination.

| variable | values |
|---|---|
| Q1, Q2 and Q3, Q4, each | Nx = 6, 8 or 10, two to four devices a side |
| Re | w = 27.5 to 60 um at l = 0.5 um, 7.3 to 3.3 ohm |
| RL | l = 1.3 to 2.5 um at w = 12 um, 33 to 62 ohm |
| I_max | 12 to 21 mA in steps of 1 mA |
| base leg | 6, 8, 10 or 12 unit devices, so I_min = I_max b/(72 + b) |

The rest of a candidate's record is derived in code from the values the search chooses and from the
hand-written record in `designs/vga_hand.toml`, the base of the search.

- The DAC keeps the base record's unit current density. The unit width and the switch width a step scale
  with the step current, so the mirror's gate voltage and the switches' drop stay those of the base record.
  RREF carries I_max over the mirror ratio with the base record's 2.52 V across it.
- Each input divider sits at 1.55 V. Its source resistance is what the base current drops 0.2 V across, at
  25 uA for the 22.6 mA budget and scaled with the candidate's largest code-5 tail, capped at the loader's
  8 kohm. Every tail of the space meets the cap first, so each input sees just under 8 kohm. The ramp VCE of
  the input pair with 22 pF at that resistance then bounds the cascode window from above.
- The cascode network keeps the base record's series resistance, 23.7 kohm with the typical rppd, so it
  draws the base record's 0.154 mA at the fast corner beside the inputs' 0.228 mA. Its ratio of VDD sits in
  the middle of the cascode window, found from one dc solution of the model with the droop of each code's
  base current through the network's source resistance. A shut window refuses the candidate and names the
  rows that bound it, and so does a network slower than 11 ns with the cascode bases and 0.1 pF of wiring
  on VCAS. vga_bias draws any split of the cascode network and any input network that the record loader
  accepts and that fits in the core's height.

The model judges every candidate with its own derived networks, and the schematic runs run the record as it
is written. `manvel size --write` writes the chosen point's record under a first line that names the
command, and `doc/sizing.md` carries its SHA-256. A test holds the committed record to that hash.

The record loader's rules hold for every candidate, among them IC/IKF at most 0.3 at the 22.6 mA budget and
at most 1.2 mA per um in Re and RL.

### The model of a candidate

`manvel op --table` sweeps one npn13G2 of each Nx at each corner over 25 collector currents from 0.01 to
0.8 mA a unit of Nx and over VCE from 0.4 to 2 V, with the base at 1.55 V. Two rppd probes, one wide and
short and one narrow and long, give the corner's sheet and end resistance. The table goes to
`build/op/table.toml` once and is reused.

For each code the model solves the dc point of one side from the table, a fixed point on the two
collector-emitter voltages with the input and cascode networks' droop. It takes four things from the op
of the current record at each corner.

- The tail of each code against its nominal level, which carries the DAC's corner spread.
- The emitter wiring, which is zero on the schematic.
- The output capacitance less the record's cascodes, to which the candidate's cascodes are added.
- The TAIL admittance, scaled by the mirror's output width.

The Volterra kernels then give each code's gain, code 5's IIP3, and the bandwidth on the ac bench's grid.
The model's figure for each row is in the table below.

| row | the model's figure |
|---|---|
| gain, gain_range, monotonic | the first-order gain of each code at 2.4 GHz |
| bandwidth | the first 3 dB drop above 2.4 GHz, found by bisection on the ac bench's grid |
| iip3 | IIP3 at code 5 under the twotone bench's two tones |
| supply, tail_budget | the code-5 tail, the reference unit's current and both bias networks |
| vce_dc | the largest VCE of Q1 and Q3 over the codes |
| vce_ramp | the same, or the input pair's VCE plus the input's lag at the end of the ramp, whichever is larger |
| vbc | the largest internal base-collector voltage over the codes |
| mos_dc, mos_ramp | not modelled, since the DAC keeps its voltages. The schematic runs judge them. |

While VDD rises in 1 us, each input follows its divider through the 22 pF coupling capacitor and the
bench's 50 ohm, so it lags by the divider's slope times that time constant, about 0.27 V at the end of the
ramp. The input pair's VCE rises by as much. In a trial run without this term, the three candidates that
round 2 ran met the model's vce_ramp target and read 1.489 V to 1.498 V on the schematic at slow, against
1.45 V with the band.

### Rounds

A candidate must meet every binding row and the project's vbc and tail_budget rows, each with the plan's
guard band, and Re must be at least the input device's own emitter resistance at every corner.

| row | guard band |
|---|---|
| gain, gain_range, monotonic | 0.5 dB |
| iip3 | 1 dB |
| bandwidth | 10 % |
| supply | 0.5 mA |
| vce_dc, vce_ramp | 50 mV |
| vbc, tail_budget, mos_dc, mos_ramp | none |

The search ranks the candidates that meet every row by their largest code-5 supply current over the
corners, to 0.1 mA, and then by their slack, the least margin over the rows with each margin over its band.

1. Round 0 runs the current record on its schematic with the ac, dc, twotone and ramp benches at the three
   corners (`benches/vga/sizing.toml` through `signoff sim`). The model's figure less the schematic's, for
   each row and corner, moves the targets of round 1.
2. Each round ranks every candidate. The layout generators draw the best in turn until three draw, and
   ngspice runs those that have not run. The model error at the best that drew moves the targets of the
   next round.
3. The search stops after three rounds, when a round's best have all run, or when a round finds nothing.
   The chosen point is the candidate that ran, meets every row with its band on the schematic and has the
   least supply current.

A candidate is judged in stages, and stops at the first stage where it misses: the record loader, then the
dc rows and rules, then code 5's gain and IIP3, then the other codes and the bandwidth. One model-only
round of the 505,440 candidates took 70 s on eight threads in a trial run. Drawing runs KLayout for the
candidate's device cells and the layout generators, with no DRC. Each KLayout run has its own temporary folder, because the kit's
PCell library writes a module under a fixed name there and deletes it, so two runs that share it break each
other.

### Result

The last `make size` at this landing ran three rounds of 505,440 candidates with six jobs in 13 min 33 s,
with the op table and the op of the hand-written record, drew and ran nine candidates, and wrote
`designs/vga.toml` and `doc/sizing.md`. All nine meet every row with its band on the schematic. The chosen point is Q1, Q2 of
4 x Nx = 8 and Q3, Q4 of 3 x Nx = 8, Re of 30 x 0.5 um (6.66 ohm), RL of 12 x 2.5 um (60 ohm) and a tail
from 2.29 mA to 16 mA with a base leg of 12 units. Two earlier runs, one with seven jobs before the last changes to
the layout generators and one with six jobs in 8 min 9 s, wrote the same record, the first but for the job
count in its first line.

Gain and IIP3 at the slow corner bind the chosen point on the schematic, with 0.16 dB and 0.33 dB over their
bands, and its supply at the fast corner is 18.37 mA on the schematic against 22.81 mA for the hand-written
record in the same run. Below 16 mA of I_max no candidate meets every row on the model. Each misses the gain
row or the IIP3 row, since a larger Re buys IIP3 with gain, unless the record loader refuses it first. The
VCE rows keep 67 mV to 91 mV beyond their 50 mV band.

The model reads IIP3 0.55 dB to 0.78 dB above the schematic, the bandwidth 26 % to 34 % high, and the
supply 0.44 mA to 0.65 mA low. On the hand-written record at typical, 0.41 mA of that comes from the word
with D1 to D5 hot, whose lower legs see their switches in parallel, and 0.12 mA from the 1.32 V level. It
reads the code-0 gain up to 1.9 dB low at the fast corner, because the ac bench reads every code at the
level pair of the worst code-5 gain, 0.9/0.3 V, where the off switches leak and the code-0 tail is higher
than at 1.2/0 V. Each of these moves its row's target, as the rounds table of `doc/sizing.md` shows.

The layout generators drew every candidate that the search took to run. No DRC ran on them in the search.
The written record passes DRC and LVS in `signoff run`, and the extremes of the space in `make extremes`.

The sized point against the hand-written record, both signed off with `signoff run signoff/vga.toml`
after rc extraction. The sized figures come from the CI run of this landing, and the hand-written record's
from the CI run of the landing before it, at commit 776ca01, when it was `designs/vga.toml`. The binding
row at a corner is the gain or IIP3 row of least margin, since those two bind the search.

| | sized point | hand-written record |
|---|---|---|
| code-5 supply at the fast corner | 17.60 mA | 21.68 mA |
| binding row at typical, margin | gain, 0.99 dB | iip3, 1.39 dB |
| binding row at slow, margin | gain, 0.43 dB | iip3, 1.27 dB |
| binding row at fast, margin | gain, 1.51 dB | iip3, 1.43 dB |
| area of vga | 21992 um2 | 20938 um2 |

The sized point saves 4.08 mA at the fast corner, 19 % of the hand-written record's supply, for 5 % more
area. The gain row at slow binds it, with 0.43 dB over the limit. The search left 0.66 dB on the schematic,
and the extraction took 0.22 dB of it, less than the 0.5 dB guard band.

CI runs the search on the model alone (`make size-check`): one round and no ngspice on the test
specification and space in `tests/cases`, with the op files and table that `make size-fixtures` captured
in `tests/fixtures/size`.

### Wire widths and the drawn extremes

The layout sizes every wire for the record's own largest tail at the fast corner. That is I_max over 0.9, the
rppd reference at its lowest sheet resistance, with 0.8 mA more for the largest word above the code-5 level
(0.71 mA at typical on the hand-written record, `manvel:test:word_levels`), and never above the 22.6 mA
budget. The hand-written record
stays at the budget. The chosen point of `make size` (I_max = 16 mA) takes 18.58 mA, 9.29 mA a side. The tail
plate keeps the emitter path under 2 % of Re whatever the current (design review, finding 14).

`manvel extremes` writes the smallest and the largest record of the space into `build/extremes`, and
`make extremes` draws both and runs signoff's drc and lvs on each with `signoff/vga_extremes.toml`. Both pass.

| record | devices | Re, RL | I_max, base leg | bias networks |
|---|---|---|---|---|
| smallest | 3 x Nx = 6 each side, since two fail IC/IKF in the loader | 27.5 x 0.5 um, 12 x 1.3 um | 12 mA, 6 units | every segment shortened by one factor to 0.4 mA at fast, cascode split at 0.83 of VDD |
| largest | 4 x Nx = 10 each side | 60 x 0.5 um, 12 x 2.5 um | 21 mA, 12 units | each input network at 8 kohm, cascode split at 0.77 of VDD of the record's total |

The cascode splits lie outside the windows of 0.7841 to 0.8231 of VDD in the sizing report. Two runs of
`make extremes`, with the records, the KLayout cell runs and both signoff runs, took 76 and 91 CPU-s of user
time and 5 and 6 s of system time, within the plan's 4 CPU-minutes. The cargo test `every_sampled_point_draws` draws both
extremes, thirteen points that take every value of every list, and four points that the generators refused
before, from the cells that `make extremes-records` writes.

## Tools

The project needs these tools on the machine.

- `signoff`, the project's sign-off command. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
  means that everything that failed is on the pending list.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- KLayout, ngspice, Magic and netgen, and Rust with cargo.

## Set-up

Run the main job on the default design. This builds the tool, the device cells, the netlist and the
layout, and runs `signoff run signoff/vga.toml`.

    make

Run the tests and everything CI runs. This adds `cargo test`, the tests of `benches/spectrum.py`,
`make trust` and `make extremes`, and prints `signoff/pending`.

    make check

CI runs `bash .ci/run`, which installs what it uses and calls `make check`. The studies
`make study-coupling`, `make study-tap-spacing` and `make study-nmos-spacing`, the model's `make predict`,
the benchmark `make bench-predict` and the sizing search `make size` are run by hand.

## Repository

| path | contents |
|---|---|
| `crates/spice` | the netlister and the reader of `name = value` lines |
| `crates/tiler` | placement with the kit's spacing rules, wires, vias, labels, net tracing and GDS through gds21 |
| `crates/volterra` | the Volterra kernels on a nodal admittance matrix, the paper's two-node stage and the half circuits of vga, with no I/O |
| `crates/manvel` | the command line, the design record, the netlists and layouts of vga_core, vga_dac, vga_bias and vga (`layout/`, `netlist/`), the post steps of the ac, dc and ramp benches, the reader of extracted netlists, the model commands `manvel op` with its table, `manvel predict`, `manvel trust` and `manvel size` (`model/`), and `manvel extremes` |
| `pcells/` | KLayout Python that writes SG13_dev device cells, and the tap and nmos spacing studies |
| `designs/` | the record that `make size` wrote (`vga.toml`), the hand-written record it starts from (`vga_hand.toml`) and the sizing search's space |
| `benches/vga` | ngspice decks that signoff runs, the study decks, and the configuration of the sizing search's schematic runs |
| `benches/spectrum.py` | the numpy FFT of the two-tone runs, with its tests |
| `signoff/` | the configurations of vga and of the drawn extremes, the locked limits and `pending` |
| `doc/` | the design review table, the tap and nmos spacing notes, the note on the benches, the model note and the sizing report |
| `tests/cases`, `tests/faults` | test inputs we write and the planted fault patches, among them the gm3 sign flip in `crates/volterra` |
| `tests/fixtures` | ngspice output captured for the tests |
