import os

import pya

OUT = os.environ.get("OUT", "build/study/tap_spacing")
TAP_UM = float(os.environ.get("TAP_UM", "0.78"))

DEVICES = {
    "npn": ("npn13G2", {"Nx": 10}),
    "rppd": ("rppd", {"w": "45u", "l": "0.5u"}),
}

# Gaps in um for taps along each edge, on the 5 nm grid around every limit that the first sweep found, and
# one far off as the clean reference. The corner cells put one tap across each end of the edge, half past it.
# GAPS="0 0.1 0.2" in the environment replaces the edge lists and leaves out the corner cells, for a sweep.
GAPS = {
    ("npn", "x", "edge"): [0.0, 0.005, 0.305, 0.31, 2.0],
    ("npn", "y", "edge"): [0.0, 0.005, 0.305, 0.31, 2.0],
    ("npn", "x", "corner"): [0.0, 0.305, 0.31],
    ("npn", "y", "corner"): [0.0, 0.305, 0.31],
    ("rppd", "x", "edge"): [0.0, 0.305, 0.31, 2.0],
    ("rppd", "y", "edge"): [0.0, 0.305, 0.31, 2.0],
    ("rppd", "x", "corner"): [0.305, 0.31],
    ("rppd", "y", "corner"): [0.305, 0.31],
}

# Pitch of the taps along one edge, which keeps them well clear of any rule between two taps.
TAP_PITCH_UM = 2.0


def nm(value):
    return int(round(value * 1000))


def positions(start, end, size, placement):
    if placement == "corner":
        return [start - size // 2, end - size // 2]
    span = end - start - size
    if span < 0:
        return [start + span // 2]
    count = span // nm(TAP_PITCH_UM) + 1
    if count == 1:
        return [start + span // 2]
    return [start + span * index // (count - 1) for index in range(count)]


# ONE TEST CELL
def write(name, device_key, direction, placement, gap):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    pcell, params = DEVICES[device_key]
    device = layout.create_cell(pcell, "SG13_dev", params)
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{TAP_UM:g}u", "l": f"{TAP_UM:g}u"})
    if device is None or tap is None:
        raise SystemExit(f"SG13_dev has no PCell {pcell} or ptap1")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))

    box = device.bbox()
    tap_box = tap.bbox()
    size = tap_box.width()
    places = []
    if direction == "x":
        for y in positions(box.bottom, box.top, size, placement):
            places.append((box.left - nm(gap) - size, y))
            places.append((box.right + nm(gap), y))
    elif direction == "y":
        for x in positions(box.left, box.right, size, placement):
            places.append((x, box.bottom - nm(gap) - size))
            places.append((x, box.top + nm(gap)))
    for x, y in places:
        top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(x - tap_box.left, y - tap_box.bottom)))

    layout.write(os.path.join(OUT, f"{name}.gds"))
    print(f"{name}: {pcell} {box}, {len(places)} ptap1 {tap_box} at {gap:.3f} um")


# ALL CELLS
def main():
    os.makedirs(OUT, exist_ok=True)
    override = os.environ.get("GAPS")
    for (device_key, direction, placement), gaps in GAPS.items():
        if override:
            if placement != "edge":
                continue
            gaps = [float(text) for text in override.split()]
        for gap in gaps:
            name = f"{device_key}_{direction}_{placement}_{nm(gap):04d}nm"
            write(name, device_key, direction, placement, gap)


main()
