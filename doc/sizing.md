# Sizing of vga

`manvel size --design designs/vga_hand.toml --space designs/vga_search.toml --op build/op/hand --table build/op/table.toml --rounds 3 --confirm 3 --jobs 3 --out build/size --write designs/vga.toml --report doc/sizing.md` wrote this report. Its figures come from that run. It read these files.

| input | file | SHA-256 |
|---|---|---|
| base record | `designs/vga_hand.toml` | `c003b6547015e7917979f6adf1a28188aec04253afb04ee2a2baa3cfad61b45b` |
| limits | `signoff/vga.limits.toml` | `d6717bc97157a64307c0e8e144edc4d648edbc86859b81ac282be5ebd32a454d` |
| search space | `designs/vga_search.toml` | `06634a0b0a6eb9987d09fc066da3e36506e5eab8d666a25c32bdaba4d54a2b44` |

It wrote the record of the chosen point. A test holds the committed record to this hash, so that a record edited by hand does not pass as sized.

| output | file | SHA-256 |
|---|---|---|
| written record | `designs/vga.toml` | `755746edb0c6dc1be88554fba099ff11246eec95fe949d14792f8e5a9e49e699` |

## The search

The model ranks every candidate of the search space at every corner of the limits file. A candidate must meet every binding row with its guard band, the project's vbc and tail_budget rows, IC/IKF at most 0.3 for every npn13G2 and Re at least the input device's own emitter resistance. It must also pass the record loader. The least code-5 supply current at the worst corner ranks first, to 0.1 mA, and the larger slack over the rows, each over its band, breaks a tie.

ngspice runs the base record on its schematic first, and then the best candidates of each round, with the ac, dc, twotone and ramp benches at every corner. The model's figure less the schematic's, at the base record for round 1 and at the best of the round after that, moves every target of the next round, so that the guard bands are left for the difference between schematic and extracted layout.

| row | figure | limit | guard band |
|---|---|---|---|
| gain | `ac.gain_db` | at least 12 dB | 0.500 dB |
| gain_range | `ac.range_db` | at least 6 dB | 0.500 dB |
| monotonic | `ac.step_db` | at least 0.1 dB | 0.500 dB |
| bandwidth | `ac.bw_ghz` | at least 8 GHz | 0.800 GHz |
| iip3 | `twotone.iip3_dbm` | at least -5 dBm | 1.000 dB |
| supply | `dc.idd_ma` | at most 24 mA | 0.500 mA |
| vce_dc | `dc.vce_v` | at most 1.5 V | 0.050 V |
| vce_ramp | `ramp.vce_v` | at most 1.5 V | 0.050 V |
| mos_dc | `dc.mos_v` | at most 1.32 V | none, run on the schematic only |
| mos_ramp | `ramp.mos_v` | at most 1.32 V | none, run on the schematic only |
| vbc | `dc.vbc_v` | at most 0 V | 0.000 V |
| tail_budget | `dc.tail_ma` | at most 22.6 mA | 0.000 mA |

The stretch rows (nf, area, gain_sigma) gate nothing, and the search leaves them out.

## Search space

| variable | values |
|---|---|
| Q1, Q2 Nx | 6, 8, 10 |
| Q1, Q2 devices a side | 2, 3, 4 |
| Q3, Q4 Nx | 6, 8, 10 |
| Q3, Q4 devices a side | 2, 3, 4 |
| Re w, um | 27.5, 30, 32.5, 35, 37.5, 40, 42.5, 45, 47.5, 50, 55, 60 |
| Re l, um | 0.5 |
| RL w, um | 12 |
| RL l, um | 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2, 2.1, 2.2, 2.3, 2.4, 2.5 |
| I_max, mA | 12, 13, 14, 15, 16, 17, 18, 19, 20, 21 |
| base leg, unit devices | 6, 8, 10, 12 |

That is 505440 candidates a round.

## Rounds

