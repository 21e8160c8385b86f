# Tap spacing

vga_core ties its substrate to VSS through one ptap1 of 0.78 um, the record's `substrate.tap_um`. The tiler
places it among the npn13G2 and rppd cells and refuses any placement closer than the kit's DRC allows for
that pair of device kinds. Until now the tap had no measured clearance, and the largest measured rule
(0.42 um, rppd to rppd) stood in. We measured the clearance of the ptap1 to both devices with the kit's
KLayout DRC.

## Results

Gaps are between bounding boxes, as the tiler measures them. The bounding box of each of the three cells
is its pSD or EXTBlock, so the gap is also the distance that the failing rules measure.

| pair | direction | abutment | smallest legal gap | rule that fails at 0.305 um |
|---|---|---|---|---|
| ptap1 and npn13G2 | x | legal | 0.31 um | pSD.b |
| ptap1 and npn13G2 | y | legal | 0.31 um | pSD.b |
| ptap1 and rppd | x | fails EXTB.c, pSD.b, Sal.d and Sal.e | 0.31 um | EXTB.c |
| ptap1 and rppd | y | fails EXTB.c | 0.31 um | pSD.b |

The tiler now takes abutment or 0.31 um for the ptap1 beside an npn13G2, and 0.31 um beside an rppd.

- pSD.b is the pSD space of 0.31 um and EXTB.c the EXTBlock space to pSD of 0.31 um. Both come from the
  deck's maximal rule set, which the runner runs after its main set by default. The main set found nothing
  in any cell.
- Beside an npn13G2 every gap from 0.005 um to 0.305 um fails pSD.b, so the tap either abuts or keeps
  0.31 um.
- At the ends of the rppd, taps placed across the corners passed at 0.305 um, and only the centred tap
  failed EXTB.c. The tiler's rule holds for the worst place.

## How we measured

`pcells/tap_spacing.py`, run by `klayout -zz`, writes one test cell for each device, direction and gap.
Each cell holds one device from SG13_dev and ptap1 cells of 0.78 um on both sides of it.

| device | parameters | bounding box |
|---|---|---|
| npn13G2 | Nx = 10 | 23.35 um by 7.11 um |
| rppd | w = 45 um, l = 0.5 um | 45.40 um by 1.72 um |
| ptap1 | w = l = 0.78 um | 0.84 um by 0.84 um |

- In an edge cell the taps sit at a pitch of at least 2 um along both edges, the first and last flush
  with the ends of the edge. The rppd's ends are 1.72 um long, so they hold one centred tap each.
- In a corner cell one tap sits across each end of both edges, half past the corner.
- Each cell goes through the kit's `run_drc.py` with `--no_density --mp=1 --density_thr=2`, one run at a
  time, in about 25 s. The target prints the rules with errors in each cell, or "clean". A cell whose
  log has no final count prints "no result" and fails the target.

We ran the sweep first, on the edge cells only.

    GAPS="0 0.1 0.2 0.3 0.4 0.5 0.6 1.0" make study-tap-spacing

| gap | npn13G2, x | npn13G2, y | rppd, x | rppd, y |
|---|---|---|---|---|
| 0 | clean | clean | EXTB.c, pSD.b, Sal.d, Sal.e | EXTB.c |
| 0.1 um | pSD.b | pSD.b | EXTB.c, pSD.b, Sal.d | pSD.b |
| 0.2 um | pSD.b | pSD.b | EXTB.c, pSD.b | pSD.b |
| 0.3 um | pSD.b | pSD.b | EXTB.c | pSD.b |
| 0.4 um to 1.0 um | clean | clean | clean | clean |

Then we ran the default gaps around each limit, 28 cells.

    make study-tap-spacing

| cell and gap | npn13G2, x | npn13G2, y | rppd, x | rppd, y |
|---|---|---|---|---|
| edge, 0 | clean | clean | EXTB.c, pSD.b, Sal.d, Sal.e | EXTB.c |
| edge, 0.005 um | pSD.b | pSD.b | not run | not run |
| edge, 0.305 um | pSD.b | pSD.b | EXTB.c | pSD.b |
| edge, 0.31 um | clean | clean | clean | clean |
| edge, 2.0 um | clean | clean | clean | clean |
| corner, 0 | clean | clean | not run | not run |
| corner, 0.305 um | pSD.b | pSD.b | clean | pSD.b |
| corner, 0.31 um | clean | clean | clean | clean |

## Not measured

- ptap1 beside ptap1. A cell has one tap, so the 0.42 um stand-in stays for that pair.
- Diagonal neighbours, other rppd sizes such as the load's, and npn13G2 at other Nx. The tiler applies the
  same clearance to them by device kind.
