# MANVEL

MANVEL sizes, draws and signs off bias-controlled SiGe gain stages on IHP SG13G2. Its first product is a
2.4 GHz differential variable-gain amplifier whose gain is set by a six-level tail-current DAC. This
landing holds the VGA's central cells, `vga_core`, built from its design record through schematic,
layout and sign-off.

## The design

`vga_core` is a differential pair of npn13G2 with rppd emitter degeneration, cascoded by a second npn13G2
pair and loaded by rppd resistors to VDD. Each of Q1 to Q4 is two Nx = 10 devices in parallel, which
keeps IC/IKF at 0.22 with 10 mA a side. The tail current source, the cascode base and the input common
mode come from outside the core, from the bench for now and from the DAC and bias networks later.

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

| device | size | from |
|---|---|---|
| Q1 to Q4 | 2 x npn13G2 Nx = 10 each | IC/IKF at most 0.3 |
| Re | rppd w = 60 um, l = 0.5 um, 3.3 ohm | at least the device's 1.8 ohm at hbt_wcs |
| RL | rppd w = 12 um, l = 2.27 um, 55 ohm | 1 mA per um in the Metal1 that feeds it |
| tail | 2 mA to 20 mA | the supply budget of 22.6 mA at code 5, fast corner |

`designs/vga.toml` holds these numbers. It is written by hand until `manvel size` exists.

## Flow

1. `pcells/devices.py`, run by `klayout -zz`, writes one GDS per device size from the SG13_dev PCells,
   with a JSON view of its bounding box and pins, into `build/cells`.
2. `manvel netlist` writes `build/spice/vga_core.spice` from the record.
3. `manvel layout` places the device cells with the tiler (`crates/tiler`) and draws Metal1 and Metal2
   plates and Via1 arrays, each sized for the branch current at the 22.6 mA tail budget
   (1 mA per um on Metal1, 2 mA per um on Metal2 and 0.4 mA a Via1 cut, from the kit's process
   specification). It writes `build/gds/vga_core.gds`. The floorplan is mirror-symmetric about its
   vertical axis.
4. `signoff run signoff/vga.toml` judges DRC, LVS, extraction, every specification row at the three
   corners, and the planted faults.

The netlist and the layout share the design record and nothing else, so LVS compares two independent
views.

## Results

`signoff run signoff/vga.toml` at this landing ends SIGNOFF OPEN. These figures come from that run.

| check | result |
|---|---|
| drc, lvs, pex on vga_core | pass |
| vce_dc on the extracted netlist | 1.413 V at the slow corner, 1.407 V to 1.413 V over the corners, against at most 1.5 V |
| vbc on the extracted netlist | -5.9 mV at the slow corner, -115 mV to -5.9 mV over the corners, against at most 0 V |
| vga_core area | 5725 um2 |
| vga_core wiring capacitance | 230 fF |
| cascode_short_lvs fault | caught by lvs |
| cascode_short_vce fault | open, see below |

The dc bench steps the tail at the record's 2 mA and 20 mA and at the 22.6 mA budget, with the cascode
base held at 2.61 V by an ideal source that follows VDD. After each step ngspice writes `show q : vbc` for
every npn13G2 into the run folder, and the bench's post step `manvel vbc` prints the largest as `vbc_v`.
We read every device this way because the extraction renames the parallel devices, so a probe by
schematic name would void the run.

The largest VCE is that of the cascode at the smallest tail current, where its collector sits highest and
its VBE is smallest. The largest vbc is that of the cascode at 22.6 mA, where its collector sits lowest.
At the slow corner the junction is reverse-biased by only 5.9 mV there. A cargo test holds the cascode
VCE at 22.6 mA on the schematic at the typical corner (0.9745 V) to a hand calculation from the record
(0.9696 V) within 20 mV. A factor of 2 in the tail or in RL moves the hand figure by at least 256 mV.

signoff can't extract a layout whose ports are shorted, so the cascode-short fault gives no vce_dc
value there. It stays open with a 'tool:' reason, and the cargo test `cascode_short_lifts_vce_over_the_row`
stands in. That test runs the dc bench with the same short in the schematic and with the cascode base fed
through 1 kohm, and sees 1.72 V. With the bench's ideal cascode base the short would hold OUTN at 2.61 V
and lift no VCE.

Every row, cell, bench and fault of the plan that is not built yet is listed in `signoff/pending`,
which CI prints on every run.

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

Run the tests and everything CI runs. This adds `cargo test` and prints `signoff/pending`.

    make check

CI runs `bash .ci/run`, which installs what it uses and calls `make check`.

## Repository

| path | contents |
|---|---|
| `crates/spice` | the netlister and the reader of `name = value` lines |
| `crates/tiler` | placement with the kit's spacing rules, wires, vias, labels and GDS through gds21 |
| `crates/manvel` | the command line, the design record, the vga_core netlist and layout, and the dc bench's post step |
| `pcells/` | KLayout Python that writes SG13_dev device cells |
| `designs/` | design records |
| `benches/vga` | ngspice decks that signoff runs |
| `signoff/` | the configuration, the locked limits and `pending` |
| `doc/` | the design review table |
| `tests/cases`, `tests/faults` | test inputs we write and the planted fault patches |
| `tests/fixtures` | ngspice output captured for the tests |