| round | candidates | meet every row | best that draws | code-5 supply, model |
|---|---|---|---|---|
| 1 | 505440 | 17194 | Q1 3x10 Q3 4x6 Re 30x0.5 RL 12x2.5 Imax 16 b8 | 17.8 mA |
| 2 | 505440 | 18040 | Q1 4x8 Q3 3x10 Re 30x0.5 RL 12x2.5 Imax 16 b8 | 17.8 mA |
| 3 | 505440 | 17860 | Q1 4x8 Q3 3x10 Re 30x0.5 RL 12x2.5 Imax 16 b8 | 17.8 mA |

A candidate is judged in stages: the record loader, the dc rows and rules, code 5's gain and IIP3, and then the other codes and the bandwidth. It stops at the first stage where it misses, so a row of a later stage counts only the candidates that reached it.

- Round 1: the candidates that miss each row or rule are gain 131320, gain_range 5762, iip3 205660, record 157248, supply 30576, table 42432, tail_budget 30576.
  Of the 202176 candidates of less I_max than the best's 16 mA, 0 meet every row, and they miss gain 75676, iip3 116480, record 79872.
- Round 2: the candidates that miss each row or rule are gain 136210, gain_range 4596, iip3 203008, record 157248, supply 30576, table 42432, tail_budget 30576.
  Of the 202176 candidates of less I_max than the best's 16 mA, 0 meet every row, and they miss gain 77840, iip3 115388, record 79872.
- Round 3: the candidates that miss each row or rule are gain 137331, gain_range 4612, iip3 202956, record 157248, supply 30576, table 42432, tail_budget 30576.
  Of the 202176 candidates of less I_max than the best's 16 mA, 0 meet every row, and they miss gain 78355, iip3 115388, record 79872.

The layout generators draw each candidate before it runs, in ranking order, and these ranked above the ones that ran but do not draw. No DRC ran on the ones that drew.

