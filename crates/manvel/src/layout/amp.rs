use std::path::Path;

use anyhow::{anyhow, Result};
use tiler::{Label, Layer, Nm, Point, Rect, Tile};

use crate::netlist::{AMP_CELL, AMP_PORTS};
use crate::record::{Record, TAIL_MAX_MA};

/// Clearance between the core's bottom and the DAC's top, above the 0.6 um that wide Metal1 needs.
const JOIN_GAP: Nm = 1000;
const WIDE_SPACE: Nm = 600;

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

/// vga_core above vga_dac, both mirror-symmetric about x = 0. The core's tail plate drops onto the DAC's
/// TAIL bus on both sides of the core's substrate tap.
pub fn draw(record: &Record, cells: &Path) -> Result<Tile> {
    let core = super::core::draw(record, cells)?;
    let dac = super::dac::draw(record, cells)?;
    let mut tile = Tile::new(AMP_CELL);

    // PLACEMENT
    let core_box = core.bbox().ok_or_else(|| anyhow!("vga_core is empty"))?;
    let dac_box = dac.bbox().ok_or_else(|| anyhow!("vga_dac is empty"))?;
    let core_labels = tile.merge(&core, "core.", Point::new(0, 0))?;
    let dac_y = core_box.bottom - JOIN_GAP - dac_box.top;
    let dac_labels = tile.merge(&dac, "dac.", Point::new(0, dac_y))?;
    let core_label = |text: &str| find(&core_labels, text, "vga_core");
    let dac_label = |text: &str| find(&dac_labels, text, "vga_dac");

    // TAIL JOIN
    let plate = metal_under(&tile, core_label("TAIL")?)?;
    let bus = metal_under(&tile, dac_label("TAIL")?)?;
    let tap_pad = metal_under(&tile, core_label("VSS")?)?;
    let inner = tap_pad.right + WIDE_SPACE;
    let outer = plate.right.min(bus.right);
    let strap = Rect::new(inner, bus.top - bus.height().min(plate.bottom - bus.top), outer, plate.bottom);
    tile.wire(Layer::Metal1, strap, strap.width(), TAIL_MAX_MA / 2.0)?;
    tile.wire(Layer::Metal1, strap.mirror_y(), strap.width(), TAIL_MAX_MA / 2.0)?;

    // PORTS
    for port in AMP_PORTS {
        let label = match port {
            "D0" | "D1" | "D2" | "D3" | "D4" | "D5" | "VSS" => dac_label(port)?,
            _ => core_label(port)?,
        };
        tile.port(label.layer, port, label.rect);
    }

    // PROBED NETS
    tile.net_label(Layer::Metal1, "TAIL", core_label("TAIL")?.rect);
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

#[allow(dead_code)]
fn centre() -> Point {
    Point::new(0, 0)
}
