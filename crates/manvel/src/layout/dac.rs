use std::path::Path;

use anyhow::{anyhow, bail, Result};
use tiler::{DeviceKind, DeviceView, Layer, Nm, Orientation, Point, Rect, Side, Stripe, Tile};

use super::{mirror_since, tail_ma, view_name};
use crate::kit;
use crate::netlist::{switch_name, DAC_CELL};
use crate::record::{Dac, Record, LEG_STEPS, VDD_V};

// GAPS
const ROW_TO_RAIL: Nm = 400;
const RAIL_GAP: Nm = 300;
const RAIL_TO_COLLECTOR: Nm = 400;
const COLLECTOR_TO_ACTIVE: Nm = 400;
const BAR_TO_BUS: Nm = 300;
const SIDE_GAP: Nm = 600;
const PIECE_GAP: Nm = 1000;
const LINE_GAP: Nm = 300;

/// M2.e, for Metal2 wider than 0.39 um, and M1.e with a margin, for Metal1 wider than 0.3 um.
const METAL2_WIDE_SPACE: Nm = 240;
const METAL1_WIDE_SPACE: Nm = 300;

/// The kit's latch-up rule LU.b asks for a substrate tie within 20 um of every nmos. We keep 15 um, since
/// the deck grows each tap by octagons, which fall short of a circle on the diagonals.
pub const TAP_REACH: Nm = 15_000;

// PINS AND LABELS
const LINE: Nm = 300;
const PIN: Nm = 1000;
const PIN_PITCH: Nm = 8000;
const LABEL: Nm = 2000;
const MARKER: Nm = 400;

/// The currents of vga_dac at the record's largest tail at the fast corner, which size every wire.
struct Budget {
    tail_ma: f64,
    unit_ma: f64,
    base_ma: f64,
    reference_ma: f64,
    leg_ma: Vec<f64>,
}

impl Budget {
    fn new(record: &Record) -> Budget {
        let dac = &record.dac;
        let base_units = dac.base_units(&record.tail);
        let output_units = base_units + (1..=LEG_STEPS.len()).map(|leg| dac.leg_units(leg)).sum::<u32>();
        let tail_ma = tail_ma(record);
        let unit_ma = tail_ma / output_units as f64;
        Budget {
            tail_ma,
            unit_ma,
            base_ma: base_units as f64 * unit_ma,
            reference_ma: reference_ma_max(record),
            leg_ma: (1..=LEG_STEPS.len()).map(|leg| dac.leg_units(leg) as f64 * unit_ma).collect(),
        }
    }

    fn switch_ma(&self) -> f64 {
        self.leg_ma.iter().sum()
    }
}

/// The reference current with the resistor at its lowest and the diode shorted.
pub fn reference_ma_max(record: &Record) -> f64 {
    let reference = &record.dac.reference;
    let lowest_ohm = kit::rppd_ohm(reference.w_um, reference.l_um) * (1.0 - kit::RPPD_SPREAD);
    VDD_V / lowest_ohm * 1000.0
}

/// One leg's share of the row: its name and its units a side.
struct Leg {
    name: String,
    units: u32,
}

/// The view of one piece of a switch, and the pieces it is drawn as: one, or two mirror halves.
struct SwitchSize {
    view: String,
    pieces: u32,
}

/// Rails below the unit row, from the top: VSS, GATE, then S1 to S5.
const VSS_RAIL: usize = 0;
const GATE_RAIL: usize = 1;