| round | candidate | why it does not draw |
|---|---|---|
| 1 | Q1 3x6 Q3 3x8 Re 35x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 1 | Q1 3x6 Q3 3x8 Re 35x0.5 RL 12x2.5 Imax 16 b8 | vga_bias: the cascode chain ends at (-63.080, -31.735; -62.620, -31.435), on the VSS strip (-64.400, -36.305; -59.980, -29.295) |
| 1 | Q1 3x6 Q3 3x8 Re 35x0.5 RL 12x2.5 Imax 16 b6 | vga_bias: the cascode chain ends at (-63.080, -31.725; -62.620, -31.425), on the VSS strip (-64.400, -36.305; -59.980, -29.295) |
| 1 | Q1 3x6 Q3 3x10 Re 35x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 1 | Q1 3x6 Q3 4x6 Re 35x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 1 | Q1 3x6 Q3 4x6 Re 35x0.5 RL 12x2.5 Imax 16 b8 | vga_bias: the cascode chain ends at (-67.930, -31.735; -67.470, -31.435), on the VSS strip (-69.250, -36.305; -64.830, -29.295) |
| 1 | Q1 3x6 Q3 3x10 Re 35x0.5 RL 12x2.5 Imax 16 b8 | vga_bias: the cascode chain ends at (-74.180, -31.835; -73.720, -31.535), on the VSS strip (-75.500, -36.305; -71.080, -29.295) |
| 1 | Q1 3x6 Q3 4x6 Re 35x0.5 RL 12x2.5 Imax 16 b6 | vga_bias: the cascode chain ends at (-67.930, -31.725; -67.470, -31.425), on the VSS strip (-69.250, -36.305; -64.830, -29.295) |
| 1 | Q1 3x6 Q3 3x10 Re 35x0.5 RL 12x2.5 Imax 16 b6 | vga_bias: the cascode chain ends at (-74.180, -31.825; -73.720, -31.525), on the VSS strip (-75.500, -36.305; -71.080, -29.295) |
| 1 | Q1 3x6 Q3 2x10 Re 35x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 1 | Q1 3x6 Q3 4x8 Re 35x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 1 | Q1 3x6 Q3 2x10 Re 35x0.5 RL 12x2.5 Imax 16 b8 | vga_bias: the cascode chain ends at (-51.980, -31.645; -51.520, -31.345), on the VSS strip (-53.300, -36.305; -48.880, -29.295) |
| 1 | Q1 3x6 Q3 2x10 Re 35x0.5 RL 12x2.5 Imax 16 b6 | vga_bias: the cascode chain ends at (-51.980, -31.635; -51.520, -31.335), on the VSS strip (-53.300, -36.305; -48.880, -29.295) |
| 1 | Q1 3x6 Q3 4x8 Re 35x0.5 RL 12x2.5 Imax 16 b8 | vga_bias: the cascode chain ends at (-82.730, -31.865; -82.270, -31.565), on the VSS strip (-84.050, -36.305; -79.630, -29.295) |
| 1 | Q1 3x6 Q3 4x8 Re 35x0.5 RL 12x2.5 Imax 16 b6 | vga_bias: the cascode chain ends at (-82.730, -31.855; -82.270, -31.555), on the VSS strip (-84.050, -36.305; -79.630, -29.295) |
| 1 | Q1 3x6 Q3 3x6 Re 35x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 1 | Q1 3x6 Q3 3x6 Re 35x0.5 RL 12x2.5 Imax 16 b8 | vga_bias: the cascode chain ends at (-51.980, -31.585; -51.520, -31.285), on the VSS strip (-53.300, -36.305; -48.880, -29.295) |
| 1 | Q1 3x6 Q3 3x6 Re 35x0.5 RL 12x2.5 Imax 16 b6 | vga_bias: the cascode chain ends at (-51.980, -31.575; -51.520, -31.275), on the VSS strip (-53.300, -36.305; -48.880, -29.295) |
| 1 | Q1 3x6 Q3 4x10 Re 35x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 1 | Q1 3x6 Q3 4x10 Re 35x0.5 RL 12x2.5 Imax 16 b8 | vga_bias: the cascode chain ends at (-97.530, -31.965; -97.070, -31.665), on the VSS strip (-98.850, -36.305; -94.430, -29.295) |
| 1 | Q1 3x6 Q3 4x10 Re 35x0.5 RL 12x2.5 Imax 16 b6 | vga_bias: the cascode chain ends at (-97.530, -31.955; -97.070, -31.655), on the VSS strip (-98.850, -36.305; -94.430, -29.295) |
| 1 | Q1 3x10 Q3 3x6 Re 30x0.5 RL 12x2.5 Imax 16 b8 | vga: via region (-74.180, 6.305; -73.720, 6.400) is too small |
| 1 | Q1 3x10 Q3 3x6 Re 30x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 1 | Q1 3x10 Q3 3x6 Re 30x0.5 RL 12x2.5 Imax 16 b6 | vga: via region (-74.180, 6.325; -73.720, 6.400) is too small |
| 1 | Q1 3x10 Q3 2x10 Re 30x0.5 RL 12x2.5 Imax 16 b8 | vga: via region (-74.180, 6.225; -73.720, 6.400) holds 0 Via1 cuts, 0.23 mA needs 1 |
| 1 | Q1 3x10 Q3 2x10 Re 30x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 1 | Q1 3x10 Q3 2x10 Re 30x0.5 RL 12x2.5 Imax 16 b6 | vga: via region (-74.180, 6.245; -73.720, 6.400) holds 0 Via1 cuts, 0.23 mA needs 1 |
| 1 | Q1 3x10 Q3 4x6 Re 30x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 1 | Q1 3x10 Q3 3x8 Re 30x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 2 | Q1 4x8 Q3 3x6 Re 30x0.5 RL 12x2.5 Imax 16 b8 | vga: via region (-82.730, 6.365; -82.270, 6.400) is too small |
| 2 | Q1 4x8 Q3 3x6 Re 30x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 2 | Q1 4x8 Q3 3x6 Re 30x0.5 RL 12x2.5 Imax 16 b6 | vga: via region (-82.730, 6.385; -82.270, 6.400) is too small |
| 2 | Q1 4x8 Q3 2x10 Re 30x0.5 RL 12x2.5 Imax 16 b8 | vga: via region (-82.730, 6.285; -82.270, 6.400) holds 0 Via1 cuts, 0.23 mA needs 1 |
| 2 | Q1 4x8 Q3 2x10 Re 30x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 2 | Q1 4x8 Q3 2x10 Re 30x0.5 RL 12x2.5 Imax 16 b6 | vga: via region (-82.730, 6.305; -82.270, 6.400) is too small |
| 2 | Q1 4x8 Q3 4x6 Re 30x0.5 RL 12x2.5 Imax 16 b8 | vga: via region (-82.730, 6.145; -82.270, 6.400) holds 0 Via1 cuts, 0.23 mA needs 1 |
| 2 | Q1 4x8 Q3 3x8 Re 30x0.5 RL 12x2.5 Imax 16 b8 | vga: via region (-82.730, 6.145; -82.270, 6.400) holds 0 Via1 cuts, 0.23 mA needs 1 |
| 2 | Q1 4x8 Q3 4x6 Re 30x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 2 | Q1 4x8 Q3 3x8 Re 30x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 2 | Q1 4x8 Q3 4x6 Re 30x0.5 RL 12x2.5 Imax 16 b6 | vga: via region (-82.730, 6.145; -82.270, 6.400) holds 0 Via1 cuts, 0.23 mA needs 1 |
| 2 | Q1 4x8 Q3 3x8 Re 30x0.5 RL 12x2.5 Imax 16 b6 | vga: via region (-82.730, 6.145; -82.270, 6.400) holds 0 Via1 cuts, 0.23 mA needs 1 |
| 2 | Q1 4x8 Q3 3x10 Re 30x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 3 | Q1 4x8 Q3 3x10 Re 30x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |
| 3 | Q1 4x8 Q3 4x8 Re 30x0.5 RL 12x2.5 Imax 16 b10 | vga_dac: via region (0.545, -2.685; 0.835, -2.400) holds 0 Via1 cuts, 0.28 mA needs 1 |

