# Sizing of vga

`manvel size --design designs/vga_hand.toml --space designs/vga_search.toml --op build/op/hand --table build/op/table.toml --rounds 3 --confirm 3 --jobs 6 --out build/size --write designs/vga.toml --report doc/sizing.md` wrote this report. Its figures come from that run. It read these files.

| input | file | SHA-256 |
|---|---|---|
| base record | `designs/vga_hand.toml` | `c003b6547015e7917979f6adf1a28188aec04253afb04ee2a2baa3cfad61b45b` |
| limits | `signoff/vga.limits.toml` | `d6717bc97157a64307c0e8e144edc4d648edbc86859b81ac282be5ebd32a454d` |
| search space | `designs/vga_search.toml` | `06634a0b0a6eb9987d09fc066da3e36506e5eab8d666a25c32bdaba4d54a2b44` |

It wrote the record of the chosen point. A test holds the committed record to this hash, so that a record edited by hand does not pass as sized.

| output | file | SHA-256 |
|---|---|---|
| written record | `designs/vga.toml` | `c42768c5ca2240e0a99210996dd4a71c86314df0c4f500a92ff67af6fd66c8ae` |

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
| 1 | 505440 | 17194 | Q1 3x6 Q3 3x8 Re 35x0.5 RL 12x2.5 Imax 16 b10 | 17.8 mA |
| 2 | 505440 | 21502 | Q1 3x10 Q3 3x6 Re 30x0.5 RL 12x2.5 Imax 16 b12 | 17.8 mA |
| 3 | 505440 | 23148 | Q1 4x8 Q3 3x8 Re 30x0.5 RL 12x2.5 Imax 16 b12 | 17.8 mA |

A candidate is judged in stages: the record loader, the dc rows and rules, code 5's gain and IIP3, and then the other codes and the bandwidth. It stops at the first stage where it misses, so a row of a later stage counts only the candidates that reached it.

- Round 1: the candidates that miss each row or rule are gain 131320, gain_range 5762, iip3 205660, record 157248, supply 30576, table 42432, tail_budget 30576.
  Of the 202176 candidates of less I_max than the best's 16 mA, 0 meet every row, and they miss gain 75676, iip3 116480, record 79872.
- Round 2: the candidates that miss each row or rule are gain 131224, gain_range 1470, iip3 205116, record 157248, supply 30576, table 42432, tail_budget 30576.
  Of the 202176 candidates of less I_max than the best's 16 mA, 0 meet every row, and they miss gain 75632, iip3 115936, record 79872.
- Round 3: the candidates that miss each row or rule are gain 135142, gain_range 554, iip3 201656, record 157248, supply 30576, table 42432, tail_budget 30576.
  Of the 202176 candidates of less I_max than the best's 16 mA, 0 meet every row, and they miss gain 77396, iip3 115388, record 79872.

The layout generators drew every candidate that the search took to run, before it ran. No DRC ran on them.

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
| 2 | gain | +0.031 | +0.065 | -0.013 |
| 2 | gain_range | +0.372 | +0.036 | +1.348 |
| 2 | monotonic | +0.011 | -0.011 | +0.081 |
| 2 | bandwidth | +7.458 | +6.172 | +9.244 |
| 2 | iip3 | +0.726 | +0.736 | +0.705 |
| 2 | supply | -0.457 | -0.427 | -0.527 |
| 2 | vce_dc | -0.000 | -0.000 | -0.000 |
| 2 | vce_ramp | -0.000 | +0.003 | -0.000 |
| 2 | vbc | -0.002 | -0.002 | -0.013 |
| 2 | tail_budget | -0.452 | -0.426 | -0.517 |
| 3 | gain | +0.101 | +0.125 | +0.069 |
| 3 | gain_range | +0.317 | +0.039 | +1.114 |
| 3 | monotonic | +0.018 | -0.003 | +0.080 |
| 3 | bandwidth | +6.328 | +5.132 | +8.033 |
| 3 | iip3 | +0.596 | +0.622 | +0.552 |
| 3 | supply | -0.507 | -0.483 | -0.575 |
| 3 | vce_dc | -0.000 | -0.000 | -0.000 |
| 3 | vce_ramp | -0.000 | +0.004 | -0.000 |
| 3 | vbc | -0.013 | -0.002 | -0.015 |
| 3 | tail_budget | -0.502 | -0.483 | -0.565 |