/// Draws vga_dac, mirror-symmetric about x = 0 but for the reference resistor at the left end. Every wire is
/// sized for the record's largest tail at the fast corner.
pub fn draw(record: &Record, cells: &Path) -> Result<Tile> {
    let dac = &record.dac;
    let budget = Budget::new(record);
    let mut tile = Tile::new(DAC_CELL);

    // VIEWS
    let unit_name = view_name("nmos", &[("w", dac.unit.w_um), ("l", dac.unit.l_um), ("ng", dac.unit.ng as f64)]);
    let unit = tile.add_view(DeviceView::load(cells, &unit_name)?);
    let reference_name = view_name("rppd", &[("w", dac.reference.w_um), ("l", dac.reference.l_um)]);
    let reference = tile.add_view(DeviceView::load(cells, &reference_name)?);
    let tap_name = view_name("ptap1", &[("w", record.substrate.tap_um)]);
    let tap = tile.add_view(DeviceView::load(cells, &tap_name)?);
    let mut switch_views = Vec::new();
    for size in switch_sizes(dac) {
        switch_views.push((tile.add_view(DeviceView::load(cells, &size.view)?), size.pieces));
    }

    // UNIT ROW
    let legs = legs(record)?;
    let order = interleave(&legs);
    let unit_box = tile.views[unit].bbox;
    let pitch = unit_box.width() + tiler::clearance(DeviceKind::Nmos, DeviceKind::Nmos).min_nm;
    let centre_origin = -unit_box.center().x;
    let mref = tile.place("MREF", unit, Point::new(centre_origin, 0), Orientation::R0)?;
    let mut counts = vec![0u32; legs.len()];
    let mut units: Vec<(usize, usize)> = Vec::new();
    for (slot, &leg) in order.iter().enumerate() {
        counts[leg] += 1;
        let x = (slot as Nm + 1) * pitch + centre_origin;
        let name = &legs[leg].name;
        let right = tile.place(&format!("{name}_R{}", counts[leg]), unit, Point::new(x, 0), Orientation::R0)?;
        let left = tile.place(&format!("{name}_L{}", counts[leg]), unit, Point::new(-x, 0), Orientation::MirrorY)?;
        units.push((right, leg));
        units.push((left, leg));
    }
    let dummy_x = (order.len() as Nm + 1) * pitch + centre_origin;
    let dummies = [
        tile.place("DUMMY_R", unit, Point::new(dummy_x, 0), Orientation::R0)?,
        tile.place("DUMMY_L", unit, Point::new(-dummy_x, 0), Orientation::MirrorY)?,
    ];
    let row_half = tile.bbox_of(&tile.instances[dummies[0]]).right;
    let row_bottom = tile.bbox_of(&tile.instances[mref]).bottom;

    // GATE STRAP AND TAIL BUS
    let mut active = vec![mref];
    active.extend(units.iter().map(|&(instance, _)| instance));
    let gate_bar = tile.gate_strap(&active, Side::Above)?;

    // The core's tail plate joins the bus from above, at worst only in the middle, so each half of the bus
    // carries half the tail.
    let tail_depth = tiler::wire_width(Layer::Metal2, budget.tail_ma / 2.0);
    let tail = Rect::new(-row_half, gate_bar.top + RAIL_GAP, row_half, gate_bar.top + RAIL_GAP + tail_depth);
    tile.wire(Layer::Metal2, tail, tail.height(), budget.tail_ma / 2.0)?;
    let top = tail.top;

    // RAILS
    // The level above joins both VSS pins, so each trunk carries half of all the current.
    let trunk_width = tiler::wire_width(Layer::Metal2, (budget.tail_ma + budget.reference_ma) / 2.0);
    let trunk_inner = row_half + SIDE_GAP;
    let trunk_outer = trunk_inner + trunk_width;
    let gate_width = tiler::wire_width(Layer::Metal1, budget.reference_ma);
    let riser_outer = trunk_outer + SIDE_GAP + gate_width;
    let tap_box = tile.views[tap].bbox;
    let vss_ma = (budget.base_ma + budget.reference_ma) / 2.0;
    let mut rail_ma = vec![vss_ma, budget.reference_ma];
    rail_ma.extend(budget.leg_ma.iter().map(|ma| ma / 2.0));
    let mut rails = Vec::new();
    let mut y = row_bottom - ROW_TO_RAIL;
    for (index, &ma) in rail_ma.iter().enumerate() {
        // Every rail takes a row of Via1 cuts, which a small reference current alone would leave no room for.
        let mut depth = tiler::wire_width(Layer::Metal1, ma).max(tiler::via1_span(1));
        let reach = match index {
            VSS_RAIL => {
                depth = depth.max(tap_box.height());
                trunk_outer
            }
            GATE_RAIL => riser_outer,
            _ => row_half,
        };
        let rail = Rect::new(-reach, y - depth, reach, y);
        tile.wire(Layer::Metal1, rail, rail.height(), ma)?;
        rails.push(rail);
        y = rail.bottom - RAIL_GAP;
    }
    let rail_of = |leg: usize| if leg == 0 { VSS_RAIL } else { GATE_RAIL + leg };

    // ROW TAPS
    // Taps sit under the VSS rail, which covers their Metal1, at most twice TAP_REACH apart.
    let vss_rail = rails[VSS_RAIL];
    let tap_y = tiler::rules::snap_down(vss_rail.center().y - tap_box.center().y);
    let steps = (row_half as f64 / (2 * TAP_REACH) as f64).ceil().max(1.0) as Nm;
    let mut taps = 0;
    for step in 0..=steps {
        let x = tiler::rules::snap_down(row_half * step / steps);
        for at in if step == 0 { vec![0] } else { vec![x, -x] } {
            taps += 1;
            tile.place(&format!("TAP{taps}"), tap, Point::new(at - tap_box.center().x, tap_y), Orientation::R0)?;
        }
    }

    // UNIT JOINS
    for &(instance, leg) in &units {
        tile.join_stripes(instance, Stripe::Drain, budget.unit_ma, tail.top)?;
        let rail = rails[rail_of(leg)];
        for strip in tile.join_stripes(instance, Stripe::Source, budget.unit_ma, rail.bottom)? {
            tile.via1_array(Rect::new(strip.left, rail.bottom, strip.right, rail.top), budget.unit_ma)?;
        }
    }

    // MREF: the drain meets the gate bar in Metal1 and takes the reference current down to the GATE rail.
    let gate_rail = rails[GATE_RAIL];
    let drain = tile.fingers(mref)?.drains[0];
    tile.rect(Layer::Metal1, Rect::new(drain.left, drain.top, drain.right, gate_bar.top))?;
    for strip in tile.join_stripes(mref, Stripe::Drain, budget.reference_ma, gate_rail.bottom)? {
        tile.via1_array(Rect::new(strip.left, gate_rail.bottom, strip.right, gate_rail.top), budget.reference_ma)?;
    }
    for strip in tile.join_stripes(mref, Stripe::Source, budget.reference_ma, vss_rail.bottom)? {
        tile.via1_array(Rect::new(strip.left, vss_rail.bottom, strip.right, vss_rail.top), budget.reference_ma)?;
    }

    // DUMMIES: gate, source and drain on VSS
    for &dummy in &dummies {
        let bar = tile.gate_strap(&[dummy], Side::Above)?;
        let source = tile.fingers(dummy)?.sources[0];
        tile.rect(Layer::Metal1, Rect::new(source.left, source.top, source.right, bar.top).union(&bar))?;
        for kind in [Stripe::Source, Stripe::Drain] {
            for strip in tile.join_stripes(dummy, kind, 0.0, vss_rail.bottom)? {
                tile.via1_array(Rect::new(strip.left, vss_rail.bottom, strip.right, vss_rail.top), 0.0)?;
            }
        }
    }

    // SWITCH ROW
    // Each switch is two mirror halves. Collectors gather the drain strips above each piece, and a riser
    // climbs from each collector to its leg's rail through a column that no unit drop crosses. The legs run
    // from the centre outward in order, so that the largest currents meet the VSS bus nearest its trunks.
    let lowest_rail = rails[rails.len() - 1];
    let collector_top = lowest_rail.bottom - RAIL_TO_COLLECTOR;
    let mut switches = Vec::new();
    for leg in 1..=LEG_STEPS.len() {
        for line in leg..=LEG_STEPS.len() {
            let (view, pieces) = switch_views[leg - 1];
            switches.push((leg, line, view, pieces));
        }
    }
    let deepest = switches
        .iter()
        .map(|&(leg, _, _, pieces)| tiler::wire_width(Layer::Metal2, budget.leg_ma[leg - 1] / pieces as f64))
        .max()
        .ok_or_else(|| anyhow!("vga_dac has no switches"))?;
    let active_top = collector_top - deepest - COLLECTOR_TO_ACTIVE;

    let mut pieces_drawn = Vec::new();
    let mut x = 0;
    for &(leg, line, view, pieces) in &switches {
        let view_box = tile.views[view].bbox;
        let fingers_top = tile.views[view].terminals["active"].rect.top;
        let origin_y = active_top - fingers_top;
        let name = switch_name(leg, line);
        let piece_ma = budget.leg_ma[leg - 1] / pieces as f64;
        if pieces == 1 {
            bail!("vga_dac: {name} has an odd finger count, and the row draws every switch as two halves");
        }
        let right_x = x + PIECE_GAP / 2 - view_box.left;
        let right = tile.place(&format!("{name}_R"), view, Point::new(right_x, origin_y), Orientation::R0)?;
        tile.place(&format!("{name}_L"), view, Point::new(-right_x, origin_y), Orientation::MirrorY)?;
        x = tile.bbox_of(&tile.instances[right]).right + PIECE_GAP / 2;

        let start = tile.shapes.len();
        let bar = tile.gate_strap(&[right], Side::Below)?;
        let strips = tile.join_stripes(right, Stripe::Drain, piece_ma, collector_top)?;
        let depth = tiler::wire_width(Layer::Metal2, piece_ma);
        let piece_box = tile.bbox_of(&tile.instances[right]);
        let collector = Rect::new(
            piece_box.left.min(strips[0].left),
            collector_top - depth,
            piece_box.right.max(strips[strips.len() - 1].right),
            collector_top,
        );
        tile.wire(Layer::Metal2, collector, collector.height(), piece_ma)?;
        let rail = rails[rail_of(leg)];
        let riser = riser(&tile, collector, rail, piece_ma)?;
        tile.wire(Layer::Metal2, riser, riser.width(), piece_ma)?;
        tile.via1_array(Rect::new(riser.left, rail.bottom, riser.right, rail.top), piece_ma)?;
        mirror_since(&mut tile, start);
        pieces_drawn.push(Piece { right, line, ma: piece_ma, bar });
    }

    // VSS BUS AND TRUNKS
    let bar_bottom = pieces_drawn.iter().map(|piece| piece.bar.bottom).min().unwrap_or(active_top);
    let bus_ma = budget.switch_ma() / 2.0;
    let bus_depth = tiler::wire_width(Layer::Metal2, bus_ma);
    let bus = Rect::new(-trunk_outer, bar_bottom - BAR_TO_BUS - bus_depth, trunk_outer, bar_bottom - BAR_TO_BUS);
    tile.wire(Layer::Metal2, bus, bus.height(), bus_ma)?;
    for piece in &pieces_drawn {
        let start = tile.shapes.len();
        tile.join_stripes(piece.right, Stripe::Source, piece.ma, bus.bottom)?;
        mirror_since(&mut tile, start);
    }
    let trunk = Rect::new(trunk_inner, bus.bottom, trunk_outer, top);
    for side in [trunk, trunk.mirror_y()] {
        tile.wire(Layer::Metal2, side, side.width(), (budget.tail_ma + budget.reference_ma) / 2.0)?;
        let meet = Rect::new(side.left, vss_rail.bottom, side.right, vss_rail.top);
        tile.via1_array(meet, vss_ma)?;
        let middle = tiler::rules::snap_down(side.center().x);
        tile.port(Layer::Metal2, "VSS", Rect::new(middle - LABEL / 2, top - LABEL, middle + LABEL / 2, top));
    }

    // CODE LINES
    // Each piece drops its gate bar to its line in Metal1, under the VSS bus. The lines are Metal2, and each
    // leaves for the bottom edge in Metal1.
    let lines = LEG_STEPS.len();
    let mut line_rects = Vec::new();
    let first_line_top = bus.bottom - BAR_TO_BUS.max(METAL2_WIDE_SPACE);
    let span = x;
    for index in 0..lines {
        let line_top = first_line_top - index as Nm * (LINE + LINE_GAP);
        let line = Rect::new(-span, line_top - LINE, span, line_top);
        tile.rect(Layer::Metal2, line)?;
        line_rects.push(line);
    }
    for piece in &pieces_drawn {
        let line = line_rects[piece.line - 1];
        let start = tile.shapes.len();
        let centre = tiler::rules::snap_down(piece.bar.center().x);
        let drop = Rect::new(centre - tiler::rules::STRIPE_PAD / 2, line.bottom, centre + tiler::rules::STRIPE_PAD / 2, piece.bar.top);
        tile.rect(Layer::Metal1, drop)?;
        tile.via1_array(Rect::new(drop.left, line.bottom, drop.right, line.top), 0.0)?;
        mirror_since(&mut tile, start);
    }

    // SWITCH TAPS
    // Taps for the switch row sit in the VSS bus, each with one cut up to it.
    let tap_centre_y = bus.center().y;
    let steps = (span as f64 / (2 * TAP_REACH) as f64).ceil().max(1.0) as Nm;
    for step in 0..=steps {
        let want = span * step / steps;
        let spans = tile.free_spans(
            Layer::Metal1,
            tap_centre_y - tap_box.height() / 2,
            tap_centre_y + tap_box.height() / 2,
            -span,
            span,
            METAL1_WIDE_SPACE,
        );
        let at = nearest(&spans, want, tap_box.width())
            .map(tiler::rules::snap_down)
            .ok_or_else(|| anyhow!("vga_dac: no room for a tap in the VSS bus near x = {:.3} um", tiler::um(want)))?;
        let origin_y = tiler::rules::snap_down(tap_centre_y - tap_box.center().y);
        let places = if at == 0 { vec![0] } else { vec![at.abs(), -at.abs()] };
        for at in places {
            let place = Point::new(at - tap_box.center().x, origin_y);
            taps += 1;
            let instance = tile.place(&format!("TAP{taps}"), tap, place, Orientation::R0)?;
            let metal = tile.terminal(instance, "T")?.rect;
            tile.via1_array(metal, 0.0)?;
        }
    }

    // REFERENCE
    // The rppd stands at the left end with its VDD end at the top edge. Its lower end feeds the GATE rail,
    // which carries the reference current to MREF's drain.
    let reference_box = tile.views[reference].bbox;
    let riser_x = -riser_outer;
    let reference_at = Point::new(riser_x - SIDE_GAP - reference_box.right, top - PIN - reference_box.top);
    let resistor = tile.place("RREF", reference, reference_at, Orientation::R0)?;
    let supply_end = tile.terminal(resistor, "B")?.rect;
    let gate_end = tile.terminal(resistor, "A")?.rect;
    let supply = Rect::new(supply_end.left, supply_end.bottom, supply_end.right, top);
    tile.wire(Layer::Metal1, supply, supply.width(), budget.reference_ma)?;
    tile.port(Layer::Metal1, "VDD", Rect::new(supply.left, top - PIN, supply.right, top));
    let landing_depth = gate_end.height().max(gate_width);
    let landing = Rect::new(gate_end.left, gate_end.top - landing_depth, riser_x + gate_width, gate_end.top);
    tile.wire(Layer::Metal1, landing, landing.height(), budget.reference_ma)?;
    let gate_riser = Rect::new(riser_x, landing.bottom, riser_x + gate_width, gate_rail.top);
    tile.wire(Layer::Metal1, gate_riser, gate_riser.width(), budget.reference_ma)?;

    // PINS D0 TO D5
    // The pins sit on the bottom edge of the cell, which a long RREF may take below the lines.
    let below = tile.bbox().ok_or_else(|| anyhow!("vga_dac: nothing drawn before the pins"))?.bottom;
    let edge = (line_rects[lines - 1].bottom - PIN - LINE_GAP).min(below);
    for code in 0..=lines {
        let name = format!("D{code}");
        let want = (code as Nm * 2 - lines as Nm) * PIN_PITCH / 2;
        let reach = if code == 0 { edge + PIN } else { line_rects[code - 1].top };
        let spans = tile.free_spans(Layer::Metal1, edge, reach, -span, span, METAL1_WIDE_SPACE);
        let at = nearest(&spans, want, PIN).ok_or_else(|| anyhow!("vga_dac: no room for the {name} pin"))?;
        let stub = Rect::new(tiler::rules::snap_down(at - PIN / 2), edge, tiler::rules::snap_down(at - PIN / 2) + PIN, reach);
        tile.rect(Layer::Metal1, stub)?;
        if code > 0 {
            let line = line_rects[code - 1];
            tile.via1_array(Rect::new(stub.left, line.bottom, stub.right, line.top), 0.0)?;
        }
        tile.port(Layer::Metal1, &name, Rect::new(stub.left, edge, stub.right, edge + PIN));
    }

    // PORTS AND NET LABELS
    tile.port(Layer::Metal2, "TAIL", Rect::new(-LABEL / 2, top - LABEL, LABEL / 2, top));
    tile.net_label(Layer::Metal1, "GATE", Rect::new(-MARKER / 2, gate_bar.bottom, MARKER / 2, gate_bar.top));
    for leg in 1..=LEG_STEPS.len() {
        let rail = rails[rail_of(leg)];
        tile.net_label(Layer::Metal1, &format!("S{leg}"), Rect::new(-MARKER / 2, rail.bottom, MARKER / 2, rail.top));
    }
    Ok(tile)
}

