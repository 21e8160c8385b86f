use std::collections::BTreeMap;

use manvel::{layout, netlist, record};
use spice::Device;
use tiler::{DeviceKind, Layer, Nets, Orientation, Piece, Rect, Tile};

mod common;
use common::{instance, terminals_of};

fn drawn() -> (record::Record, Tile) {
    common::drawn(layout::dac::draw)
}

/// The instances that draw a schematic device: the device itself, or its units and halves named NAME_...
fn drawn_as(tile: &Tile, device: &str) -> Vec<usize> {
    let prefix = format!("{device}_");
    (0..tile.instances.len())
        .filter(|&index| {
            let name = &tile.instances[index].name;
            name == device || name.starts_with(&prefix)
        })
        .collect()
}

fn is_nmos(tile: &Tile, index: usize) -> bool {
    tile.views[tile.instances[index].view].kind == DeviceKind::Nmos
}

// NETS

/// Every device terminal against the net that the schematic gives it, by the labels on the drawn metal. The
/// dummies sit wholly on VSS, and so do the taps.
fn terminal_mismatches(record: &record::Record, tile: &Tile) -> Vec<String> {
    let nets = match Nets::trace(tile) {
        Ok(nets) => nets,
        Err(error) => return vec![format!("{error:#}")],
    };
    let mut found = Vec::new();
    let check = |found: &mut Vec<String>, index: usize, terminal: &str, wanted: &str| {
        let drawn = nets.terminal_net(index, terminal);
        if drawn != Some(wanted) {
            found.push(format!("{} {terminal} sits on {drawn:?}, the schematic says {wanted}", tile.instances[index].name));
        }
    };
    for device in netlist::vga_dac(record).devices {
        match device {
            Device::Nmos(m) => {
                let pieces = drawn_as(tile, &m.name);
                if pieces.is_empty() {
                    found.push(format!("{} is not drawn", m.name));
                    continue;
                }
                for index in pieces {
                    for (kind, wanted) in [('G', &m.g), ('S', &m.s), ('D', &m.d)] {
                        for terminal in terminals_of(tile, index, kind) {
                            check(&mut found, index, &terminal, wanted);
                        }
                    }
                }
            }
            Device::Rppd(r) => {
                let index = instance(tile, &r.name);
                let mut drawn = [nets.terminal_net(index, "A"), nets.terminal_net(index, "B")];
                let mut wanted = [Some(r.a.as_str()), Some(r.b.as_str())];
                drawn.sort();
                wanted.sort();
                if drawn != wanted {
                    found.push(format!("{} ends sit on {drawn:?}, the schematic says {wanted:?}", r.name));
                }
            }
            Device::Npn(_) | Device::Instance(_) => found.push("vga_dac draws no npn13G2 or cell instance".to_string()),
        }
    }
    for index in drawn_as(tile, "DUMMY") {
        for kind in ['G', 'S', 'D'] {
            for terminal in terminals_of(tile, index, kind) {
                check(&mut found, index, &terminal, "VSS");
            }
        }
    }
    let taps: Vec<usize> = (0..tile.instances.len()).filter(|&index| tile.instances[index].name.starts_with("TAP")).collect();
    if taps.is_empty() {
        found.push("vga_dac has no substrate tap".to_string());
    }
    for index in taps {
        check(&mut found, index, "T", "VSS");
    }
    found
}

#[test]
fn every_terminal_sits_on_its_schematic_net() {
    let (record, tile) = drawn();
    let found = terminal_mismatches(&record, &tile);
    assert!(found.is_empty(), "{found:#?}");
}

#[test]
fn swapped_rail_labels_are_caught() {
    let (record, mut tile) = drawn();
    for label in &mut tile.labels {
        label.text = match label.text.as_str() {
            "S1" => "S2".to_string(),
            "S2" => "S1".to_string(),
            other => other.to_string(),
        };
    }
    let found = terminal_mismatches(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("M1_R1 S1 sits on Some(\"S2\")")), "{found:#?}");
    assert!(found.iter().any(|line| line.starts_with("S22_L D1 sits on Some(\"S1\")")), "{found:#?}");
}

#[test]
fn a_switch_cut_off_its_rail_is_caught() {
    let (record, mut tile) = drawn();
    let piece = instance(&tile, "S33_R");
    let span = tile.bbox_of(&tile.instances[piece]);
    let rail = plate_under(&tile, "S3", Layer::Metal1);
    tile.shapes.retain(|&(layer, rect)| {
        !(layer == Layer::Via1 && rect.left >= span.left && rect.right <= span.right && rect.bottom >= rail.bottom && rect.top <= rail.top)
    });
    let found = terminal_mismatches(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("S33_R D1 sits on None")), "{found:#?}");
}

#[test]
fn a_dummy_gate_left_open_is_caught() {
    let (record, mut tile) = drawn();
    let dummy = instance(&tile, "DUMMY_R");
    let gate = tile.fingers(dummy).unwrap().gates[0];
    tile.shapes.retain(|&(layer, rect)| !(layer == Layer::Cont && rect.left >= gate.left && rect.right <= gate.right));
    let found = terminal_mismatches(&record, &tile);
    assert_eq!(found, vec!["DUMMY_R G1 sits on None, the schematic says VSS".to_string()]);
}

// SIZES