| round | candidate | on the schematic |
|---|---|---|
| 0 | the base record | meets every row with its band |
| 1 | Q1 3x6 Q3 3x8 Re 35x0.5 RL 12x2.5 Imax 16 b10 | meets every row with its band |
| 1 | Q1 3x6 Q3 3x8 Re 35x0.5 RL 12x2.5 Imax 16 b8 | meets every row with its band |
| 1 | Q1 3x6 Q3 3x8 Re 35x0.5 RL 12x2.5 Imax 16 b6 | meets every row with its band |
| 2 | Q1 3x10 Q3 3x6 Re 30x0.5 RL 12x2.5 Imax 16 b12 | meets every row with its band |
| 2 | Q1 3x10 Q3 3x6 Re 30x0.5 RL 12x2.5 Imax 16 b10 | meets every row with its band |
| 2 | Q1 3x10 Q3 3x6 Re 30x0.5 RL 12x2.5 Imax 16 b8 | meets every row with its band |
| 3 | Q1 4x8 Q3 3x8 Re 30x0.5 RL 12x2.5 Imax 16 b12 | meets every row with its band |
| 3 | Q1 4x8 Q3 3x8 Re 30x0.5 RL 12x2.5 Imax 16 b10 | meets every row with its band |
| 3 | Q1 4x8 Q3 3x8 Re 30x0.5 RL 12x2.5 Imax 16 b8 | meets every row with its band |

## Chosen point

The chosen point is the confirmed candidate of least code-5 supply current that meets every row with its guard band on the schematic at every corner.

| | chosen point | base record |
|---|---|---|
| Q1, Q2 | 4 x Nx = 8 | 2 x Nx = 10 |
| Q3, Q4 | 3 x Nx = 8 | 2 x Nx = 10 |
| Re | 30 x 0.5 um, 6.66 ohm | 45 x 0.5 um, 4.44 ohm |
| RL | 12 x 2.5 um, 59.95 ohm | 12 x 2.04 um, 49.99 ohm |
| I_min | 2.2857 mA | 2.0000 mA |
| I_max | 16.0000 mA | 20.0000 mA |
| mirror unit | w = 5.71 um | w = 7.5 um |
| base leg | 12 units | 8 units |
| RREF | l = 51.27 um, 13242 ohm | l = 39 um, 10090 ohm |
| switches a step | 30.48 um | 40 um |
| cascode network | top 9.08 um, bottom 37.09 um | top 9.21 um, bottom 36.96 um |
| cascode level, no load | 2.639 V, 3800 ohm | 2.630 V, 3839 ohm |
| input dividers | top 33.26 um, bottom 29.43 um | top 32.8 um, bottom 29 um |
| input level, no load | 1.550 V, 7999 ohm | 1.549 V, 7886 ohm |
| code-5 supply on the model, fast | 17.8 mA | 22.2 mA |

The DAC's units and switches keep the base record's current density, and RREF carries I_max over the mirror ratio with the base record's drop across it. Each input divider sits at 1.55 V with the source resistance that the base current of the largest code-5 tail drops 0.2 V across, capped at the record loader's 8 kohm. The cascode network keeps the base record's series resistance, and so its current, and takes its ratio in the middle of the window, from which its source resistance follows. The model judges every candidate with its own networks, and the schematic runs run them as written.

The cascode window is the range of the cascode network's ratio of VDD that keeps the VCE rows, the ramp's among them, and vbc with their bands at every code and corner, from one dc solution of the model a point with its own network.

| point | window, ratio of VDD | network's ratio | network | source resistance |
|---|---|---|---|---|
| base record | 0.7851 to 0.8173 | 0.7970 | top 9.21 um, bottom 36.96 um | 3839 ohm |
| chosen point | 0.7797 to 0.8190 | 0.7998 | top 9.08 um, bottom 37.09 um | 3800 ohm |

## Rows on the schematic

Each margin is the schematic's figure against the limit and its guard band, positive where the row is met. The model's figure of the same point stands beside it.

### Chosen point

