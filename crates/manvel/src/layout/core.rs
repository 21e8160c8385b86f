use std::path::Path;

use anyhow::Result;
use tiler::{DeviceView, Layer, Nm, Orientation, Point, Rect, Tile};

use super::{side_ma, view_name};
use crate::kit;
use crate::record::Record;

/// Gap between the two halves, and between device rows.
const CENTRE_GAP: Nm = 1000;
const ROW_GAP: Nm = 310;

/// Base current is taken as a fiftieth of the collector current, against a beta of 400 to 560 in the kit.
pub const BETA_FLOOR: f64 = 50.0;

/// Metal1 clearance to a plate over 10 um wide (M1.f is 0.6 um).
const WIDE_SPACE: Nm = 600;
const STRIP_SPACE: Nm = 500;
const STRIP_DEPTH: Nm = 540;
const LABEL: Nm = 2000;
const MARKER: Nm = 400;

/// Metal1 30 um wide both ways needs a slit (Slt.c.M1), so a deeper plate is drawn as bars of at most 29.9 um
/// with a slit of WIDE_SPACE between them. The slit is open for SLIT every RIB_PITCH and the ribs between fill
/// the rest, so that the bars carry the current as one plate. The hand-written record's plate of 29.82 um passes
/// the kit's DRC whole.
const PLATE_MAX: Nm = 29_900;
const SLIT: Nm = 2000;
const RIB_PITCH: Nm = 10_000;

