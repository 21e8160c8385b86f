import os

import pya

OUT = os.environ.get("OUT", "build/study/nmos_spacing")

# The DAC's mirror unit, and a switch piece with 10 um fingers at the shortest gate.
NMOS = {
    "unit": {"w": "7.5u", "l": "1u", "ng": 1},
    "switch": {"w": "40u", "l": "0.13u", "ng": 4},
}
PARTNERS = {
    "unit": ("nmos", NMOS["unit"]),
    "switch": ("nmos", NMOS["switch"]),
    "npn": ("npn13G2", {"Nx": 10}),
    "rppd": ("rppd", {"w": "1u", "l": "38u"}),
    "ptap": ("ptap1", {"w": "0.78u", "l": "0.78u"}),
}

# Each case puts the partner on both sides of one nmos, at one gap between bounding boxes. The lists sit on the
# 5 nm grid around every limit that the first sweep found, with abutment and one gap far off as references.
# GAPS="0 0.1 0.2" in the environment replaces every list, for a sweep.
GAPS = {
    ("unit", "unit", "x"): [0.0, 0.205, 0.21, 2.0],
    ("unit", "unit", "y"): [0.0, 0.175, 0.18, 2.0],
    ("switch", "switch", "x"): [0.0, 0.205, 0.21, 2.0],
    ("switch", "switch", "y"): [0.0, 0.175, 0.18, 2.0],
    ("unit", "npn", "x"): [0.0, 0.305, 0.31, 2.0],
    ("unit", "npn", "y"): [0.0, 0.125, 0.13, 2.0],
    ("unit", "rppd", "x"): [0.0, 0.195, 0.2, 2.0],
    ("unit", "rppd", "y"): [0.0, 0.115, 0.12, 2.0],
    ("unit", "ptap", "x"): [0.0, 0.175, 0.18, 2.0],
    ("unit", "ptap", "y"): [0.0, 0.115, 0.12, 2.0],
}

# A ptap1 this far from the nmos keeps every cell within the kit's 20 um latch-up reach (LU.b) without
# coming near the gap under test.
TIE_GAP_UM = 3.0


def nm(value):
    return int(round(value * 1000))


def make(layout, pcell, params):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"SG13_dev has no PCell {pcell}")
    return cell


def insert(top, cell, x, y):
    box = cell.bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x - box.left, y - box.bottom)))


# ONE TEST CELL
def write(name, nmos_key, partner_key, direction, gap):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = make(layout, "nmos", NMOS[nmos_key])
    partner = make(layout, *PARTNERS[partner_key])
    tie = make(layout, "ptap1", {"w": "0.78u", "l": "0.78u"})
    top = layout.create_cell(name)

    box = device.bbox()
    other = partner.bbox()
    insert(top, device, 0, 0)
    if direction == "x":
        y = (box.height() - other.height()) // 2
        insert(top, partner, -nm(gap) - other.width(), y)
        insert(top, partner, box.width() + nm(gap), y)
    else:
        x = (box.width() - other.width()) // 2
        insert(top, partner, x, -nm(gap) - other.height())
        insert(top, partner, x, box.height() + nm(gap))

    # the latch-up tie sits on a side that no partner faces
    if partner_key != "ptap":
        size = tie.bbox()
        if direction == "x":
            insert(top, tie, (box.width() - size.width()) // 2, -nm(TIE_GAP_UM) - size.height())
        else:
            insert(top, tie, box.width() + nm(TIE_GAP_UM), (box.height() - size.height()) // 2)

    layout.write(os.path.join(OUT, f"{name}.gds"))
    print(f"{name}: nmos {box}, {partner_key} {other} at {gap:.3f} um")


# ALL CELLS
def main():
    os.makedirs(OUT, exist_ok=True)
    override = os.environ.get("GAPS")
    for (nmos_key, partner_key, direction), gaps in GAPS.items():
        if override:
            gaps = [float(text) for text in override.split()]
        for gap in gaps:
            name = f"{nmos_key}_{partner_key}_{direction}_{nm(gap):04d}nm"
            write(name, nmos_key, partner_key, direction, gap)


main()