The targets of each round moved by the model's error, model less schematic, in each row's unit.

| round | row | typical | slow | fast |
|---|---|---|---|---|
| 1 | gain | +0.021 | +0.067 | -0.032 |
| 1 | gain_range | +0.574 | +0.088 | +1.907 |
| 1 | monotonic | +0.010 | -0.018 | +0.096 |
| 1 | bandwidth | +7.236 | +6.007 | +8.919 |
| 1 | iip3 | +0.759 | +0.778 | +0.740 |
| 1 | supply | -0.537 | -0.444 | -0.653 |
| 1 | vce_dc | -0.000 | -0.000 | -0.000 |
| 1 | vce_ramp | -0.000 | -0.000 | -0.000 |
| 1 | vbc | -0.002 | -0.002 | -0.014 |
| 1 | tail_budget | -0.530 | -0.443 | -0.640 |
| 2 | gain | +0.112 | +0.135 | +0.080 |
| 2 | gain_range | +0.549 | +0.087 | +1.806 |
| 2 | monotonic | +0.013 | -0.014 | +0.092 |
| 2 | bandwidth | +6.195 | +5.042 | +7.840 |
| 2 | iip3 | +0.640 | +0.666 | +0.595 |
| 2 | supply | -0.491 | -0.471 | -0.551 |
| 2 | vce_dc | -0.000 | -0.000 | -0.000 |
| 2 | vce_ramp | -0.000 | +0.002 | -0.000 |
| 2 | vbc | -0.007 | -0.002 | -0.014 |
| 2 | tail_budget | -0.485 | -0.470 | -0.540 |
| 3 | gain | +0.122 | +0.147 | +0.091 |
| 3 | gain_range | +0.553 | +0.088 | +1.815 |
| 3 | monotonic | +0.013 | -0.014 | +0.093 |
| 3 | bandwidth | +5.869 | +4.770 | +7.448 |
| 3 | iip3 | +0.634 | +0.663 | +0.588 |
| 3 | supply | -0.498 | -0.479 | -0.558 |
| 3 | vce_dc | -0.000 | -0.000 | -0.000 |
| 3 | vce_ramp | -0.000 | +0.004 | -0.000 |
| 3 | vbc | -0.002 | -0.002 | -0.014 |
| 3 | tail_budget | -0.491 | -0.477 | -0.546 |