/// Draws vga_core, mirror-symmetric about x = 0: input pair, cascodes above, loads at the top, degeneration
/// and the tail plate below, the substrate tap at the bottom. Every wire is sized for the record's largest tail
/// at the fast corner.
pub fn draw(record: &Record, cells: &Path) -> Result<Tile> {
    let mut tile = Tile::new(&record.cell);

    let input_name = view_name("npn13G2", &[("nx", record.input_pair.nx as f64)]);
    let cascode_name = view_name("npn13G2", &[("nx", record.cascode.nx as f64)]);
    let re_name = view_name("rppd", &[("w", record.degeneration.w_um), ("l", record.degeneration.l_um)]);
    let rl_name = view_name("rppd", &[("w", record.load.w_um), ("l", record.load.l_um)]);
    let tap_name = view_name("ptap1", &[("w", record.substrate.tap_um)]);
    let input = tile.add_view(DeviceView::load(cells, &input_name)?);
    let cascode = tile.add_view(DeviceView::load(cells, &cascode_name)?);
    let re = tile.add_view(DeviceView::load(cells, &re_name)?);
    let rl = tile.add_view(DeviceView::load(cells, &rl_name)?);
    let tap = tile.add_view(DeviceView::load(cells, &tap_name)?);

    let side_ma = side_ma(record);
    let base_ma = side_ma / BETA_FLOOR;
    let via_depth = tiler::via1_span(tiler::VIA1_MAX_ROWS);

    // DEVICE ROWS
    let input_row = place_row(&mut tile, input, ["Q1", "Q2"], record.input_pair.parallel, 0)?;
    let input_box = tile.views[input].bbox;
    let cascode_box = tile.views[cascode].bbox;
    let cascode_y = input_box.top + ROW_GAP - cascode_box.bottom;
    let cascode_row = place_row(&mut tile, cascode, ["Q3", "Q4"], record.cascode.parallel, cascode_y)?;

    // Each Re sits centred under its pair, so that the emitter current runs straight down.
    let re_box = tile.views[re].bbox;
    let re_y = input_box.bottom - ROW_GAP - re_box.top;
    let input_span = tile.bbox_of(&tile.instances[input_row.left[0]])
        .union(&tile.bbox_of(&tile.instances[*input_row.left.last().unwrap()]));
    let re_x = (input_span.center().x - re_box.center().x).min(-CENTRE_GAP / 2 - re_box.right);
    let re_left = tile.place("RE1", re, Point::new(re_x, re_y), Orientation::R0)?;
    tile.place("RE2", re, Point::new(-re_x, re_y), Orientation::MirrorY)?;

    // the load sits high enough above the cascodes for the OUTN plate to carry half a side sideways
    let rl_box = tile.views[rl].bbox;
    let rl_bottom = tile.views[rl].terminals["A"].rect;
    let cascode_collector = tile.terminal(cascode_row.left[0], "C")?.rect;
    let plate_needed = tiler::wire_width(Layer::Metal1, side_ma / 2.0);
    let rl_y = (cascode_collector.bottom + plate_needed - rl_bottom.top)
        .max(cascode_y + cascode_box.top + ROW_GAP - rl_box.bottom);
    let pair_span = tile.bbox_of(&tile.instances[cascode_row.left[0]])
        .union(&tile.bbox_of(&tile.instances[*cascode_row.left.last().unwrap()]));
    let rl_x = pair_span.center().x - rl_box.center().x;
    let rl_left = tile.place("RL1", rl, Point::new(rl_x, rl_y), Orientation::R0)?;
    tile.place("RL2", rl, Point::new(-rl_x, rl_y), Orientation::MirrorY)?;

    // INPUT BASES
    let base = span(&tile, &input_row.left, "B")?;
    let inp = Rect::new(base.left, base.bottom - STRIP_DEPTH, base.right, base.top);
    tile.wire(Layer::Metal1, inp, inp.height(), base_ma)?;
    tile.wire(Layer::Metal1, inp.mirror_y(), inp.height(), base_ma)?;
    tile.port(Layer::Metal1, "INP", Rect::new(inp.left, inp.bottom, inp.left + LABEL, inp.top));
    tile.port(Layer::Metal1, "INN", Rect::new(inp.left, inp.bottom, inp.left + LABEL, inp.top).mirror_y());

    // EMITTERS TO DEGENERATION
    // The Metal1 landing covers the whole Re terminal and holds Via1 rows along all of it, so that the PCell's
    // 0.3 um strip carries no current along its length.
    let emitter = span(&tile, &input_row.left, "E")?;
    let re_top = tile.terminal(re_left, "B")?.rect;
    let landing = Rect::new(re_top.left, re_top.bottom, re_top.right, re_top.bottom + via_depth);
    tile.wire(Layer::Metal1, landing, landing.width(), side_ma)?;
    tile.wire(Layer::Metal1, landing.mirror_y(), landing.width(), side_ma)?;
    tile.via1_array(landing, side_ma)?;
    tile.via1_array(landing.mirror_y(), side_ma)?;
    let e1 = Rect::new(emitter.left.min(landing.left), landing.bottom, emitter.right.max(landing.right), emitter.top);
    tile.wire(Layer::Metal2, e1, e1.width(), side_ma)?;
    tile.wire(Layer::Metal2, e1.mirror_y(), e1.width(), side_ma)?;

    // Magic hangs the net's resistance from its label, so the label sits where the emitters are centred.
    let e1_label = marker(emitter.center());
    tile.net_label(Layer::Metal2, "E1", e1_label);
    tile.net_label(Layer::Metal2, "E2", e1_label.mirror_y());

    // TAIL PLATE
    let re_bottom = tile.terminal(re_left, "A")?.rect;
    // The differential current crosses the tail plate from one Re to the other, so the plate is tall enough
    // that the Metal1 from the centre to each Re adds no more than the wiring share of Re.
    let re_ohm = kit::rppd_ohm(record.degeneration.w_um, record.degeneration.l_um);
    let reach_um = tiler::um(re_bottom.center().x.abs());
    let reach_depth = tiler::nm(kit::METAL1_SHEET_OHM * reach_um / (kit::DEGENERATION_WIRING_SHARE * re_ohm));
    let tail_depth = tiler::wire_width(Layer::Metal1, side_ma).max(tiler::rules::snap_up(reach_depth));
    let tail = slit_plate(&mut tile, re_bottom.left, re_bottom.top, re_bottom.top - re_bottom.bottom + tail_depth, side_ma)?;
    tile.port(Layer::Metal1, "TAIL", centred(0, tail.bottom + LABEL / 2));

    // SUBSTRATE TAP
    let tap_box = tile.views[tap].bbox;
    let pad_top = tail.bottom - WIDE_SPACE;
    let pad = Rect::new(-LABEL / 2, pad_top - LABEL, LABEL / 2, pad_top);
    let tap_at = Point::new(-tap_box.center().x, pad.center().y - tap_box.center().y);
    let tap_instance = tile.place("TAP", tap, tap_at, Orientation::R0)?;
    let tap_metal = tile.terminal(tap_instance, "T")?.rect;
    tile.rect(Layer::Metal1, pad.union(&tap_metal))?;
    tile.port(Layer::Metal1, "VSS", pad);

    // COLLECTORS TO CASCODES
    let collector = span(&tile, &input_row.left, "C")?;
    let cascode_base = span(&tile, &cascode_row.left, "B")?;
    let cascode_emitter = span(&tile, &cascode_row.left, "E")?;
    let vcas = Rect::new(cascode_base.left, cascode_base.bottom - STRIP_DEPTH, -cascode_base.left, cascode_base.top);
    tile.wire(Layer::Metal1, vcas, vcas.height(), 2.0 * base_ma)?;
    tile.port(Layer::Metal1, "VCAS", Rect::new(-LABEL / 2, vcas.bottom, LABEL / 2, vcas.top));

    let c1_top = vcas.bottom - STRIP_SPACE;
    let c1 = Rect::new(collector.left, collector.bottom, collector.right, c1_top);
    tile.wire(Layer::Metal1, c1, c1.width(), side_ma)?;
    tile.wire(Layer::Metal1, c1.mirror_y(), c1.width(), side_ma)?;
    let c1_strap = Rect::new(cascode_emitter.left, c1_top - via_depth, cascode_emitter.right, cascode_emitter.top);
    tile.wire(Layer::Metal2, c1_strap, c1_strap.width(), side_ma)?;
    tile.wire(Layer::Metal2, c1_strap.mirror_y(), c1_strap.width(), side_ma)?;
    let c1_vias = Rect::new(c1_strap.left, c1_strap.bottom, c1_strap.right, c1_top);
    tile.via1_array(c1_vias, side_ma)?;
    tile.via1_array(c1_vias.mirror_y(), side_ma)?;
    let c1_label = Rect::new(c1.left, collector.top, c1.left + LABEL, collector.top + LABEL / 2);
    tile.net_label(Layer::Metal1, "C1", c1_label);
    tile.net_label(Layer::Metal1, "C2", c1_label.mirror_y());

    // OUTPUTS TO LOADS
    let cascode_collector = span(&tile, &cascode_row.left, "C")?;
    let load_bottom = tile.terminal(rl_left, "A")?.rect;
    let outn = Rect::new(cascode_collector.left, cascode_collector.bottom, cascode_collector.right, load_bottom.top);
    tile.wire(Layer::Metal1, outn, outn.height(), side_ma / 2.0)?;
    tile.wire(Layer::Metal1, outn.mirror_y(), outn.height(), side_ma / 2.0)?;
    let out_label = Rect::new(outn.left, outn.top - LABEL, outn.left + LABEL, outn.top);
    tile.port(Layer::Metal1, "OUTN", out_label);
    tile.port(Layer::Metal1, "OUTP", out_label.mirror_y());

    // SUPPLY PLATE
    let load_top = tile.terminal(rl_left, "B")?.rect;
    let supply_depth = tiler::wire_width(Layer::Metal1, side_ma);
    let supply = Rect::new(load_top.left, load_top.bottom, -load_top.left, load_top.bottom + supply_depth.max(load_top.height()));
    tile.wire(Layer::Metal1, supply, supply.height(), side_ma)?;
    tile.port(Layer::Metal1, "VDD", centred(0, supply.top - LABEL / 2));

    Ok(tile)
}