| row | corner | limit and band | model | schematic | margin |
|---|---|---|---|---|---|
| gain | typical | at least 12.5000 dB | 13.3324 | 13.2240 | +0.7240 |
| gain | slow | at least 12.5000 dB | 12.7871 | 12.6550 | +0.1550 |
| gain | fast | at least 12.5000 dB | 13.8429 | 13.7650 | +1.2650 |
| gain_range | typical | at least 6.5000 dB | 8.3883 | 8.0690 | +1.5690 |
| gain_range | slow | at least 6.5000 dB | 8.4695 | 8.4304 | +1.9304 |
| gain_range | fast | at least 6.5000 dB | 8.2820 | 7.1614 | +0.6614 |
| monotonic | typical | at least 0.6000 dB | 0.9310 | 0.9124 | +0.3124 |
| monotonic | slow | at least 0.6000 dB | 0.9403 | 0.9428 | +0.3428 |
| monotonic | fast | at least 0.6000 dB | 0.9198 | 0.8387 | +0.2387 |
| bandwidth | typical | at least 8.8000 GHz | 26.2253 | 20.2440 | +11.4440 |
| bandwidth | slow | at least 8.8000 GHz | 22.9435 | 18.0990 | +9.2990 |
| bandwidth | fast | at least 8.8000 GHz | 30.5009 | 22.9010 | +14.1010 |
| iip3 | typical | at least -4.0000 dBm | -2.7603 | -3.3519 | +0.6481 |
| iip3 | slow | at least -4.0000 dBm | -3.0498 | -3.6696 | +0.3304 |
| iip3 | fast | at least -4.0000 dBm | -2.5276 | -3.0727 | +0.9273 |
| supply | typical | at most 23.5000 mA | 15.7931 | 16.3070 | +7.1930 |
| supply | slow | at most 23.5000 mA | 13.9960 | 14.4870 | +9.0130 |
| supply | fast | at most 23.5000 mA | 17.7892 | 18.3700 | +5.1300 |
| vce_dc | typical | at most 1.4500 V | 1.3681 | 1.3684 | +0.0816 |
| vce_dc | slow | at most 1.4500 V | 1.3826 | 1.3829 | +0.0671 |
| vce_dc | fast | at most 1.4500 V | 1.3591 | 1.3595 | +0.0905 |
| vce_ramp | typical | at most 1.4500 V | 1.3681 | 1.3684 | +0.0816 |
| vce_ramp | slow | at most 1.4500 V | 1.3875 | 1.3829 | +0.0671 |
| vce_ramp | fast | at most 1.4500 V | 1.3591 | 1.3595 | +0.0905 |
| mos_dc | typical | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| mos_dc | slow | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| mos_dc | fast | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| mos_ramp | typical | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| mos_ramp | slow | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| mos_ramp | fast | at most 1.3200 V | not run | 1.3200 | +0.0000 |
| vbc | typical | at most 0.0000 V | -0.2410 | -0.2340 | +0.2340 |
| vbc | slow | at most 0.0000 V | -0.2393 | -0.2373 | +0.2373 |
| vbc | fast | at most 0.0000 V | -0.2022 | -0.1875 | +0.1875 |
| tail_budget | typical | at most 22.6000 mA | 15.2669 | 15.7760 | +6.8240 |
| tail_budget | slow | at most 22.6000 mA | 13.5216 | 14.0120 | +8.5880 |
| tail_budget | fast | at most 22.6000 mA | 17.2021 | 17.7730 | +4.8270 |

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
| typical | 0 | 4.94 dB | 5.15 dB | -0.21 dB |  |  |  |
| typical | 1 | 8.67 dB | 8.60 dB | +0.07 dB |  |  |  |
| typical | 2 | 10.01 dB | 9.89 dB | +0.12 dB |  |  |  |
| typical | 3 | 10.94 dB | 10.80 dB | +0.14 dB |  |  |  |
| typical | 4 | 11.91 dB | 11.77 dB | +0.14 dB |  |  |  |
| typical | 5 | 13.33 dB | 13.22 dB | +0.11 dB | -2.76 dBm | -3.35 dBm | +0.59 dB |
| slow | 0 | 4.32 dB | 4.22 dB | +0.09 dB |  |  |  |
| slow | 1 | 8.09 dB | 7.90 dB | +0.19 dB |  |  |  |
| slow | 2 | 9.44 dB | 9.24 dB | +0.20 dB |  |  |  |
| slow | 3 | 10.38 dB | 10.18 dB | +0.20 dB |  |  |  |
| slow | 4 | 11.36 dB | 11.17 dB | +0.18 dB |  |  |  |
| slow | 5 | 12.79 dB | 12.65 dB | +0.13 dB | -3.05 dBm | -3.67 dBm | +0.62 dB |
| fast | 0 | 5.56 dB | 6.60 dB | -1.04 dB |  |  |  |
| fast | 1 | 9.24 dB | 9.47 dB | -0.23 dB |  |  |  |
| fast | 2 | 10.56 dB | 10.61 dB | -0.05 dB |  |  |  |
| fast | 3 | 11.48 dB | 11.45 dB | +0.03 dB |  |  |  |
| fast | 4 | 12.44 dB | 12.36 dB | +0.08 dB |  |  |  |
| fast | 5 | 13.84 dB | 13.77 dB | +0.08 dB | -2.53 dBm | -3.07 dBm | +0.55 dB |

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