| round | candidate | on the schematic |
|---|---|---|
| 0 | the base record | meets every row with its band |
| 1 | Q1 3x10 Q3 4x6 Re 30x0.5 RL 12x2.5 Imax 16 b8 | meets every row with its band |
| 1 | Q1 3x10 Q3 3x8 Re 30x0.5 RL 12x2.5 Imax 16 b8 | meets every row with its band |
| 1 | Q1 3x10 Q3 4x6 Re 30x0.5 RL 12x2.5 Imax 16 b6 | meets every row with its band |
| 2 | Q1 4x8 Q3 3x10 Re 30x0.5 RL 12x2.5 Imax 16 b8 | meets every row with its band |
| 2 | Q1 4x8 Q3 3x10 Re 30x0.5 RL 12x2.5 Imax 16 b6 | meets every row with its band |
| 2 | Q1 4x8 Q3 4x8 Re 30x0.5 RL 12x2.5 Imax 16 b8 | meets every row with its band |
| 3 | Q1 4x8 Q3 3x10 Re 30x0.5 RL 12x2.5 Imax 16 b8 | meets every row with its band |
| 3 | Q1 4x8 Q3 3x10 Re 30x0.5 RL 12x2.5 Imax 16 b6 | meets every row with its band |
| 3 | Q1 4x8 Q3 4x8 Re 30x0.5 RL 12x2.5 Imax 16 b6 | meets every row with its band |

## Chosen point

The chosen point is the confirmed candidate of least code-5 supply current that meets every row with its guard band on the schematic at every corner.

| | chosen point | base record |
|---|---|---|
| Q1, Q2 | 4 x Nx = 8 | 2 x Nx = 10 |
| Q3, Q4 | 3 x Nx = 10 | 2 x Nx = 10 |
| Re | 30 x 0.5 um, 6.66 ohm | 45 x 0.5 um, 4.44 ohm |
| RL | 12 x 2.5 um, 59.95 ohm | 12 x 2.04 um, 49.99 ohm |
| I_min | 1.6000 mA | 2.0000 mA |
| I_max | 16.0000 mA | 20.0000 mA |
| mirror unit | w = 6 um | w = 7.5 um |
| base leg | 8 units | 8 units |
| RREF | l = 48.82 um, 12613 ohm | l = 39 um, 10090 ohm |
| switches a step | 32 um | 40 um |
| cascode network | top 9.13 um, bottom 37.04 um | top 9.21 um, bottom 36.96 um |
| cascode level, no load | 2.636 V, 3815 ohm | 2.630 V, 3839 ohm |
| input dividers | top 33.26 um, bottom 29.43 um | top 32.8 um, bottom 29 um |
| input level, no load | 1.550 V, 7999 ohm | 1.549 V, 7886 ohm |
| code-5 supply on the model, fast | 17.8 mA | 22.2 mA |

The DAC's units and switches keep the base record's current density, and RREF carries I_max over the mirror ratio with the base record's drop across it. Each input divider sits at 1.55 V with the source resistance that the base current of the largest code-5 tail drops 0.2 V across, capped at the record loader's 8 kohm. The cascode network keeps the base record's series resistance, and so its current, and takes its ratio in the middle of the window, from which its source resistance follows. The model judges every candidate with its own networks, and the schematic runs run them as written.

The cascode window is the range of the cascode network's ratio of VDD that keeps the VCE rows, the ramp's among them, and vbc with their bands at every code and corner, from one dc solution of the model a point with its own network.