/// The drawn width of every schematic nmos, the channel of each gate over its active summed over the
/// device's units or halves, and the length of every gate.
fn size_faults(record: &record::Record, tile: &Tile) -> Vec<String> {
    let mut found = Vec::new();
    for device in netlist::vga_dac(record).devices {
        let Device::Nmos(m) = device else { continue };
        let mut width_um = 0.0;
        for index in drawn_as(tile, &m.name) {
            let fingers = tile.fingers(index).unwrap();
            for gate in &fingers.gates {
                let Some(channel) = gate.intersection(&fingers.active) else {
                    found.push(format!("{} has a gate off its active", tile.instances[index].name));
                    continue;
                };
                width_um += tiler::um(channel.height());
                if tiler::um(channel.width()) != m.l_um {
                    found.push(format!("{} has a gate {} um long, the schematic says {}", tile.instances[index].name, tiler::um(channel.width()), m.l_um));
                }
            }
        }
        if (width_um - m.w_um).abs() > 1e-6 {
            found.push(format!("{} draws {width_um} um, the schematic says {}", m.name, m.w_um));
        }
    }
    found
}

#[test]
fn every_leg_and_switch_has_its_schematic_width_and_length() {
    let (record, tile) = drawn();
    let found = size_faults(&record, &tile);
    assert!(found.is_empty(), "{found:#?}");
}

/// The leg-5 mirror one unit short draws the schematic's leg less one unit of the record.
#[test]
fn a_missing_unit_is_caught() {
    let (record, mut tile) = drawn();
    tile.instances.retain(|instance| instance.name != "M5_L16");
    let found = size_faults(&record, &tile);
    assert_eq!(found.len(), 1, "{found:#?}");
    let figures: Vec<f64> = found[0]
        .strip_prefix("M5 draws ")
        .and_then(|rest| rest.split_once(" um, the schematic says "))
        .map(|(drawn, schematic)| [drawn, schematic].iter().map(|figure| figure.parse().unwrap()).collect())
        .unwrap_or_else(|| panic!("{found:#?}"));
    let leg_um = netlist::vga_dac(&record)
        .devices
        .iter()
        .find_map(|device| match device {
            Device::Nmos(m) if m.name == "M5" => Some(m.w_um),
            _ => None,
        })
        .unwrap();
    assert!((figures[1] - leg_um).abs() < 1e-6, "{found:#?} against a leg of {leg_um} um");
    assert!((figures[0] - (leg_um - record.dac.unit.w_um)).abs() < 1e-6, "{found:#?}");
}

// CURRENTS
// Each figure comes from the schematic, the record's tail at the fast corner and the process limits, apart from the layout
// code: 1 mA per um of Metal1, 2 mA per um of Metal2 and 0.4 mA a Via1 cut (JMAXM1, JMAXM2 and the Via1
// current of the kit's process specification). The 0.16 um Metal1 stripe of a PCell carries 0.16 mA.

const METAL1_MA_PER_UM: f64 = 1.0;
const METAL2_MA_PER_UM: f64 = 2.0;
const VIA1_MA: f64 = 0.4;
const VDD_V: f64 = 3.3;

/// rsh of rppd 260 ohm and 35 ohm um at each end at res_typ, both 10 % lower at res_bcs.
const RPPD_SHEET_OHM: f64 = 260.0;
const RPPD_END_OHM_UM: f64 = 35.0;
const RPPD_LOWEST: f64 = 0.9;

struct Currents {
    /// every schematic nmos by name
    device_ma: BTreeMap<String, f64>,
    reference_ma: f64,
    tail_ma: f64,
    total_ma: f64,
}

fn currents(record: &record::Record) -> Currents {
    let devices = netlist::vga_dac(record).devices;
    let mut mirror = BTreeMap::new();
    let mut unit_w = 0.0;
    let mut reference_ma = 0.0;
    for device in &devices {
        match device {
            Device::Nmos(m) if m.name == "MREF" => unit_w = m.w_um,
            Device::Nmos(m) if m.g == "GATE" => {
                mirror.insert(m.name.clone(), (m.w_um, m.s.clone()));
            }
            Device::Rppd(r) => {
                let ohm = (RPPD_SHEET_OHM * r.l_um + 2.0 * RPPD_END_OHM_UM) / r.w_um * RPPD_LOWEST;
                reference_ma = VDD_V / ohm * 1000.0;
            }
            _ => {}
        }
    }
    let units: f64 = mirror.values().map(|(w, _)| w / unit_w).sum();
    let tail_ma = common::fast_tail_ma(record);
    let unit_ma = tail_ma / units;
    let mut device_ma = BTreeMap::new();
    device_ma.insert("MREF".to_string(), reference_ma);
    let mut leg_of_source = BTreeMap::new();
    for (name, (w, source)) in &mirror {
        let ma = w / unit_w * unit_ma;
        device_ma.insert(name.clone(), ma);
        leg_of_source.insert(source.clone(), ma);
    }
    // a switch carries its whole leg when its line is the only one high
    for device in &devices {
        if let Device::Nmos(m) = device {
            if let Some(&ma) = leg_of_source.get(&m.d) {
                device_ma.insert(m.name.clone(), ma);
            }
        }
    }
    Currents { device_ma, reference_ma, tail_ma, total_ma: tail_ma + reference_ma }
}