/// The right half of a switch as drawn. The left half is its mirror image.
struct Piece {
    right: usize,
    line: usize,
    ma: f64,
    bar: Rect,
}

/// The switch sizes of the five legs, as pcells/devices.py writes them: two halves where the fingers divide.
fn switch_sizes(dac: &Dac) -> Vec<SwitchSize> {
    LEG_STEPS
        .iter()
        .map(|&steps| {
            let width = steps as f64 * dac.switch_w_um_per_step;
            let fingers = steps * dac.switch_fingers_per_step;
            let pieces = if fingers % 2 == 0 { 2 } else { 1 };
            let view = view_name(
                "nmos",
                &[("w", width / pieces as f64), ("l", dac.switch_l_um), ("ng", (fingers / pieces) as f64)],
            );
            SwitchSize { view, pieces }
        })
        .collect()
}

/// The base leg and M1 to M5, each with half its units on a side.
fn legs(record: &Record) -> Result<Vec<Leg>> {
    let dac = &record.dac;
    let mut legs = vec![Leg { name: "MB".to_string(), units: dac.base_units(&record.tail) }];
    for leg in 1..=LEG_STEPS.len() {
        legs.push(Leg { name: format!("M{leg}"), units: dac.leg_units(leg) });
    }
    for leg in &mut legs {
        if leg.units % 2 != 0 {
            bail!("vga_dac: {} has {} units, and the row needs an even count for its two sides", leg.name, leg.units);
        }
        leg.units /= 2;
    }
    Ok(legs)
}