| point | window, ratio of VDD | network's ratio | network | source resistance |
|---|---|---|---|---|
| base record | 0.7851 to 0.8173 | 0.7970 | top 9.21 um, bottom 36.96 um | 3839 ohm |
| chosen point | 0.7796 to 0.8168 | 0.7987 | top 9.13 um, bottom 37.04 um | 3815 ohm |

## Rows on the schematic

Each margin is the schematic's figure against the limit and its guard band, positive where the row is met. The model's figure of the same point stands beside it.

### Chosen point

| row | corner | limit and band | model | schematic | margin |
|---|---|---|---|---|---|
| gain | typical | at least 12.5000 dB | 13.3332 | 13.2110 | +0.7110 |
| gain | slow | at least 12.5000 dB | 12.7881 | 12.6410 | +0.1410 |
| gain | fast | at least 12.5000 dB | 13.8434 | 13.7520 | +1.2520 |
| gain_range | typical | at least 6.5000 dB | 10.7825 | 10.2300 | +3.7300 |
| gain_range | slow | at least 6.5000 dB | 10.8887 | 10.8010 | +4.3010 |
| gain_range | fast | at least 6.5000 dB | 10.6534 | 8.8386 | +2.3386 |
| monotonic | typical | at least 0.6000 dB | 1.0907 | 1.0776 | +0.4776 |
| monotonic | slow | at least 0.6000 dB | 1.1020 | 1.1157 | +0.5157 |
| monotonic | fast | at least 0.6000 dB | 1.0777 | 0.9847 | +0.3847 |
| bandwidth | typical | at least 8.8000 GHz | 25.8415 | 19.9720 | +11.1720 |
| bandwidth | slow | at least 8.8000 GHz | 22.6232 | 17.8520 | +9.0520 |
| bandwidth | fast | at least 8.8000 GHz | 30.0383 | 22.5900 | +13.7900 |
| iip3 | typical | at least -4.0000 dBm | -2.7629 | -3.3967 | +0.6033 |
| iip3 | slow | at least -4.0000 dBm | -3.0532 | -3.7160 | +0.2840 |
| iip3 | fast | at least -4.0000 dBm | -2.5295 | -3.1174 | +0.8826 |
| supply | typical | at most 23.5000 mA | 15.8022 | 16.3000 | +7.2000 |
| supply | slow | at most 23.5000 mA | 14.0040 | 14.4830 | +9.0170 |
| supply | fast | at most 23.5000 mA | 17.7995 | 18.3570 | +5.1430 |
| vce_dc | typical | at most 1.4500 V | 1.3744 | 1.3746 | +0.0754 |
| vce_dc | slow | at most 1.4500 V | 1.3859 | 1.3860 | +0.0640 |
| vce_dc | fast | at most 1.4500 V | 1.3676 | 1.3678 | +0.0822 |
| vce_ramp | typical | at most 1.4500 V | 1.3744 | 1.3746 | +0.0754 |
| vce_ramp | slow | at most 1.4500 V | 1.3912 | 1.3860 | +0.0640 |
| vce_ramp | fast | at most 1.4500 V | 1.3676 | 1.3678 | +0.0822 |
| mos_dc | typical | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| mos_dc | slow | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| mos_dc | fast | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| mos_ramp | typical | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| mos_ramp | slow | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| mos_ramp | fast | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| vbc | typical | at most 0.0000 V | -0.2461 | -0.2436 | +0.2436 |
| vbc | slow | at most 0.0000 V | -0.2452 | -0.2435 | +0.2435 |
| vbc | fast | at most 0.0000 V | -0.2117 | -0.1977 | +0.1977 |
| tail_budget | typical | at most 22.6000 mA | 15.2669 | 15.7580 | +6.8420 |
| tail_budget | slow | at most 22.6000 mA | 13.5216 | 13.9990 | +8.6010 |
| tail_budget | fast | at most 22.6000 mA | 17.2021 | 17.7480 | +4.8520 |