fn needs_nm(ma: f64, per_um: f64) -> i64 {
    tiler::nm(ma / per_um)
}

fn cuts_for(ma: f64) -> usize {
    ((ma / VIA1_MA) - 1e-9).ceil().max(1.0) as usize
}

/// The top-cell shape of `layer` under the label of `net`.
fn plate_under(tile: &Tile, net: &str, layer: Layer) -> Rect {
    let nets = Nets::trace(tile).unwrap();
    let label = tile.labels.iter().find(|label| label.text == net).unwrap_or_else(|| panic!("no label {net}"));
    nets.plate(net, layer, label.rect.center()).unwrap_or_else(|| panic!("no {layer:?} under the label {net}"))
}

fn shapes_of<'a>(nets: &'a Nets, net: &str, layer: Layer) -> impl Iterator<Item = Rect> + 'a {
    nets.net(net)
        .into_iter()
        .filter(move |member| matches!(member.piece, Piece::Shape(_)) && member.layer == layer)
        .map(|member| member.rect)
}

/// The shape of `layer` on `net` that reaches furthest across the cell.
fn longest(nets: &Nets, net: &str, layer: Layer) -> Option<Rect> {
    shapes_of(nets, net, layer).max_by_key(|rect| rect.width())
}

fn cuts_inside(nets: &Nets, net: &str, region: &Rect) -> usize {
    nets.net(net)
        .into_iter()
        .filter(|member| member.layer == Layer::Via1 && region.intersection(&member.rect) == Some(member.rect))
        .count()
}

/// Checks the buses, rails, trunks and switch collectors and risers of vga_dac against their currents.
fn width_faults(record: &record::Record, tile: &Tile) -> Vec<String> {
    let currents = currents(record);
    let nets = match Nets::trace(tile) {
        Ok(nets) => nets,
        Err(error) => return vec![format!("{error:#}")],
    };
    let mut found = Vec::new();
    let check = |found: &mut Vec<String>, what: String, drawn: i64, need: i64| {
        if drawn < need {
            found.push(format!("{what} is {:.3} um, needs {:.3} um", tiler::um(drawn), tiler::um(need)));
        }
    };
    let label_plate = |net: &str, layer: Layer| -> Option<Rect> {
        let label = tile.labels.iter().find(|label| label.text == net)?;
        nets.plate(net, layer, label.rect.center())
    };

    // The TAIL bus takes half the tail to wherever the core joins it, and each VSS trunk half of all.
    match label_plate("TAIL", Layer::Metal2) {
        Some(tail) => check(&mut found, "TAIL Metal2 height".into(), tail.height(), needs_nm(currents.tail_ma / 2.0, METAL2_MA_PER_UM)),
        None => found.push("no Metal2 under the TAIL pin".into()),
    }
    let trunks: Vec<Rect> = tile
        .labels
        .iter()
        .filter(|label| label.text == "VSS")
        .filter_map(|label| nets.plate("VSS", Layer::Metal2, label.rect.center()))
        .collect();
    if trunks.len() != 2 {
        found.push(format!("{} VSS trunks under pins, expected 2", trunks.len()));
    }
    for trunk in &trunks {
        check(&mut found, "VSS trunk Metal2 width".into(), trunk.width(), needs_nm(currents.total_ma / 2.0, METAL2_MA_PER_UM));
    }

    // The switch sources meet in the VSS bus, which spreads each half's current to its trunk.
    let switch_ma: f64 = (1..=5).map(|leg| currents.device_ma[&format!("M{leg}")]).sum();
    match longest(&nets, "VSS", Layer::Metal2) {
        Some(bus) => check(&mut found, "VSS bus Metal2 height".into(), bus.height(), needs_nm(switch_ma / 2.0, METAL2_MA_PER_UM)),
        None => found.push("VSS has no Metal2".into()),
    }

    // Rails below the row: VSS takes the base leg and the reference, GATE the reference, S1 to S5 their legs,
    // half of each to a side.
    let base_ma = currents.device_ma["MB"];
    match longest(&nets, "VSS", Layer::Metal1) {
        Some(rail) => {
            let vss_ma = (base_ma + currents.reference_ma) / 2.0;
            check(&mut found, "VSS rail Metal1 height".into(), rail.height(), needs_nm(vss_ma, METAL1_MA_PER_UM));
            for trunk in &trunks {
                let meet = Rect::new(trunk.left, rail.bottom, trunk.right, rail.top);
                let count = cuts_inside(&nets, "VSS", &meet);
                if count < cuts_for(vss_ma) {
                    found.push(format!("a VSS trunk meets its rail through {count} Via1 cuts, needs {}", cuts_for(vss_ma)));
                }
            }
        }
        None => found.push("VSS has no Metal1 rail".into()),
    }
    match longest(&nets, "GATE", Layer::Metal1) {
        Some(rail) => check(&mut found, "GATE rail Metal1 height".into(), rail.height(), needs_nm(currents.reference_ma, METAL1_MA_PER_UM)),
        None => found.push("GATE has no Metal1 rail".into()),
    }
    for leg in 1..=5 {
        let net = format!("S{leg}");
        match label_plate(&net, Layer::Metal1) {
            Some(rail) => {
                check(&mut found, format!("{net} rail Metal1 height"), rail.height(), needs_nm(currents.device_ma[&format!("M{leg}")] / 2.0, METAL1_MA_PER_UM))
            }
            None => found.push(format!("no Metal1 under the {net} label")),
        }
    }

    // Each switch piece carries its share of the leg up a Metal2 collector and riser into its rail.
    for (name, &ma) in &currents.device_ma {
        if !name.starts_with('S') {
            continue;
        }
        let pieces = drawn_as(tile, name);
        let piece_ma = ma / pieces.len().max(1) as f64;
        let net = format!("S{}", &name[1..2]);
        let Some(rail) = label_plate(&net, Layer::Metal1) else { continue };
        for index in pieces {
            let piece = tile.bbox_of(&tile.instances[index]);
            let above: Vec<Rect> = shapes_of(&nets, &net, Layer::Metal2)
                .filter(|rect| rect.right > piece.left && rect.left < piece.right && rect.bottom >= piece.top && rect.top < rail.bottom)
                .collect();
            match above.iter().max_by_key(|rect| rect.width()) {
                Some(collector) => check(&mut found, format!("{} collector Metal2 height", tile.instances[index].name), collector.height(), needs_nm(piece_ma, METAL2_MA_PER_UM)),
                None => found.push(format!("{} has no collector", tile.instances[index].name)),
            }
            let risers: Vec<Rect> = shapes_of(&nets, &net, Layer::Metal2)
                .filter(|rect| rect.right > piece.left && rect.left < piece.right && rect.bottom < rail.bottom && rect.top >= rail.top)
                .filter(|rect| rect.bottom >= piece.top)
                .collect();
            let across: i64 = risers.iter().map(|rect| rect.width()).sum();
            check(&mut found, format!("{} riser Metal2 width", tile.instances[index].name), across, needs_nm(piece_ma, METAL2_MA_PER_UM));
            let count: usize = risers
                .iter()
                .map(|riser| cuts_inside(&nets, &net, &Rect::new(riser.left, rail.bottom, riser.right, rail.top)))
                .sum();
            if count < cuts_for(piece_ma) {
                found.push(format!("{} meets {net} through {count} Via1 cuts, needs {}", tile.instances[index].name, cuts_for(piece_ma)));
            }
        }
    }

    // The reference current runs from the VDD pin down the rppd and along the GATE landing and riser.
    let resistor = instance(tile, "RREF");
    for (end, net) in [("B", "VDD"), ("A", "GATE")] {
        let terminal = tile.terminal(resistor, end).unwrap().rect;
        let plates: Vec<Rect> = shapes_of(&nets, net, Layer::Metal1).filter(|rect| rect.intersection(&terminal).is_some()).collect();
        match plates.iter().map(|rect| rect.width().min(rect.height())).max() {
            Some(narrow) => check(&mut found, format!("RREF {end} plate"), narrow, needs_nm(currents.reference_ma, METAL1_MA_PER_UM)),
            None => found.push(format!("RREF {end} has no plate")),
        }
    }
    found
}

