# nmos spacing

vga_dac places 83 sg13_lv_nmos units side by side in one row and 30 switch pieces in a second row, with ptap1
substrate taps near both. The tiler refuses any placement closer than the kit's DRC allows for that pair of
device kinds, and until now it had no rule for the nmos. We measured the clearance of the nmos to nmos,
npn13G2, rppd and ptap1 with the kit's KLayout DRC, the way the tap spacing was measured.

## Results

Gaps are between bounding boxes, as the tiler measures them. Across the fingers (x) the nmos box is its
Activ. Along the fingers (y) it is the GatPoly, which ends 0.18 um past the Activ.

| pair | direction | abutment | smallest legal gap | rule that fails 5 nm closer |
|---|---|---|---|---|
| nmos and nmos | x | fails Cnt.b and M1.b | 0.21 um | Act.b |
| nmos and nmos | y | passes, but joins the gates | 0.18 um | Gat.b |
| nmos and npn13G2 | x | fails Act.b, Cnt.g1 and npnG2.d.N_Activ | 0.31 um | npnG2.d.N_Activ |
| nmos and npn13G2 | y | fails npnG2.d.N_Activ and pSD.j | 0.13 um | npnG2.d.N_Activ |
| nmos and rppd | x | fails Sal.d, Sal.e and pSD.d | 0.20 um | Sal.d |
| nmos and rppd | y | fails pSD.j | 0.12 um | pSD.j |
| nmos and ptap1 | x | fails Act.b and Cnt.g1 | 0.18 um | Act.b and pSD.d |
| nmos and ptap1 | y | fails Gat.d and pSD.j | 0.12 um | pSD.j |

The tiler takes the larger of the two directions for each pair and no abutment: 0.21 um between two nmos,
0.31 um to an npn13G2, 0.20 um to an rppd and 0.18 um to a ptap1.

- Every limit is one kit rule seen from the bounding box. Act.b is the Activ space of 0.21 um and Gat.b the
  GatPoly space of 0.18 um. npnG2.d.N_Activ keeps unrelated n+ Activ 1.21 um from the npn13G2's TRANS,
  which sits 0.90 um inside its box, so 0.31 um across the fingers and 0.13 um along them, where the nmos
  Activ sits 0.18 um inside its own box. Sal.d keeps 0.20 um from the rppd's SalBlock, which is the edge of
  its box across. pSD.d keeps the ptap1's pSD 0.18 um from n+ Activ, and pSD.j keeps any pSD 0.30 um from
  an nmos gate, which ends 0.18 um inside the box along the fingers.
- Two nmos that abut along their fingers pass DRC, because their GatPoly ends merge. That joins the two
  gates, so the tiler allows it for no pair.
- The switch piece (w = 40 um, l = 0.13 um, four fingers) gave the same limits against itself as the unit.
  Its edges are drawn like the unit's, Activ at the box across the fingers and GatPoly 0.18 um past the
  Activ along them, so the unit stands for both against the other kinds.

## How we measured

`pcells/nmos_spacing.py`, run by `klayout -zz`, writes one test cell for each pair, direction and gap. Each
cell holds one nmos from SG13_dev with its partner on both sides.

| device | parameters | bounding box |
|---|---|---|
| nmos, the mirror unit | w = 7.5 um, l = 1 um, ng = 1 | 1.68 um by 7.86 um |
| nmos, a switch piece | w = 40 um, l = 0.13 um, ng = 4 | 2.34 um by 10.36 um |
| npn13G2 | Nx = 10 | 23.35 um by 7.11 um |
| rppd | w = 1 um, l = 38 um, the DAC's reference when the study ran | 1.40 um by 39.22 um |
| ptap1 | w = l = 0.78 um | 0.84 um by 0.84 um |

- The kit's latch-up rule LU.b flags any nmos with no substrate tie within 20 um, so every cell without a
  ptap1 partner holds one more ptap1 3 um from the nmos, on a side that no partner faces.
- Each cell goes through the kit's `run_drc.py` with `--no_density --mp=1 --density_thr=2`, in 21 to 25 s,
  three at a time. The target prints the rules of the runner's "Violated rules are" line for each cell, or
  "clean". A cell whose log has no final count prints "no result" and fails the target.
- That line covers both of the runner's rule sets. The per-rule counts in the log come from the maximal set
  only, and they miss rules of the main set such as Act.b, which decides two of the limits here.

We ran the sweep first.

    GAPS="0 0.1 0.2 0.3 0.4 0.6 1.0" make study-nmos-spacing

| gap | nmos, x | nmos, y | npn13G2, x | npn13G2, y | rppd, x | rppd, y | ptap1, x | ptap1, y |
|---|---|---|---|---|---|---|---|---|
| 0 | Cnt.b, M1.b | clean | Act.b, Cnt.g1, npnG2.d.N_Activ | npnG2.d.N_Activ, pSD.j | Sal.d, Sal.e, pSD.d | pSD.j | Act.b, Cnt.g1 | Gat.d, pSD.j |
| 0.1 um | Act.b | Gat.b | npnG2.d.N_Activ, pSD.d | npnG2.d.N_Activ, pSD.j | Sal.d, Sal.e, pSD.d | pSD.j | Act.b, pSD.d | pSD.j |
| 0.2 um | Act.b | clean | npnG2.d.N_Activ | clean | clean | clean | clean | clean |
| 0.3 um | clean | clean | npnG2.d.N_Activ | clean | clean | clean | clean | clean |
| 0.4 um to 1.0 um | clean | clean | clean | clean | clean | clean | clean | clean |

The nmos columns held for the unit against the unit and for the switch piece against itself alike. Then we
ran the default gaps around each limit, 40 cells.

    make study-nmos-spacing

| pair and direction | abutment | 5 nm under the limit | at the limit | 2.0 um |
|---|---|---|---|---|
| nmos, x, 0.21 um | Cnt.b, M1.b | Act.b | clean | clean |
| nmos, y, 0.18 um | clean | Gat.b | clean | clean |
| npn13G2, x, 0.31 um | Act.b, Cnt.g1, npnG2.d.N_Activ | npnG2.d.N_Activ | clean | clean |
| npn13G2, y, 0.13 um | npnG2.d.N_Activ, pSD.j | npnG2.d.N_Activ | clean | clean |
| rppd, x, 0.20 um | Sal.d, Sal.e, pSD.d | Sal.d | clean | clean |
| rppd, y, 0.12 um | pSD.j | pSD.j | clean | clean |
| ptap1, x, 0.18 um | Act.b, Cnt.g1 | Act.b, pSD.d | clean | clean |
| ptap1, y, 0.12 um | Gat.d, pSD.j | pSD.j | clean | clean |

## Latch-up

LU.b asks for a pSD substrate tie within 20 um of every nmos. The deck grows each tie in steps of 0.5 um with
octagons and flags any nmos Activ that the grown shape does not touch. vga_dac keeps its taps at most 30 um
apart, so that every nmos has one within 15 um: seven under the VSS rail just below the unit row, 26 um
apart, and seven in the VSS bus under the switch row, about 21 um apart. The cargo test `every_nmos_has_a_tap_within_reach` holds every nmos to
20 um. LU.a, LU.c and LU.d concern NWell ties and abutted ties, which vga_dac does not draw.

## Not measured

- Diagonal neighbours, and nmos of other sizes. The tiler applies the same clearance to them by kind.
- Shapes that the tiler draws outside a device's box, such as the gate strap, which reaches 0.55 um past
  the Activ. The bounding-box rule does not cover them, and vga_dac keeps them clear with its own gaps.