## Planted faults

The model predicts the figure of each planted fault at every corner and its catch margin, how far the figure lies beyond the row that must catch it. A positive margin is a catch. A margin under 1 dB, or under 50 mV for the cascode short, is a thin catch, and signoff/pending lists it as a known miss. The design is never made weaker to widen a catch.

- half_degeneration halves each Re and adds 4 % of the drawn Re of emitter wiring in series, what the layout allows the emitter path and the tail plate together. Code 5's IIP3 on the model's dc solution at the corner is judged against the iip3 row's limit.
- undersized_tail takes code 5's tail at a quarter of the model's at the corner. Its gain is judged against the gain row's limit.
- gm3_sign flips gm3 in the model's Taylor coefficients at every code, and make trust judges it at 1.2/0 V against the transient with bands of 2 dB of IIP3 and 1 dB of gain. Where the schematic ran, the mean of the twotone bench's runs at 1.08/0 V and 1.32/0 V stands in for code 5's transient. At codes 0 to 4, and wherever nothing ran, the clean model stands in, which leaves out the model's own error at that code as make trust measures it (the model note, The gm3 sign fault).
- cascode_short joins VCAS to OUTN. By hand, the joint sits where RL and the cascode network carry half the code-0 tail, and Q1's VCE is the joint less the input's level, with the VBE difference of Q1 and Q3 from their areas. It is judged against the vce_dc row's limit.

Where a point ran on the schematic, the figures of half_degeneration and undersized_tail are the model's less its error at code 5 on the clean point, the error that moves the search's targets. That error holds the level pair too, since the gain and iip3 rows take their worst pair, 0.9/0.3 V, and the model runs 1.2/0 V. The extracted DAC gives less tail than the schematic, which would lower both figures, so leaving it out errs thin. Where nothing ran, the model alone stands in. It reads IIP3 above the schematic (Model error of each code), so its margins err thinner still.

### Chosen point