#[test]
fn wires_carry_the_fast_corner_tail() {
    let (record, tile) = drawn();
    let found = width_faults(&record, &tile);
    assert!(found.is_empty(), "{found:#?}");
}

/// On the hand-written record, whose tail at the fast corner stops at the 22.6 mA budget.
#[test]
fn the_hand_figures_are_those_of_the_hand_record() {
    // 80 output units share 22.6 mA, and 3.3 V over 39 um of rppd at its lowest is 0.3591 mA
    let record = record::load(&common::root().join("designs/vga_hand.toml")).unwrap();
    let currents = currents(&record);
    assert_eq!(currents.tail_ma, 22.6);
    assert!((currents.device_ma["MB"] - 8.0 * 22.6 / 80.0).abs() < 1e-9);
    assert!((currents.device_ma["S55"] - 32.0 * 22.6 / 80.0).abs() < 1e-9);
    assert!((currents.device_ma["S15"] - 12.0 * 22.6 / 80.0).abs() < 1e-9);
    assert!((currents.reference_ma - 3.3 / (10210.0 * 0.9) * 1000.0).abs() < 1e-9);
}

/// On the sized record the tail at the fast corner is I_max with the reference rppd 10 % low and the word's excess.
#[test]
fn the_tail_of_the_sized_record_is_its_own() {
    let (record, _) = drawn();
    let currents = currents(&record);
    assert!((currents.tail_ma - (record.tail.max_ma / 0.9 + 0.8)).abs() < 1e-9, "{} mA", currents.tail_ma);
    assert!(currents.tail_ma < 22.6);
}

/// Replaces every top-cell shape equal to `from` by `to`.
fn redraw(tile: &mut Tile, layer: Layer, from: Rect, to: Rect) {
    let mut hits = 0;
    for shape in &mut tile.shapes {
        if shape.0 == layer && shape.1 == from {
            shape.1 = to;
            hits += 1;
        }
    }
    assert!(hits > 0, "no {layer:?} shape at {from}");
}

