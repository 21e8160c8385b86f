use std::path::Path;

use anyhow::{anyhow, Result};
use tiler::{Layer, Nm, Point, Rect, Tile};

use super::bias::{Currents, Frame};
use super::dac::reference_ma_max;
use super::{find, metal_under, mirror_since, tail_ma};
use crate::netlist::{VGA_CELL, VGA_PORTS};
use crate::record::Record;

/// M1.e with a margin, for Metal1 wider than 0.3 um, and the core's own clearance to its tail plate.
const METAL1_WIDE_SPACE: Nm = 600;
const LABEL: Nm = 2000;

/// The reference riser's clearance to the outer column of vga_bias.
const RISER_GAP: Nm = 1000;

/// The nets that the benches probe inside the cells, with the flattened names that signoff gives them in vga.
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

/// The inner nets of vga that the core names as ports, labelled in the top cell by their own names.
pub const INNER: [&str; 2] = ["TAIL", "VCAS"];

/// vga_core above vga_dac with vga_bias on both sides of the core, all mirror-symmetric about x = 0 but for the
/// reference resistor and its riser. A Metal1 VSS bar between core and DAC joins both VSS trunks of the DAC,
/// the core's substrate tap and the lower ends of the bias networks, and a Metal2 strap carries the tail from
/// the DAC's TAIL bus up into the core's tail plate across it. A Metal2 feed along the top takes VDD from the
/// middle of the supply plate out to the bias networks and the riser.
pub fn draw(record: &Record, cells: &Path) -> Result<Tile> {
    let core = super::core::draw(record, cells)?;
    let dac = super::dac::draw(record, cells)?;
    let frame = Frame::of(&core)?;
    let bias = super::bias::beside(record, cells, &frame)?;
    let currents = Currents::new(record);
    let reference_ma = reference_ma_max(record);
    let tail_ma = tail_ma(record);
    let mut tile = Tile::new(VGA_CELL);
    let via_depth = tiler::via1_span(tiler::VIA1_MAX_ROWS);

    // CORE
    let core_labels = tile.merge(&core, "core.", Point::new(0, 0))?;
    let core_label = |text: &str| find(&core_labels, text, "vga_core");
    let plate = metal_under(&core, core_label("TAIL")?)?;
    let tap_pad = metal_under(&core, core_label("VSS")?)?;
    let supply = metal_under(&core, core_label("VDD")?)?;

    // BIAS
    let bias_labels = tile.merge(&bias, "bias.", Point::new(0, 0))?;
    let bias_side = |text: &str| -> Result<Rect> {
        let label = bias_labels
            .iter()
            .find(|label| label.text == text && label.rect.center().x < 0)
            .ok_or_else(|| anyhow!("vga_bias has no label {text} left of the core"))?;
        metal_under(&bias, label)
    };

    // VSS BAR
    // The bar's top meets the core's tap pad, which keeps the core's clearance to its tail plate. Each half
    // carries half the tail and the reference, and the return of one bias side.
    let vss_ma = (tail_ma + reference_ma) / 2.0 + currents.ground_ma();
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
    // The bar reaches the VSS strips of vga_bias where the core and its bias networks are wider than the DAC.
    let ground = bias_side("VSS")?;
    let bar_left = trunks.iter().map(|trunk| trunk.left).min().unwrap_or(0).min(ground.left);
    let bar_right = trunks.iter().map(|trunk| trunk.right).max().unwrap_or(0).max(-ground.left);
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
    // The right trunk is the mirror image of the left, and so are its cuts.
    let start = tile.shapes.len();
    let left_trunk = if trunks[0].left < trunks[1].left { trunks[0] } else { trunks[1] };
    let trunk = left_trunk.translate(Point::new(0, dac_y));
    if trunk.top < bar_top {
        tile.rect(Layer::Metal2, Rect::new(trunk.left, trunk.top, trunk.right, bar_top))?;
    }
    tile.via1_array(Rect::new(trunk.left, bar_bottom, trunk.right, bar_top), vss_ma)?;
    mirror_since(&mut tile, start);
    if ground.intersection(&bar).is_none() {
        return Err(anyhow!("the VSS strip {ground} of vga_bias misses the VSS bar {bar}"));
    }

    // TAIL STRAP
    let bus = metal_under(&tile, dac_label("TAIL")?)?;
    let strap = Rect::new(plate.left.max(bus.left), bus.bottom, plate.right.min(bus.right), plate.bottom + via_depth);
    tile.wire(Layer::Metal2, strap, strap.width(), tail_ma)?;
    tile.via1_array(Rect::new(strap.left, plate.bottom, strap.right, strap.top), tail_ma)?;

    // SUPPLY FEED
    // The feed leaves the supply plate through cuts under the VDD port only, so that the plate carries no more
    // than the loads. Both halves are drawn for the left one, which also carries the reference.
    let bias_supply = bias_side("VDD")?;
    let feed = Rect::new(bias_supply.left, supply.top - via_depth, -bias_supply.left, supply.top);
    tile.wire(Layer::Metal2, feed, feed.height(), reference_ma + currents.supply_ma())?;
    let middle_ma = reference_ma + 2.0 * currents.supply_ma();
    let columns = tiler::vias_for(middle_ma).div_ceil(tiler::VIA1_MAX_ROWS);
    let half = tiler::via1_span(columns) / 2;
    tile.via1_array(Rect::new(-half, feed.bottom, half, feed.top), middle_ma)?;
    let start = tile.shapes.len();
    let cuts = bias_supply.intersection(&feed).ok_or_else(|| anyhow!("the supply feed misses the VDD strip of vga_bias"))?;
    tile.via1_array(cuts, currents.supply_ma())?;
    mirror_since(&mut tile, start);

    // RISER TO THE REFERENCE
    // A Metal2 riser left of the bias networks takes VDD from the left end of the feed down to RREF. Where the
    // bias networks reach further out than RREF, a Metal2 link along the DAC's top edge takes it out past them.
    let reference_pin = metal_under(&tile, dac_label("VDD")?)?;
    let riser_width = tiler::wire_width(Layer::Metal2, reference_ma).max(reference_pin.width());
    let outer = bias.bbox().ok_or_else(|| anyhow!("vga_bias draws nothing"))?.left;
    let riser_left = reference_pin.left.min(outer - RISER_GAP - riser_width);
    let riser = Rect::new(riser_left, reference_pin.bottom, riser_left + riser_width, feed.top);
    tile.wire(Layer::Metal2, riser, riser.width(), reference_ma)?;
    let link = Rect::new(riser.left, reference_pin.bottom, reference_pin.right, reference_pin.top);
    tile.wire(Layer::Metal2, link, link.height(), reference_ma)?;
    tile.via1_array(reference_pin, reference_ma)?;
    let run = Rect::new(riser.left, feed.bottom, feed.left, feed.top);
    tile.wire(Layer::Metal2, run, run.height(), reference_ma)?;

    // INPUTS
    // Each input joint of vga_bias rises over the column of RIB, clear of every resistor, into the outer end
    // of its base strip.
    let base_ma = currents.base_ma;
    let start = tile.shapes.len();
    let joint = bias_side("INP")?;
    let column = tile.terminal(instance(&tile, "bias.RIB1")?, "B")?.rect;
    let strip = frame.input;
    let run = Rect::new(column.left, strip.bottom, strip.left, strip.top);
    tile.wire(Layer::Metal1, run, run.height(), base_ma)?;
    if joint.bottom <= strip.top {
        let rise = Rect::new(column.left, joint.bottom.min(strip.bottom), column.right, strip.top);
        tile.wire(Layer::Metal1, rise, rise.width(), base_ma)?;
    } else {
        // Where RIB ends above the strip, a Metal2 drop over its body takes the joint down to the run.
        let drop = Rect::new(column.left, strip.bottom, column.right, joint.top);
        tile.wire(Layer::Metal2, drop, drop.width(), base_ma)?;
        let upper = joint.intersection(&drop).ok_or_else(|| anyhow!("the input drop {drop} misses the joint {joint}"))?;
        tile.via1_array(upper, base_ma)?;
        tile.via1_array(Rect::new(column.left, strip.bottom, column.right, strip.top), base_ma)?;
    }

    // CASCODE BASE
    // A Metal2 bridge crosses RIT from the cascode joint to a Metal1 landing on the outer end of the cascode
    // base strip, over the column of RIB.
    let chain = bias_side("VCAS")?;
    let strip = frame.cascode;
    let landing = Rect::new(column.left, strip.bottom, strip.left, strip.top);
    tile.wire(Layer::Metal1, landing, landing.height(), base_ma)?;
    let bridge = Rect::new(chain.left, strip.bottom, column.right, strip.top);
    tile.wire(Layer::Metal2, bridge, bridge.height(), base_ma)?;
    for end in [chain, landing] {
        let cuts = end.intersection(&bridge).ok_or_else(|| anyhow!("the cascode bridge {bridge} misses {end}"))?;
        tile.via1_array(cuts, base_ma)?;
    }
    mirror_since(&mut tile, start);

    // PORTS
    for port in VGA_PORTS {
        match port {
            "VSS" => tile.port(Layer::Metal1, port, centred(Point::new(0, tiler::rules::snap_down(bar.center().y)))),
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
    for net in INNER {
        let label = core_label(net)?;
        tile.net_label(label.layer, net, label.rect);
    }
    for (cell, net, flattened) in PROBED {
        let label = if cell == "core" { core_label(net)? } else { dac_label(net)? };
        tile.net_label(label.layer, flattened, label.rect);
    }

    Ok(tile)
}

fn instance(tile: &Tile, name: &str) -> Result<usize> {
    tile.instances
        .iter()
        .position(|instance| instance.name == name)
        .ok_or_else(|| anyhow!("{} has no instance {name}", tile.name))
}

fn centred(at: Point) -> Rect {
    Rect::new(at.x - LABEL / 2, at.y - LABEL / 2, at.x + LABEL / 2, at.y + LABEL / 2)
}