/// The leg of each slot of one side, from the centre outward. Each leg's units sit nearest the evenly spread
/// places (k + 1/2) slots/n, so that every leg spans the side.
fn interleave(legs: &[Leg]) -> Vec<usize> {
    let slots: u32 = legs.iter().map(|leg| leg.units).sum();
    let mut places: Vec<(f64, usize)> = Vec::new();
    for (index, leg) in legs.iter().enumerate() {
        for k in 0..leg.units {
            places.push(((k as f64 + 0.5) * slots as f64 / leg.units as f64, index));
        }
    }
    places.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.cmp(&b.1)));
    places.into_iter().map(|(_, leg)| leg).collect()
}

/// A Metal2 riser from `collector` up to the top of `rail`, inside the collector's span and clear of every
/// Metal2 drop that crosses its way, wide enough for `ma` and for the Via1 cuts on the rail.
fn riser(tile: &Tile, collector: Rect, rail: Rect, ma: f64) -> Result<Rect> {
    let mut width = tiler::wire_width(Layer::Metal2, ma);
    loop {
        let (columns, rows) = tiler::rules::via1_grid(&Rect::new(0, rail.bottom, width, rail.top));
        if columns * rows >= tiler::vias_for(ma) {
            break;
        }
        width += tiler::rules::VIA1_SIZE + tiler::rules::VIA1_SPACE;
    }
    let spans = tile.free_spans(
        Layer::Metal2,
        collector.top + METAL2_WIDE_SPACE + tiler::rules::GRID,
        rail.top,
        collector.left,
        collector.right,
        METAL2_WIDE_SPACE,
    );
    let at = nearest(&spans, collector.center().x, width).ok_or_else(|| {
        anyhow!("vga_dac: no column of {:.3} um for a riser above the collector {collector}", tiler::um(width))
    })?;
    let left = tiler::rules::snap_down(at - width / 2);
    Ok(Rect::new(left, collector.bottom, left + width, rail.top))
}

/// The centre nearest `want` of a piece `width` wide that fits inside one of `spans`.
fn nearest(spans: &[(Nm, Nm)], want: Nm, width: Nm) -> Option<Nm> {
    spans
        .iter()
        .filter(|(start, end)| end - start >= width + 2 * tiler::rules::GRID)
        .map(|&(start, end)| want.clamp(start + width / 2 + tiler::rules::GRID, end - width / 2 - tiler::rules::GRID))
        .min_by_key(|at| (at - want).abs())
}