/// A copy drawn for a quarter of the current: every plate that the width check measures, narrowed to a
/// quarter about the edge that keeps its labels and joins.
#[test]
fn a_layout_for_a_quarter_of_the_current_is_caught() {
    let (record, mut tile) = drawn();
    let nets = Nets::trace(&tile).unwrap();
    let tail = plate_under(&tile, "TAIL", Layer::Metal2);
    redraw(&mut tile, Layer::Metal2, tail, Rect::new(tail.left, tail.top - tail.height() / 4, tail.right, tail.top));
    let bus = longest(&nets, "VSS", Layer::Metal2).unwrap();
    redraw(&mut tile, Layer::Metal2, bus, Rect::new(bus.left, bus.top - bus.height() / 4, bus.right, bus.top));
    let s5 = plate_under(&tile, "S5", Layer::Metal1);
    let quarter = Rect::new(s5.left, s5.top - s5.height() / 4, s5.right, s5.top);
    redraw(&mut tile, Layer::Metal1, s5, quarter);
    tile.labels.iter_mut().filter(|label| label.text == "S5").for_each(|label| {
        label.rect = Rect::new(label.rect.left, quarter.bottom, label.rect.right, quarter.top);
    });

    for net in ["VSS", "GATE"] {
        let rail = longest(&nets, net, Layer::Metal1).unwrap();
        redraw(&mut tile, Layer::Metal1, rail, Rect::new(rail.left, rail.top - rail.height() / 4, rail.right, rail.top));
    }
    let piece = tile.bbox_of(&tile.instances[instance(&tile, "S15_R")]);
    let collector = shapes_of(&nets, "S1", Layer::Metal2)
        .filter(|rect| rect.right > piece.left && rect.left < piece.right && rect.bottom >= piece.top)
        .min_by_key(|rect| rect.top)
        .unwrap();
    redraw(&mut tile, Layer::Metal2, collector, Rect::new(collector.left, collector.top - collector.height() / 4, collector.right, collector.top));

    let found = width_faults(&record, &tile);
    for what in [
        "TAIL Metal2 height",
        "VSS bus Metal2 height",
        "S5 rail Metal1 height",
        "VSS rail Metal1 height",
        "GATE rail Metal1 height",
        "S15_R collector Metal2 height",
    ] {
        assert!(found.iter().any(|line| line.starts_with(what)), "{what} missed: {found:#?}");
    }
}

/// The TAIL bus and a VSS trunk one grid step narrower than drawn, at the edge away from their joins.
#[test]
fn a_bus_and_a_trunk_one_grid_step_too_narrow_are_caught() {
    let (record, mut tile) = drawn();
    let nets = Nets::trace(&tile).unwrap();
    let tail = plate_under(&tile, "TAIL", Layer::Metal2);
    redraw(&mut tile, Layer::Metal2, tail, Rect::new(tail.left, tail.bottom + tiler::rules::GRID, tail.right, tail.top));
    let label = tile.labels.iter().find(|label| label.text == "VSS").unwrap().rect;
    let trunk = nets.plate("VSS", Layer::Metal2, label.center()).unwrap();
    let narrowed = if trunk.center().x < 0 {
        Rect::new(trunk.left + tiler::rules::GRID, trunk.bottom, trunk.right, trunk.top)
    } else {
        Rect::new(trunk.left, trunk.bottom, trunk.right - tiler::rules::GRID, trunk.top)
    };
    redraw(&mut tile, Layer::Metal2, trunk, narrowed);
    let found = width_faults(&record, &tile);
    for what in ["TAIL Metal2 height", "VSS trunk Metal2 width"] {
        assert!(found.iter().any(|line| line.starts_with(what)), "{what} missed: {found:#?}");
    }
}

#[test]
fn a_narrow_riser_is_caught() {
    let (record, mut tile) = drawn();
    let nets = Nets::trace(&tile).unwrap();
    let piece = tile.bbox_of(&tile.instances[instance(&tile, "S55_R")]);
    let rail = plate_under(&tile, "S5", Layer::Metal1);
    let riser = shapes_of(&nets, "S5", Layer::Metal2)
        .find(|rect| rect.right > piece.left && rect.left < piece.right && rect.top >= rail.top && rect.bottom < rail.bottom && rect.bottom >= piece.top)
        .unwrap();
    redraw(&mut tile, Layer::Metal2, riser, Rect::new(riser.left, riser.bottom, riser.left + riser.width() / 4, riser.top));
    let found = width_faults(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("S55_R riser Metal2 width")), "{found:#?}");
}

#[test]
fn a_thin_trunk_is_caught() {
    let (record, mut tile) = drawn();
    let label = tile.labels.iter().find(|label| label.text == "VSS").unwrap().rect;
    let trunk = Nets::trace(&tile).unwrap().plate("VSS", Layer::Metal2, label.center()).unwrap();
    let centre = label.center().x;
    redraw(&mut tile, Layer::Metal2, trunk, Rect::new(centre - 1_100, trunk.bottom, centre + 1_100, trunk.top));
    let found = width_faults(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("VSS trunk Metal2 width")), "{found:#?}");
}

// STRIPES
// No length of a PCell stripe carries more than 0.16 mA: the stripe is fed evenly along its length and its
// current leaves through the Via1 cuts on it, so a length carries the share fed beyond its nearest cut.

const STRIPE_MA: f64 = 0.16;

