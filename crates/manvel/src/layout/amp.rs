use std::path::Path;

use anyhow::{anyhow, Result};
use tiler::{Label, Layer, Nm, Point, Rect, Tile};

use super::dac::reference_ma_max;
use crate::netlist::{VGA_CELL, VGA_PORTS};
use crate::record::{Record, TAIL_MAX_MA};

/// M1.e with a margin, for Metal1 wider than 0.3 um, and the core's own clearance to its tail plate.
const METAL1_WIDE_SPACE: Nm = 600;
const LABEL: Nm = 2000;

/// The nets that the benches probe inside the two cells, with the flattened names that signoff gives
/// them in vga_amp.
pub const PROBED: [(&str, &str, &str); 10] = [
    ("core", "C1", "xcore_c1"),
    ("core", "C2", "xcore_c2"),
    ("core", "E1", "xcore_e1"),
    ("core", "E2", "xcore_e2"),
    ("dac", "GATE", "xdac_gate"),
    ("dac", "S1", "xdac_s1"),
    ("dac", "S2", "xdac_s2"),
    ("dac", "S3", "xdac_s3"),
    ("dac", "S4", "xdac_s4"),
    ("dac", "S5", "xdac_s5"),
];

/// vga_core above vga_dac, both mirror-symmetric about x = 0 but for the reference resistor. A Metal1 VSS
/// bar between them joins both VSS trunks of the DAC and the core's substrate tap, and a Metal2 strap
/// carries the tail from the DAC's TAIL bus up into the core's tail plate across it.
pub fn draw(record: &Record, cells: &Path) -> Result<Tile> {
    let core = super::core::draw(record, cells)?;
    let dac = super::dac::draw(record, cells)?;
    let mut tile = Tile::new(VGA_CELL);
    let vss_ma = (TAIL_MAX_MA + reference_ma_max(record)) / 2.0;
    let via_depth = tiler::via1_span(tiler::VIA1_MAX_ROWS);

    // CORE
    let core_labels = tile.merge(&core, "core.", Point::new(0, 0))?;
    let core_label = |text: &str| find(&core_labels, text, "vga_core");
    let plate = metal_under(&core, core_label("TAIL")?)?;
    let tap_pad = metal_under(&core, core_label("VSS")?)?;
    let supply = metal_under(&core, core_label("VDD")?)?;

    // VSS BAR
    // The bar's top meets the core's tap pad, which keeps the core's clearance to its tail plate.
    let bar_top = tap_pad.top;
    let bar_bottom = bar_top - tiler::wire_width(Layer::Metal1, vss_ma);

    // DAC
    // The DAC sits so that the bar clears its highest Metal1 below the bar, and its VSS trunks reach up
    // into the bar.
    let trunks: Vec<Rect> = dac
        .labels
        .iter()
        .filter(|label| label.text == "VSS")
        .map(|label| metal_under(&dac, label))
        .collect::<Result<_>>()?;
    if trunks.len() != 2 {
        return Err(anyhow!("vga_dac has {} VSS pins, the join expects two", trunks.len()));
    }
    let bar_left = trunks.iter().map(|trunk| trunk.left).min().unwrap_or(0);
    let bar_right = trunks.iter().map(|trunk| trunk.right).max().unwrap_or(0);
    let below_bar = dac
        .shapes
        .iter()
        .filter(|(layer, rect)| *layer == Layer::Metal1 && rect.left < bar_right && rect.right > bar_left)
        .map(|(_, rect)| rect.top)
        .max()
        .ok_or_else(|| anyhow!("vga_dac draws no Metal1 under the VSS bar"))?;
    let dac_y = bar_bottom - METAL1_WIDE_SPACE - below_bar;
    let dac_labels = tile.merge(&dac, "dac.", Point::new(0, dac_y))?;
    let dac_label = |text: &str| find(&dac_labels, text, "vga_dac");

    let bar = Rect::new(bar_left, bar_bottom, bar_right, bar_top);
    tile.wire(Layer::Metal1, bar, bar.height(), vss_ma)?;
    for trunk in &trunks {
        let trunk = trunk.translate(Point::new(0, dac_y));
        if trunk.top < bar_top {
            tile.rect(Layer::Metal2, Rect::new(trunk.left, trunk.top, trunk.right, bar_top))?;
        }
        tile.via1_array(Rect::new(trunk.left, bar_bottom, trunk.right, bar_top), vss_ma)?;
    }

    // TAIL STRAP
    let bus = metal_under(&tile, dac_label("TAIL")?)?;
    let strap = Rect::new(plate.left.max(bus.left), bus.bottom, plate.right.min(bus.right), plate.bottom + via_depth);
    tile.wire(Layer::Metal2, strap, strap.width(), TAIL_MAX_MA)?;
    tile.via1_array(Rect::new(strap.left, plate.bottom, strap.right, strap.top), TAIL_MAX_MA)?;

    // SUPPLY TO THE REFERENCE
    // A Metal2 riser outside the core takes VDD from the left end of the supply plate down to RREF.
    let reference_ma = reference_ma_max(record);
    let reference_pin = metal_under(&tile, dac_label("VDD")?)?;
    let riser_width = tiler::wire_width(Layer::Metal2, reference_ma).max(reference_pin.width());
    let riser = Rect::new(reference_pin.left, reference_pin.bottom, reference_pin.left + riser_width, supply.top);
    tile.wire(Layer::Metal2, riser, riser.width(), reference_ma)?;
    tile.via1_array(reference_pin, reference_ma)?;
    let run = Rect::new(riser.left, supply.top - via_depth, supply.left + via_depth, supply.top);
    tile.wire(Layer::Metal2, run, run.height(), reference_ma)?;
    tile.via1_array(Rect::new(supply.left, run.bottom, run.right, run.top), reference_ma)?;

    // PORTS
    for port in VGA_PORTS {
        match port {
            "VSS" => tile.port(Layer::Metal1, port, centred(Point::new(0, bar.center().y))),
            "D0" | "D1" | "D2" | "D3" | "D4" | "D5" => {
                let label = dac_label(port)?;
                tile.port(label.layer, port, label.rect);
            }
            _ => {
                let label = core_label(port)?;
                tile.port(label.layer, port, label.rect);
            }
        }
    }

    // PROBED NETS
    let tail = core_label("TAIL")?;
    tile.net_label(tail.layer, "TAIL", tail.rect);
    for (cell, net, flattened) in PROBED {
        let label = if cell == "core" { core_label(net)? } else { dac_label(net)? };
        tile.net_label(label.layer, flattened, label.rect);
    }

    Ok(tile)
}

fn find<'a>(labels: &'a [Label], text: &str, cell: &str) -> Result<&'a Label> {
    labels
        .iter()
        .find(|label| label.text == text)
        .ok_or_else(|| anyhow!("{cell} has no label {text}"))
}

/// The widest shape on the label's layer under the label's text point.
fn metal_under(tile: &Tile, label: &Label) -> Result<Rect> {
    let at = label.rect.center();
    tile.shapes
        .iter()
        .filter(|(layer, rect)| *layer == label.layer && rect.contains(at))
        .map(|(_, rect)| *rect)
        .max_by_key(|rect| rect.width())
        .ok_or_else(|| anyhow!("no {:?} under the label {} at {at:?}", label.layer, label.text))
}

fn centred(at: Point) -> Rect {
    Rect::new(at.x - LABEL / 2, at.y - LABEL / 2, at.x + LABEL / 2, at.y + LABEL / 2)
}