### Base record

| row | corner | limit and band | model | schematic | margin |
|---|---|---|---|---|---|
| gain | typical | at least 12.5000 dB | 14.3859 | 14.3650 | +1.8650 |
| gain | slow | at least 12.5000 dB | 13.7666 | 13.7000 | +1.2000 |
| gain | fast | at least 12.5000 dB | 14.9898 | 15.0220 | +2.5220 |
| gain_range | typical | at least 6.5000 dB | 10.6007 | 10.0270 | +3.5270 |
| gain_range | slow | at least 6.5000 dB | 10.6072 | 10.5190 | +4.0190 |
| gain_range | fast | at least 6.5000 dB | 10.5796 | 8.6727 | +2.1727 |
| monotonic | typical | at least 0.6000 dB | 1.0679 | 1.0581 | +0.4581 |
| monotonic | slow | at least 0.6000 dB | 1.0666 | 1.0843 | +0.4843 |
| monotonic | fast | at least 0.6000 dB | 1.0690 | 0.9733 | +0.3733 |
| bandwidth | typical | at least 8.8000 GHz | 33.0282 | 25.7920 | +16.9920 |
| bandwidth | slow | at least 8.8000 GHz | 29.3116 | 23.3050 | +14.5050 |
| bandwidth | fast | at least 8.8000 GHz | 37.7513 | 28.8320 | +20.0320 |
| iip3 | typical | at least -4.0000 dBm | -2.5814 | -3.3405 | +0.6595 |
| iip3 | slow | at least -4.0000 dBm | -2.7055 | -3.4838 | +0.5162 |
| iip3 | fast | at least -4.0000 dBm | -2.5452 | -3.2854 | +0.7146 |
| supply | typical | at most 23.5000 mA | 19.6696 | 20.2070 | +3.2930 |
| supply | slow | at most 23.5000 mA | 17.4294 | 17.8730 | +5.6270 |
| supply | fast | at most 23.5000 mA | 22.1570 | 22.8100 | +0.6900 |
| vce_dc | typical | at most 1.4500 V | 1.3967 | 1.3967 | +0.0533 |
| vce_dc | slow | at most 1.4500 V | 1.4096 | 1.4098 | +0.0402 |
| vce_dc | fast | at most 1.4500 V | 1.3886 | 1.3887 | +0.0613 |
| vce_ramp | typical | at most 1.4500 V | 1.3967 | 1.3967 | +0.0533 |
| vce_ramp | slow | at most 1.4500 V | 1.4096 | 1.4098 | +0.0402 |
| vce_ramp | fast | at most 1.4500 V | 1.3886 | 1.3887 | +0.0613 |
| mos_dc | typical | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| mos_dc | slow | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| mos_dc | fast | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| mos_ramp | typical | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| mos_ramp | slow | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| mos_ramp | fast | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| vbc | typical | at most 0.0000 V | -0.1938 | -0.1915 | +0.1915 |
| vbc | slow | at most 0.0000 V | -0.1924 | -0.1900 | +0.1900 |
| vbc | fast | at most 0.0000 V | -0.1883 | -0.1746 | +0.1746 |
| tail_budget | typical | at most 22.6000 mA | 19.0836 | 19.6140 | +2.9860 |
| tail_budget | slow | at most 22.6000 mA | 16.9020 | 17.3450 | +5.2550 |
| tail_budget | fast | at most 22.6000 mA | 21.5026 | 22.1430 | +0.4570 |

## Model error of each code

The small-signal gain of each code from the model against the ac bench, which reads the level pair of the worst code-5 gain, and IIP3 at code 5 against the twotone bench's worst pair. The model runs the detector's 1.2/0 V levels.

### Chosen point