/// The current of every source and drain stripe, from the device's current, its finger count and the gates
/// beside each stripe.
fn stripe_faults(record: &record::Record, tile: &Tile) -> Vec<String> {
    let currents = currents(record);
    let nets = Nets::trace(tile).unwrap();
    let cuts: Vec<Rect> = tile.shapes.iter().filter(|(layer, _)| *layer == Layer::Via1).map(|(_, rect)| *rect).collect();
    let mut found = Vec::new();
    for (name, &ma) in &currents.device_ma {
        let pieces = drawn_as(tile, name);
        let piece_ma = ma / pieces.len() as f64;
        for index in pieces {
            let fingers = tile.fingers(index).unwrap();
            let per_finger = piece_ma / fingers.gates.len() as f64;

            // stripes and gates alternate, so a stripe's neighbours in x order are its gates
            let mut row: Vec<(i64, bool)> = fingers.gates.iter().map(|gate| (gate.center().x, true)).collect();
            row.extend(fingers.sources.iter().chain(&fingers.drains).map(|stripe| (stripe.center().x, false)));
            row.sort();
            for stripe in fingers.sources.iter().chain(&fingers.drains) {
                let at = row.iter().position(|&(x, gate)| !gate && x == stripe.center().x).unwrap();
                let left = at > 0 && row[at - 1].1;
                let right = at + 1 < row.len() && row[at + 1].1;
                let stripe_ma = per_finger * (left as u32 + right as u32) as f64;
                let mut exits: Vec<i64> = cuts
                    .iter()
                    .filter(|cut| stripe.contains(cut.center()))
                    .map(|cut| cut.center().y)
                    .collect();
                exits.sort();
                let longest = match (exits.first(), exits.last()) {
                    (Some(first), Some(last)) => {
                        let mut longest = ((first - stripe.bottom).max(stripe.top - last)) as f64;
                        for pair in exits.windows(2) {
                            longest = longest.max((pair[1] - pair[0]) as f64 / 2.0);
                        }
                        longest
                    }
                    _ => stripe.height() as f64,
                };
                let peak = stripe_ma * longest / stripe.height() as f64;
                let what = format!("{} stripe at x = {:.3} um", tile.instances[index].name, tiler::um(stripe.center().x));
                if peak > STRIPE_MA + 1e-9 {
                    found.push(format!("{what} carries {peak:.3} mA along its length, over {STRIPE_MA}"));
                }
                if exits.len() < cuts_for(stripe_ma) {
                    found.push(format!("{what} has {} Via1 cuts for {stripe_ma:.3} mA", exits.len()));
                }
                // the Metal2 strip over the stripe takes the stripe's whole current at its end
                let strip = nets
                    .members
                    .iter()
                    .filter(|member| matches!(member.piece, Piece::Shape(_)) && member.layer == Layer::Metal2)
                    .filter(|member| member.rect.left <= stripe.left && member.rect.right >= stripe.right)
                    .filter(|member| member.rect.bottom <= stripe.bottom && member.rect.top >= stripe.top)
                    .map(|member| member.rect.width())
                    .min();
                match strip {
                    Some(width) if width < needs_nm(stripe_ma, METAL2_MA_PER_UM) => {
                        found.push(format!("{what} has a Metal2 strip of {:.3} um for {stripe_ma:.3} mA", tiler::um(width)))
                    }
                    Some(_) => {}
                    None => found.push(format!("{what} has no Metal2 strip over its length")),
                }
            }
        }
    }
    found
}

#[test]
fn no_stripe_carries_more_than_its_limit() {
    let (record, tile) = drawn();
    let found = stripe_faults(&record, &tile);
    assert!(found.is_empty(), "{found:#?}");
}

#[test]
fn a_drain_stripe_with_one_pad_is_caught() {
    // the leg-5 switch carries 4.52 mA a half, 0.565 mA a drain stripe, which needs two pads
    let (record, mut tile) = drawn();
    let piece = instance(&tile, "S55_R");
    let drains = tile.fingers(piece).unwrap().drains;
    let stripe = drains[0];
    let lowest = tile
        .shapes
        .iter()
        .filter(|(layer, rect)| *layer == Layer::Via1 && stripe.contains(rect.center()))
        .map(|(_, rect)| rect.bottom)
        .min()
        .unwrap();
    tile.shapes.retain(|&(layer, rect)| !(layer == Layer::Via1 && stripe.contains(rect.center()) && rect.bottom > lowest));
    let found = stripe_faults(&record, &tile);
    assert!(
        found.iter().any(|line| line.starts_with("S55_R stripe") && line.contains("along its length")),
        "{found:#?}"
    );
}

#[test]
fn a_unit_without_its_pad_is_caught() {
    let (record, mut tile) = drawn();
    let unit = instance(&tile, "M5_L1");
    let source = tile.fingers(unit).unwrap().sources[0];
    tile.shapes.retain(|&(layer, rect)| !(layer == Layer::Via1 && source.contains(rect.center())));
    let found = stripe_faults(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("M5_L1 stripe") && line.contains("has 0 Via1 cuts")), "{found:#?}");
}

// LABELS

#[test]
fn ports_are_pins_on_their_edges_and_inner_nets_are_labelled() {
    let (record, tile) = drawn();
    let found = label_faults(&record, &tile);
    assert!(found.is_empty(), "{found:#?}");
}

