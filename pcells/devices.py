import json
import os
import sys
import tomllib

import pya

# RECORD may name several records, separated by spaces, whose cells all go to OUT.
RECORD = os.environ.get("RECORD", "designs/vga.toml")
OUT = os.environ.get("OUT", "build/cells")

PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2)}
DRAWN_LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0)}

# The steps of the DAC's unary legs, as LEG_STEPS in crates/manvel/src/record.rs.
LEG_STEPS = (3, 2, 2, 3, 8)


# A size is named to a millionth with no trailing zeros, as view_name in crates/manvel/src/layout does, so
# that a width such as 1.5 x 32.82 um, 49.230000000000004 in binary, names the same cell on both sides.
def size_name(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def um(value):
    return f"{value:g}u"


# DEVICE LIST
def devices(record):
    cells = []
    for group in ("input_pair", "cascode"):
        nx = record[group]["nx"]
        cells.append((f"npn13G2_nx{nx}", "npn13G2", {"Nx": nx}))
    for group in ("degeneration", "load"):
        w = record[group]["w_um"]
        l = record[group]["l_um"]
        cells.append((f"rppd_w{size_name(w)}_l{size_name(l)}", "rppd", {"w": um(w), "l": um(l)}))
    tap = record["substrate"]["tap_um"]
    cells.append((f"ptap1_w{size_name(tap)}", "ptap1", {"w": um(tap), "l": um(tap)}))
    cells.extend(dac_devices(record["dac"]))
    cells.extend(bias_devices(record["bias"]))
    unique = {}
    for name, pcell, params in cells:
        unique[name] = (pcell, params)
    return unique


def nmos_cell(w, l, ng):
    name = f"nmos_w{size_name(w)}_l{size_name(l)}_ng{ng}"
    return (name, "nmos", {"w": um(w), "l": um(l), "ng": ng})


# The mirror unit, the reference resistor, and one piece of each switch size. The layout splits a switch with an
# even finger count into two mirror halves, so such a switch is written at half its width and fingers.
def dac_devices(dac):
    cells = [nmos_cell(dac["unit_w_um"], dac["unit_l_um"], dac["unit_ng"])]
    w = dac["reference_w_um"]
    l = dac["reference_l_um"]
    cells.append((f"rppd_w{size_name(w)}_l{size_name(l)}", "rppd", {"w": um(w), "l": um(l)}))
    for steps in LEG_STEPS:
        width = steps * dac["switch_w_um_per_step"]
        fingers = steps * dac["switch_fingers_per_step"]
        pieces = 2 if fingers % 2 == 0 else 1
        cells.append(nmos_cell(width / pieces, dac["switch_l_um"], fingers // pieces))
    return cells


def bias_devices(bias):
    w = bias["w_um"]
    cells = []
    for key in ("cascode_top_l_um", "cascode_bottom_l_um", "input_top_l_um", "input_bottom_l_um"):
        l = bias[key]
        cells.append((f"rppd_w{size_name(w)}_l{size_name(l)}", "rppd", {"w": um(w), "l": um(l)}))
    return cells


# TERMINALS
def boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = pya.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox() for polygon in region.each()]


def box_list(box):
    return [box.left, box.bottom, box.right, box.top]


def terminals(layout, cell, pcell):
    metal1 = boxes(layout, cell, PIN_LAYERS["Metal1"])
    metal2 = boxes(layout, cell, PIN_LAYERS["Metal2"])
    if pcell == "npn13G2":
        if len(metal1) != 2 or len(metal2) != 1:
            raise SystemExit(f"npn13G2: expected two Metal1 pins and one Metal2 pin, found {len(metal1)} and {len(metal2)}")
        base, collector = sorted(metal1, key=lambda box: box.bottom)
        return {"C": ("Metal1", collector), "B": ("Metal1", base), "E": ("Metal2", metal2[0])}
    if pcell == "rppd":
        if len(metal1) != 2:
            raise SystemExit(f"rppd: expected two Metal1 pins, found {len(metal1)}")
        first, second = sorted(metal1, key=lambda box: (box.bottom, box.left))
        return {"A": ("Metal1", first), "B": ("Metal1", second)}
    if pcell == "ptap1":
        if len(metal1) != 1:
            raise SystemExit(f"ptap1: expected one Metal1 pin, found {len(metal1)}")
        return {"T": ("Metal1", metal1[0])}
    if pcell == "nmos":
        return nmos_terminals(layout, cell)
    raise SystemExit(f"no terminal rule for {pcell}")


# The PCell pins only its first gate, source and drain, so the view takes the drawn shapes: the active box,
# every gate finger, and every stripe, which alternate from source at the left.
def nmos_terminals(layout, cell):
    active = boxes(layout, cell, DRAWN_LAYERS["Activ"])
    gates = sorted(boxes(layout, cell, DRAWN_LAYERS["GatPoly"]), key=lambda box: box.left)
    stripes = sorted(boxes(layout, cell, DRAWN_LAYERS["Metal1"]), key=lambda box: box.left)
    if len(active) != 1 or len(stripes) != len(gates) + 1:
        raise SystemExit(f"nmos: expected one active box and a stripe each side of {len(gates)} gates, found {len(active)} and {len(stripes)}")
    found = {"active": ("Activ", active[0])}
    for index, gate in enumerate(gates):
        found[f"G{index + 1}"] = ("GatPoly", gate)
    for index, stripe in enumerate(stripes):
        kind = "S" if index % 2 == 0 else "D"
        found[f"{kind}{index // 2 + 1}"] = ("Metal1", stripe)
    return found


# WRITE CELLS
def main():
    cells = {}
    for path in RECORD.split():
        with open(path, "rb") as handle:
            cells.update(devices(tomllib.load(handle)))
    os.makedirs(OUT, exist_ok=True)

    for name, (pcell, params) in cells.items():
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        device = layout.create_cell(pcell, "SG13_dev", params)
        if device is None:
            raise SystemExit(f"SG13_dev has no PCell {pcell}")
        top = layout.create_cell(name)
        top.copy_tree(device)
        layout.delete_cell(device.cell_index())
        layout.cleanup()

        view = {
            "name": name,
            "pcell": pcell,
            "params": {key: str(value) for key, value in params.items()},
            "dbu_nm": round(layout.dbu * 1000),
            "bbox": box_list(top.bbox()),
            "terminals": {
                terminal: {"layer": layer, "box": box_list(box)}
                for terminal, (layer, box) in terminals(layout, top, pcell).items()
            },
        }
        layout.write(os.path.join(OUT, f"{name}.gds"))
        with open(os.path.join(OUT, f"{name}.json"), "w") as handle:
            json.dump(view, handle, indent=1)
        print(f"{name}: {view['bbox']}")


main()