| corner | code | gain, model | gain, schematic | difference | IIP3, model | IIP3, schematic | difference |
|---|---|---|---|---|---|---|---|
| typical | 0 | 2.55 dB | 2.98 dB | -0.43 dB |  |  |  |
| typical | 1 | 7.96 dB | 7.86 dB | +0.11 dB |  |  |  |
| typical | 2 | 9.62 dB | 9.45 dB | +0.17 dB |  |  |  |
| typical | 3 | 10.71 dB | 10.53 dB | +0.18 dB |  |  |  |
| typical | 4 | 11.80 dB | 11.63 dB | +0.17 dB |  |  |  |
| typical | 5 | 13.33 dB | 13.21 dB | +0.12 dB | -2.76 dBm | -3.40 dBm | +0.63 dB |
| slow | 0 | 1.90 dB | 1.84 dB | +0.06 dB |  |  |  |
| slow | 1 | 7.37 dB | 7.11 dB | +0.26 dB |  |  |  |
| slow | 2 | 9.04 dB | 8.78 dB | +0.26 dB |  |  |  |
| slow | 3 | 10.14 dB | 9.90 dB | +0.24 dB |  |  |  |
| slow | 4 | 11.24 dB | 11.03 dB | +0.22 dB |  |  |  |
| slow | 5 | 12.79 dB | 12.64 dB | +0.15 dB | -3.05 dBm | -3.72 dBm | +0.66 dB |
| fast | 0 | 3.19 dB | 4.91 dB | -1.72 dB |  |  |  |
| fast | 1 | 8.54 dB | 8.81 dB | -0.27 dB |  |  |  |
| fast | 2 | 10.17 dB | 10.21 dB | -0.04 dB |  |  |  |
| fast | 3 | 11.25 dB | 11.19 dB | +0.06 dB |  |  |  |
| fast | 4 | 12.33 dB | 12.23 dB | +0.10 dB |  |  |  |
| fast | 5 | 13.84 dB | 13.75 dB | +0.09 dB | -2.53 dBm | -3.12 dBm | +0.59 dB |

### Base record

| corner | code | gain, model | gain, schematic | difference | IIP3, model | IIP3, schematic | difference |
|---|---|---|---|---|---|---|---|
| typical | 0 | 3.79 dB | 4.34 dB | -0.55 dB |  |  |  |
| typical | 1 | 9.13 dB | 9.10 dB | +0.02 dB |  |  |  |
| typical | 2 | 10.75 dB | 10.67 dB | +0.09 dB |  |  |  |
| typical | 3 | 11.82 dB | 11.72 dB | +0.10 dB |  |  |  |
| typical | 4 | 12.89 dB | 12.81 dB | +0.09 dB |  |  |  |
| typical | 5 | 14.39 dB | 14.37 dB | +0.02 dB | -2.58 dBm | -3.34 dBm | +0.76 dB |
| slow | 0 | 3.16 dB | 3.18 dB | -0.02 dB |  |  |  |
| slow | 1 | 8.52 dB | 8.33 dB | +0.18 dB |  |  |  |
| slow | 2 | 10.14 dB | 9.96 dB | +0.18 dB |  |  |  |
| slow | 3 | 11.21 dB | 11.04 dB | +0.17 dB |  |  |  |
| slow | 4 | 12.28 dB | 12.14 dB | +0.14 dB |  |  |  |
| slow | 5 | 13.77 dB | 13.70 dB | +0.07 dB | -2.71 dBm | -3.48 dBm | +0.78 dB |
| fast | 0 | 4.41 dB | 6.35 dB | -1.94 dB |  |  |  |
| fast | 1 | 9.73 dB | 10.11 dB | -0.38 dB |  |  |  |
| fast | 2 | 11.35 dB | 11.49 dB | -0.13 dB |  |  |  |
| fast | 3 | 12.42 dB | 12.46 dB | -0.04 dB |  |  |  |
| fast | 4 | 13.49 dB | 13.49 dB | +0.00 dB |  |  |  |
| fast | 5 | 14.99 dB | 15.02 dB | -0.03 dB | -2.55 dBm | -3.29 dBm | +0.74 dB |