fn label_faults(record: &record::Record, tile: &Tile) -> Vec<String> {
    let mut found = Vec::new();
    let nets = match Nets::trace(tile) {
        Ok(nets) => nets,
        Err(error) => return vec![format!("{error:#}")],
    };
    let bbox = tile.bbox().unwrap();
    let ports = netlist::vga_dac(record).ports;
    for label in &tile.labels {
        let covered = tile.shapes.iter().any(|&(layer, rect)| layer == label.layer && rect.intersection(&label.rect) == Some(label.rect));
        if !covered {
            found.push(format!("label {} at {} is not inside one {:?} shape", label.text, label.rect, label.layer));
        }
        if label.pin && !ports.contains(&label.text) {
            found.push(format!("pin {} is no port of the schematic", label.text));
        }
    }
    for port in &ports {
        let pins: Vec<_> = tile.labels.iter().filter(|label| label.pin && &label.text == port).collect();
        if pins.is_empty() {
            found.push(format!("port {port} has no pin"));
        }
        let (edge, layer) = match port.as_str() {
            "TAIL" | "VSS" => (bbox.top, Layer::Metal2),
            "VDD" => (bbox.top, Layer::Metal1),
            _ => (bbox.bottom, Layer::Metal1),
        };
        for pin in pins {
            let at_edge = pin.rect.top == edge || pin.rect.bottom == edge;
            if !at_edge || pin.layer != layer {
                found.push(format!("pin {port} at {} on {:?} is not on the {:?} edge at {:.3} um", pin.rect, pin.layer, layer, tiler::um(edge)));
            }
        }
    }

    // D0 drives nothing, so it has its own metal and no device terminal
    let d0 = nets.net("D0");
    if d0.is_empty() || d0.iter().any(|member| matches!(member.piece, Piece::Terminal { .. })) {
        found.push("D0 is not a piece of metal of its own".into());
    }

    // GATE on the gate bar over MREF, and each leg's source rail
    let mref = instance(tile, "MREF");
    if nets.terminal_net(mref, "G1") != Some("GATE") || nets.terminal_net(mref, "D1") != Some("GATE") {
        found.push("the GATE label does not name MREF's gate and drain".into());
    }
    for leg in 1..=5 {
        let net = format!("S{leg}");
        let named = tile.labels.iter().any(|label| label.text == net && !label.pin && label.layer == Layer::Metal1);
        if !named {
            found.push(format!("{net} has no Metal1 net label"));
        }
    }
    found
}

#[test]
fn a_pin_off_its_edge_is_caught() {
    let (record, mut tile) = drawn();
    let tail = tile.labels.iter_mut().find(|label| label.text == "TAIL").unwrap();
    tail.rect = Rect::new(tail.rect.left, tail.rect.bottom - 1_000, tail.rect.right, tail.rect.top - 1_000);
    let found = label_faults(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("pin TAIL")), "{found:#?}");
}

#[test]
fn d0_joined_to_a_line_is_caught() {
    let (record, mut tile) = drawn();
    let d0 = tile.labels.iter().find(|label| label.text == "D0").unwrap().rect;
    let d1 = tile.labels.iter().find(|label| label.text == "D1").unwrap().rect;
    tile.labels.retain(|label| label.text != "D1");
    tile.rect(Layer::Metal1, Rect::new(d0.left, d0.bottom, d1.right, d0.bottom + 300)).unwrap();
    let found = label_faults(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("D0 is not")), "{found:#?}");
}

// SYMMETRY

/// Every unit of the row has a mirror partner of the same view, leg and source net, with the opposite
/// orientation, and MREF is its own partner in the centre.
fn symmetry_faults(tile: &Tile) -> Vec<String> {
    let nets = match Nets::trace(tile) {
        Ok(nets) => nets,
        Err(error) => return vec![format!("{error:#}")],
    };
    let mref = instance(tile, "MREF");
    let row = tile.bbox_of(&tile.instances[mref]);
    let mut found = Vec::new();
    let leg = |name: &str| name.split('_').next().unwrap_or("").to_string();
    let units: Vec<usize> = (0..tile.instances.len())
        .filter(|&index| is_nmos(tile, index) && tile.bbox_of(&tile.instances[index]).bottom == row.bottom)
        .collect();
    if units.len() < 3 {
        found.push(format!("the row holds {} units", units.len()));
    }
    for &index in &units {
        let placed = &tile.instances[index];
        let mirrored = tile.bbox_of(placed).mirror_y();
        let partner = units.iter().copied().find(|&other| {
            tile.bbox_of(&tile.instances[other]) == mirrored && tile.instances[other].view == placed.view
        });
        let Some(partner) = partner else {
            found.push(format!("{} has no mirror partner", placed.name));
            continue;
        };
        let other = &tile.instances[partner];
        if partner == index {
            if placed.transform.orientation != Orientation::R0 || index != mref {
                found.push(format!("{} sits on the axis", placed.name));
            }
            continue;
        }
        if other.transform.orientation == placed.transform.orientation {
            found.push(format!("{} and {} are not mirrored", placed.name, other.name));
        }
        if leg(&other.name) != leg(&placed.name) {
            found.push(format!("{} faces {} of another leg", placed.name, other.name));
        }
        let source = |at: usize| nets.terminal_net(at, "S1").map(str::to_string);
        if source(index) != source(partner) {
            found.push(format!("{} has its source on {:?}, its partner {} on {:?}", placed.name, source(index), other.name, source(partner)));
        }
    }
    found
}