| fault | row | corner | predicted | limit | catch margin |
|---|---|---|---|---|---|
| half_degeneration | iip3 | typical | -7.38 dBm, the model's -6.79 less its error of +0.59 dB | at least -5 dBm | +2.382 dB |
| undersized_tail | gain | typical | 7.60 dB, the model's 7.71 less its error of +0.11 dB | at least 12 dB | +4.400 dB |
| gm3_sign | trust, code 0 | typical | -18.00 dBm, 3.44 dB | 2 dB of -14.54 dBm, 1 dB of 4.23 dB (clean model) | +1.458 dB |
| gm3_sign | trust, code 1 | typical | -14.86 dBm, 7.91 dB | 2 dB of -11.59 dBm, 1 dB of 8.30 dB (clean model) | +1.266 dB |
| gm3_sign | trust, code 2 | typical | -13.17 dBm, 9.49 dB | 2 dB of -9.96 dBm, 1 dB of 9.76 dB (clean model) | +1.210 dB |
| gm3_sign | trust, code 3 | typical | -11.71 dBm, 10.57 dB | 2 dB of -8.53 dBm, 1 dB of 10.76 dB (clean model) | +1.178 dB |
| gm3_sign | trust, code 4 | typical | -9.81 dBm, 11.67 dB | 2 dB of -6.65 dBm, 1 dB of 11.79 dB (clean model) | +1.154 dB |
| gm3_sign | trust, code 5 | typical | -5.90 dBm, 13.23 dB | 2 dB of -3.03 dBm, 1 dB of 13.27 dB (schematic) | +0.878 dB |
| cascode_short | vce_dc | typical | 1.661 V, by hand | at most 1.5 V | +0.161 V |
| half_degeneration | iip3 | slow | -7.56 dBm, the model's -6.94 less its error of +0.62 dB | at least -5 dBm | +2.556 dB |
| undersized_tail | gain | slow | 6.92 dB, the model's 7.05 less its error of +0.13 dB | at least 12 dB | +5.084 dB |
| gm3_sign | trust, code 0 | slow | -18.04 dBm, 2.80 dB | 2 dB of -14.57 dBm, 1 dB of 3.60 dB (clean model) | +1.474 dB |
| gm3_sign | trust, code 1 | slow | -14.97 dBm, 7.30 dB | 2 dB of -11.69 dBm, 1 dB of 7.71 dB (clean model) | +1.283 dB |
| gm3_sign | trust, code 2 | slow | -13.32 dBm, 8.90 dB | 2 dB of -10.09 dBm, 1 dB of 9.18 dB (clean model) | +1.229 dB |
| gm3_sign | trust, code 3 | slow | -11.88 dBm, 9.99 dB | 2 dB of -8.68 dBm, 1 dB of 10.19 dB (clean model) | +1.199 dB |
| gm3_sign | trust, code 4 | slow | -10.02 dBm, 11.10 dB | 2 dB of -6.85 dBm, 1 dB of 11.23 dB (clean model) | +1.179 dB |
| gm3_sign | trust, code 5 | slow | -6.23 dBm, 12.68 dB | 2 dB of -3.29 dBm, 1 dB of 12.72 dB (schematic) | +0.940 dB |
| cascode_short | vce_dc | slow | 1.663 V, by hand | at most 1.5 V | +0.163 V |
| half_degeneration | iip3 | fast | -7.24 dBm, the model's -6.70 less its error of +0.55 dB | at least -5 dBm | +2.241 dB |
| undersized_tail | gain | fast | 8.23 dB, the model's 8.31 less its error of +0.08 dB | at least 12 dB | +3.767 dB |
| gm3_sign | trust, code 0 | fast | -17.94 dBm, 4.07 dB | 2 dB of -14.49 dBm, 1 dB of 4.86 dB (clean model) | +1.445 dB |
| gm3_sign | trust, code 1 | fast | -14.75 dBm, 8.49 dB | 2 dB of -11.50 dBm, 1 dB of 8.88 dB (clean model) | +1.252 dB |
| gm3_sign | trust, code 2 | fast | -13.04 dBm, 10.05 dB | 2 dB of -9.84 dBm, 1 dB of 10.31 dB (clean model) | +1.195 dB |
| gm3_sign | trust, code 3 | fast | -11.55 dBm, 11.12 dB | 2 dB of -8.39 dBm, 1 dB of 11.30 dB (clean model) | +1.162 dB |
| gm3_sign | trust, code 4 | fast | -9.62 dBm, 12.20 dB | 2 dB of -6.49 dBm, 1 dB of 12.32 dB (clean model) | +1.136 dB |
| gm3_sign | trust, code 5 | fast | -5.65 dBm, 13.75 dB | 2 dB of -2.81 dBm, 1 dB of 13.79 dB (schematic) | +0.841 dB |
| cascode_short | vce_dc | fast | 1.659 V, by hand | at most 1.5 V | +0.159 V |

- half_degeneration: the least margin is +2.241 dB (fast, iip3).
- undersized_tail: the least margin is +3.767 dB (fast, gain).
- gm3_sign: the least margin is +0.841 dB (fast, trust, code 5).
- cascode_short: the least margin is +0.159 V (fast, vce_dc).

These catches of the chosen point are thin, each a listed miss under its row of signoff/pending.

- `manvel:fault:gm3_margin`: trust, code 5 at typical by 0.88 dB, trust, code 5 at slow by 0.94 dB, trust, code 5 at fast by 0.84 dB.

### Base record