/// A Metal1 plate from `left` to its mirror image, `depth` deep below `top`, as bars no deeper than PLATE_MAX that
/// are `depth` deep together. Ribs across each slit, one at the centre and then every RIB_PITCH outwards, let the
/// current share the bars. Returns the outline, whose bottom is that of the lowest bar.
fn slit_plate(tile: &mut Tile, left: Nm, top: Nm, depth: Nm, ma: f64) -> Result<Rect> {
    let bars = (depth + PLATE_MAX - 1) / PLATE_MAX;
    let bar = tiler::rules::snap_up((depth + bars - 1) / bars);
    let mut slits = Vec::new();
    let mut y = top;
    for _ in 0..bars {
        let rect = Rect::new(left, y - bar, -left, y);
        tile.wire(Layer::Metal1, rect, rect.height(), ma / bars as f64)?;
        y = rect.bottom - WIDE_SPACE;
        slits.push((y, rect.bottom));
    }
    slits.pop();

    // RIBS
    // The slit is open for SLIT at the centre and then every RIB_PITCH outwards, and a rib fills each stretch
    // between two openings and out to the ends.
    let mut openings = vec![(-SLIT / 2, SLIT / 2)];
    let mut x = RIB_PITCH;
    while x + SLIT / 2 + SLIT <= -left {
        openings.push((x - SLIT / 2, x + SLIT / 2));
        openings.insert(0, (-x - SLIT / 2, -x + SLIT / 2));
        x += RIB_PITCH;
    }
    let mut from = left;
    for (start, end) in openings.iter().copied().chain([(-left, -left)]) {
        for &(bottom, top) in &slits {
            tile.rect(Layer::Metal1, Rect::new(from, bottom, start, top))?;
        }
        from = end;
    }
    Ok(Rect::new(left, y + WIDE_SPACE, -left, top))
}

struct Row {
    left: Vec<usize>,
}

/// Places `parallel` devices a side, abutting, from the centre gap outwards. The right side is the mirror image.
fn place_row(tile: &mut Tile, view: usize, names: [&str; 2], parallel: u32, y: Nm) -> Result<Row> {
    let bbox = tile.views[view].bbox;
    let mut left = Vec::new();
    for index in 0..parallel as i64 {
        let letter = (b'A' + index as u8) as char;
        let x = -CENTRE_GAP / 2 - bbox.right - index * bbox.width();
        left.push(tile.place(&format!("{}{letter}", names[0]), view, Point::new(x, y), Orientation::R0)?);
        tile.place(&format!("{}{letter}", names[1]), view, Point::new(-x, y), Orientation::MirrorY)?;
    }
    Ok(Row { left })
}

/// The box that spans one terminal over every device of a left-side row.
fn span(tile: &Tile, devices: &[usize], terminal: &str) -> Result<Rect> {
    let mut found: Option<Rect> = None;
    for &device in devices {
        let rect = tile.terminal(device, terminal)?.rect;
        found = Some(found.map_or(rect, |known| known.union(&rect)));
    }
    Ok(found.expect("a row has at least one device"))
}

fn marker(at: Point) -> Rect {
    Rect::new(at.x - MARKER / 2, at.y - MARKER / 2, at.x + MARKER / 2, at.y + MARKER / 2)
}

fn centred(x: Nm, y: Nm) -> Rect {
    Rect::new(x - LABEL / 2, y - LABEL / 2, x + LABEL / 2, y + LABEL / 2)
}