#[test]
fn the_unit_row_is_mirror_symmetric() {
    let (_, tile) = drawn();
    let found = symmetry_faults(&tile);
    assert!(found.is_empty(), "{found:#?}");
}

/// Each mirror leg has half its units on each side, with its centroid on the axis.
fn centroid_faults(record: &record::Record, tile: &Tile) -> Vec<String> {
    let mut found = Vec::new();
    for device in netlist::vga_dac(record).devices {
        let Device::Nmos(m) = device else { continue };
        if m.g != "GATE" || m.name == "MREF" {
            continue;
        }
        let centres: Vec<i64> = drawn_as(tile, &m.name).iter().map(|&index| tile.bbox_of(&tile.instances[index]).center().x).collect();
        let sum: i64 = centres.iter().sum();
        if sum != 0 {
            found.push(format!("{} has its centroid {:.3} um off the axis", m.name, tiler::um(sum) / centres.len() as f64));
        }
        let left = centres.iter().filter(|&&x| x < 0).count();
        if 2 * left != centres.len() {
            found.push(format!("{} has {left} of its {} units on the left", m.name, centres.len()));
        }
    }
    found
}

#[test]
fn every_leg_sits_on_both_sides_of_the_centre() {
    let (record, tile) = drawn();
    let found = centroid_faults(&record, &tile);
    assert!(found.is_empty(), "{found:#?}");
}

#[test]
fn two_units_swapped_across_legs_are_caught() {
    let (record, mut tile) = drawn();
    let base = instance(&tile, "MB_R1");
    let wide = instance(&tile, "M5_R16");
    let (first, second) = (tile.instances[base].transform, tile.instances[wide].transform);
    tile.instances[base].transform = second;
    tile.instances[wide].transform = first;
    let found = centroid_faults(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("MB has its centroid")), "{found:#?}");
    assert!(found.iter().any(|line| line.starts_with("M5 has its centroid")), "{found:#?}");
}

#[test]
fn a_unit_moved_off_its_slot_is_caught() {
    let (_, mut tile) = drawn();
    let index = instance(&tile, "M3_R2");
    tile.instances[index].transform.origin.x += 5;
    let found = symmetry_faults(&tile);
    assert!(found.iter().any(|line| line == "M3_R2 has no mirror partner"), "{found:#?}");
}

#[test]
fn a_unit_on_the_wrong_rail_is_caught() {
    // M5_R1's source strip crosses every rail down to S5, so a cut moved up to S1 puts it on S1
    let (_, mut tile) = drawn();
    let unit = instance(&tile, "M5_R1");
    let source = tile.fingers(unit).unwrap().sources[0];
    let s5 = plate_under(&tile, "S5", Layer::Metal1);
    let s1 = plate_under(&tile, "S1", Layer::Metal1);
    let mut moved = 0;
    for shape in &mut tile.shapes {
        let cut = shape.1;
        if shape.0 == Layer::Via1 && cut.left >= source.left - 100 && cut.right <= source.right + 100 && cut.bottom >= s5.bottom && cut.top <= s5.top {
            shape.1 = Rect::new(cut.left, s1.bottom + 100, cut.right, s1.bottom + 290);
            moved += 1;
        }
    }
    assert!(moved > 0);
    let found = symmetry_faults(&tile);
    assert!(found.iter().any(|line| line.starts_with("M5_R1 has its source on Some(\"S1\")")), "{found:#?}");
}

// LATCH-UP
// The kit's LU.b asks for a pSD substrate tie within 20 um of every nmos.

const LATCHUP_UM: f64 = 20.0;

fn latchup_faults(tile: &Tile) -> Vec<String> {
    let taps: Vec<Rect> = tile
        .instances
        .iter()
        .filter(|instance| tile.views[instance.view].kind == DeviceKind::Ptap)
        .map(|instance| tile.bbox_of(instance))
        .collect();
    let mut found = Vec::new();
    for (index, placed) in tile.instances.iter().enumerate() {
        if !is_nmos(tile, index) {
            continue;
        }
        let active = tile.fingers(index).unwrap().active;
        let nearest = taps.iter().map(|tap| active.gap(tap).max(0)).min();
        match nearest {
            Some(gap) if tiler::um(gap) <= LATCHUP_UM => {}
            _ => found.push(format!("{} has no tap within {LATCHUP_UM} um", placed.name)),
        }
    }
    found
}

#[test]
fn every_nmos_has_a_tap_within_reach() {
    let (_, tile) = drawn();
    let found = latchup_faults(&tile);
    assert!(found.is_empty(), "{found:#?}");
}

#[test]
fn a_row_that_lost_its_outer_taps_is_caught() {
    let (_, mut tile) = drawn();
    let outer: Vec<String> = tile
        .instances
        .iter()
        .filter(|instance| tile.views[instance.view].kind == DeviceKind::Ptap && tile.bbox_of(instance).center().x.abs() > 30_000)
        .map(|instance| instance.name.clone())
        .collect();
    assert!(!outer.is_empty());
    tile.instances.retain(|instance| !outer.contains(&instance.name));
    let found = latchup_faults(&tile);
    assert!(found.iter().any(|line| line.starts_with("DUMMY_R has no tap")), "{found:#?}");
}