| fault | row | corner | predicted | limit | catch margin |
|---|---|---|---|---|---|
| half_degeneration | iip3 | typical | -6.55 dBm, the model's -5.79 less its error of +0.76 dB | at least -5 dBm | +1.545 dB |
| undersized_tail | gain | typical | 8.85 dB, the model's 8.87 less its error of +0.02 dB | at least 12 dB | +3.147 dB |
| gm3_sign | trust, code 0 | typical | -19.31 dBm, 1.80 dB | 2 dB of -15.70 dBm, 1 dB of 2.87 dB (clean model) | +1.609 dB |
| gm3_sign | trust, code 1 | typical | -15.54 dBm, 8.24 dB | 2 dB of -12.23 dBm, 1 dB of 8.70 dB (clean model) | +1.306 dB |
| gm3_sign | trust, code 2 | typical | -13.62 dBm, 10.17 dB | 2 dB of -10.39 dBm, 1 dB of 10.47 dB (clean model) | +1.232 dB |
| gm3_sign | trust, code 3 | typical | -11.99 dBm, 11.42 dB | 2 dB of -8.80 dBm, 1 dB of 11.63 dB (clean model) | +1.193 dB |
| gm3_sign | trust, code 4 | typical | -9.92 dBm, 12.64 dB | 2 dB of -6.75 dBm, 1 dB of 12.77 dB (clean model) | +1.166 dB |
| gm3_sign | trust, code 5 | typical | -5.74 dBm, 14.29 dB | 2 dB of -3.02 dBm, 1 dB of 14.41 dB (schematic) | +0.725 dB |
| cascode_short | vce_dc | typical | 1.690 V, by hand | at most 1.5 V | +0.190 V |
| half_degeneration | iip3 | slow | -6.54 dBm, the model's -5.76 less its error of +0.78 dB | at least -5 dBm | +1.537 dB |
| undersized_tail | gain | slow | 8.14 dB, the model's 8.20 less its error of +0.07 dB | at least 12 dB | +3.865 dB |
| gm3_sign | trust, code 0 | slow | -19.30 dBm, 1.18 dB | 2 dB of -15.68 dBm, 1 dB of 2.25 dB (clean model) | +1.620 dB |
| gm3_sign | trust, code 1 | slow | -15.56 dBm, 7.62 dB | 2 dB of -12.24 dBm, 1 dB of 8.09 dB (clean model) | +1.321 dB |
| gm3_sign | trust, code 2 | slow | -13.66 dBm, 9.56 dB | 2 dB of -10.41 dBm, 1 dB of 9.86 dB (clean model) | +1.249 dB |
| gm3_sign | trust, code 3 | slow | -12.04 dBm, 10.81 dB | 2 dB of -8.83 dBm, 1 dB of 11.02 dB (clean model) | +1.214 dB |
| gm3_sign | trust, code 4 | slow | -10.00 dBm, 12.02 dB | 2 dB of -6.81 dBm, 1 dB of 12.16 dB (clean model) | +1.193 dB |
| gm3_sign | trust, code 5 | slow | -5.91 dBm, 13.67 dB | 2 dB of -3.11 dBm, 1 dB of 13.76 dB (schematic) | +0.803 dB |
| cascode_short | vce_dc | slow | 1.692 V, by hand | at most 1.5 V | +0.192 V |
| half_degeneration | iip3 | fast | -6.65 dBm, the model's -5.91 less its error of +0.74 dB | at least -5 dBm | +1.650 dB |
| undersized_tail | gain | fast | 9.53 dB, the model's 9.50 less its error of -0.03 dB | at least 12 dB | +2.466 dB |
| gm3_sign | trust, code 0 | fast | -19.33 dBm, 2.42 dB | 2 dB of -15.73 dBm, 1 dB of 3.49 dB (clean model) | +1.601 dB |
| gm3_sign | trust, code 1 | fast | -15.55 dBm, 8.84 dB | 2 dB of -12.25 dBm, 1 dB of 9.30 dB (clean model) | +1.297 dB |
| gm3_sign | trust, code 2 | fast | -13.62 dBm, 10.77 dB | 2 dB of -10.40 dBm, 1 dB of 11.07 dB (clean model) | +1.220 dB |
| gm3_sign | trust, code 3 | fast | -11.98 dBm, 12.02 dB | 2 dB of -8.80 dBm, 1 dB of 12.23 dB (clean model) | +1.178 dB |
| gm3_sign | trust, code 4 | fast | -9.89 dBm, 13.24 dB | 2 dB of -6.75 dBm, 1 dB of 13.37 dB (clean model) | +1.147 dB |
| gm3_sign | trust, code 5 | fast | -5.68 dBm, 14.89 dB | 2 dB of -3.02 dBm, 1 dB of 15.05 dB (schematic) | +0.655 dB |
| cascode_short | vce_dc | fast | 1.689 V, by hand | at most 1.5 V | +0.189 V |

- half_degeneration: the least margin is +1.537 dB (slow, iip3).
- undersized_tail: the least margin is +2.466 dB (fast, gain).
- gm3_sign: the least margin is +0.655 dB (fast, trust, code 5).
- cascode_short: the least margin is +0.189 V (fast, vce_dc).

These catches of the base record are thin, each a listed miss under its row of signoff/pending.

- `manvel:fault:gm3_margin`: trust, code 5 at typical by 0.73 dB, trust, code 5 at slow by 0.80 dB, trust, code 5 at fast by 0.65 dB.

