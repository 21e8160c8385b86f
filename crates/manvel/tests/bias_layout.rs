use std::collections::{BTreeMap, BTreeSet};

use manvel::{layout, netlist, record};
use spice::Device;
use tiler::{Layer, Nets, Orientation, Piece, Rect, Tile};

mod common;
use common::{bias_currents, instance};

fn drawn() -> (record::Record, Tile) {
    common::drawn(layout::bias::draw)
}

/// The piece of metal that a terminal of a placed device touches.
fn piece_of(nets: &Nets, index: usize, terminal: &str) -> usize {
    let member = nets
        .members
        .iter()
        .position(|member| member.piece == Piece::Terminal { instance: index } && member.terminal.as_deref() == Some(terminal))
        .unwrap_or_else(|| panic!("instance {index} has no terminal {terminal}"));
    nets.group_of(member)
}

fn resistors(record: &record::Record) -> Vec<spice::Rppd> {
    netlist::vga_bias(record)
        .devices
        .into_iter()
        .filter_map(|device| match device {
            Device::Rppd(r) => Some(r),
            _ => None,
        })
        .collect()
}

// NETS
// The ports come in labelled pieces, and the joints CT and CB of each cascode half carry no label. The end of a
// resistor on a labelled net tells which end is which, and both ends that the schematic puts on one unlabelled
// net must touch one piece of metal that no label and no other net touches.

fn net_faults(record: &record::Record, tile: &Tile) -> Vec<String> {
    let nets = match Nets::trace(tile) {
        Ok(nets) => nets,
        Err(error) => return vec![format!("{error:#}")],
    };
    let labelled: BTreeSet<&str> = tile.labels.iter().map(|label| label.text.as_str()).collect();
    let mut found = Vec::new();
    let mut unlabelled: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    let mut drawn = vec![false; tile.instances.len()];
    for r in resistors(record) {
        let Some(index) = tile.instances.iter().position(|instance| instance.name == r.name) else {
            found.push(format!("{} is not drawn", r.name));
            continue;
        };
        drawn[index] = true;
        let pieces = [piece_of(&nets, index, "A"), piece_of(&nets, index, "B")];
        let names = pieces.map(|piece| nets.names.get(&piece).map(String::as_str));
        let fits = |wanted: [&str; 2]| {
            (0..2).all(|end| {
                if labelled.contains(wanted[end]) {
                    names[end] == Some(wanted[end])
                } else {
                    names[end].is_none()
                }
            })
        };
        let wanted = if fits([&r.a, &r.b]) {
            [r.a.clone(), r.b.clone()]
        } else if fits([&r.b, &r.a]) {
            [r.b.clone(), r.a.clone()]
        } else {
            found.push(format!("{} ends sit on {names:?}, the schematic says {} and {}", r.name, r.a, r.b));
            continue;
        };
        for end in 0..2 {
            if !labelled.contains(wanted[end].as_str()) {
                unlabelled.entry(wanted[end].clone()).or_default().insert(pieces[end]);
            }
        }
    }
    let mut owner: BTreeMap<usize, &str> = BTreeMap::new();
    for (net, pieces) in &unlabelled {
        if pieces.len() != 1 {
            found.push(format!("{net} is drawn in {} pieces", pieces.len()));
        }
        for piece in pieces {
            if let Some(other) = owner.insert(*piece, net) {
                found.push(format!("{other} and {net} share one piece of metal"));
            }
        }
    }
    for (index, drawn) in drawn.iter().enumerate() {
        if !drawn {
            found.push(format!("{} belongs to no schematic device", tile.instances[index].name));
        }
    }
    found
}

#[test]
fn every_resistor_sits_on_its_schematic_nets() {
    let (record, tile) = drawn();
    assert_eq!(resistors(&record).len(), 12);
    let found = net_faults(&record, &tile);
    assert!(found.is_empty(), "{found:#?}");
}

#[test]
fn swapped_input_labels_are_caught() {
    let (record, mut tile) = drawn();
    for label in &mut tile.labels {
        label.text = match label.text.as_str() {
            "INP" => "INN".to_string(),
            "INN" => "INP".to_string(),
            other => other.to_string(),
        };
    }
    let found = net_faults(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("RIT1 ends")), "{found:#?}");
}

#[test]
fn a_cascode_joint_left_open_is_caught() {
    let (record, mut tile) = drawn();
    let upper = tile.terminal(instance(&tile, "RCT1A"), "A").unwrap().rect;
    tile.shapes.retain(|&(layer, rect)| !(layer == Layer::Metal1 && rect.intersection(&upper).is_some()));
    let found = net_faults(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("CT1 is drawn in 2 pieces")), "{found:#?}");
}

#[test]
fn a_cascode_joint_shorted_to_vss_is_caught() {
    let (record, mut tile) = drawn();
    let joint = tile.terminal(instance(&tile, "RCB1A"), "A").unwrap().rect;
    let vss = tile.labels.iter().find(|label| label.text == "VSS" && label.rect.left < 0).unwrap().rect;
    tile.rect(Layer::Metal1, Rect::new(joint.left, vss.top - 100, joint.right, joint.top)).unwrap();
    let found = net_faults(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("RCB1A ends")), "{found:#?}");
}

// PORTS
// The two sides are joined only in vga, so VDD, VSS and VCAS are one labelled piece on each side, and INP and
// INN one piece on theirs. Nothing is drawn where vga places the core between them.

fn port_faults(record: &record::Record, tile: &Tile) -> Vec<String> {
    let nets = match Nets::trace(tile) {
        Ok(nets) => nets,
        Err(error) => return vec![format!("{error:#}")],
    };
    let mut found = Vec::new();
    let ports = netlist::vga_bias(record).ports;
    let pins: Vec<&str> = tile.labels.iter().filter(|label| label.pin).map(|label| label.text.as_str()).collect();
    for port in &ports {
        let sides: Vec<i64> = tile
            .labels
            .iter()
            .filter(|label| label.pin && label.text == *port)
            .map(|label| label.rect.center().x.signum())
            .collect();
        let wanted: &[i64] = match port.as_str() {
            "INP" => &[-1],
            "INN" => &[1],
            _ => &[-1, 1],
        };
        let mut seen = sides.clone();
        seen.sort();
        if seen != wanted {
            found.push(format!("{port} is a pin on the sides {sides:?}, expected {wanted:?}"));
        }
    }
    if let Some(stray) = pins.iter().find(|pin| !ports.iter().any(|port| port == *pin)) {
        found.push(format!("{stray} is a pin but no port"));
    }
    for (index, member) in nets.members.iter().enumerate() {
        if member.rect.left < 0 && member.rect.right > 0 {
            found.push(format!("{:?} at {} crosses the middle", member.layer, member.rect));
        }
        let group = nets.group_of(index);
        let side = member.rect.center().x.signum();
        let across = nets.members.iter().enumerate().any(|(other, joined)| nets.group_of(other) == group && joined.rect.center().x.signum() != side);
        if across {
            found.push(format!("the piece of {:?} at {} reaches the other side", member.layer, member.rect));
            break;
        }
    }
    found
}

#[test]
fn ports_are_pieces_on_their_own_sides() {
    let (record, tile) = drawn();
    let found = port_faults(&record, &tile);
    assert!(found.is_empty(), "{found:#?}");
}

#[test]
fn an_input_pin_on_the_wrong_side_is_caught() {
    let (record, mut tile) = drawn();
    let inp = tile.labels.iter_mut().find(|label| label.text == "INP").unwrap();
    inp.text = "INN".to_string();
    let found = port_faults(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("INP is a pin")), "{found:#?}");
}

// SYMMETRY

fn partner_name(name: &str) -> String {
    name.chars().map(|c| match c {
        '1' => '2',
        '2' => '1',
        other => other,
    })
    .collect()
}

fn key(layer: Layer, rect: Rect) -> (Layer, i64, i64, i64, i64) {
    (layer, rect.left, rect.bottom, rect.right, rect.top)
}

/// Side 2 is the mirror image of side 1: every shape, every resistor with its partner of the other side
/// turned the other way, and every label, INN for INP.
fn symmetry_faults(tile: &Tile) -> Vec<String> {
    let mut found = Vec::new();
    let mut shapes: Vec<_> = tile.shapes.iter().map(|&(layer, rect)| key(layer, rect)).collect();
    let mut mirrored: Vec<_> = tile.shapes.iter().map(|&(layer, rect)| key(layer, rect.mirror_y())).collect();
    shapes.sort();
    mirrored.sort();
    for shape in &shapes {
        if mirrored.binary_search(shape).is_err() {
            found.push(format!("the shape {shape:?} has no mirror image"));
        }
    }
    for placed in &tile.instances {
        let name = partner_name(&placed.name);
        let Some(partner) = tile.instances.iter().find(|other| other.name == name) else {
            found.push(format!("{} has no partner {name}", placed.name));
            continue;
        };
        if tile.bbox_of(partner) != tile.bbox_of(placed).mirror_y() || partner.view != placed.view {
            found.push(format!("{name} is not the mirror image of {}", placed.name));
        }
        if partner.transform.orientation == placed.transform.orientation {
            found.push(format!("{name} and {} face the same way", placed.name));
        }
    }
    for label in &tile.labels {
        let text = match label.text.as_str() {
            "INP" => "INN",
            "INN" => "INP",
            other => other,
        };
        if !tile.labels.iter().any(|other| other.text == text && other.rect == label.rect.mirror_y() && other.pin == label.pin) {
            found.push(format!("the label {} has no mirror image {text}", label.text));
        }
    }
    found
}

#[test]
fn side_2_is_the_mirror_image_of_side_1() {
    let (_, tile) = drawn();
    let found = symmetry_faults(&tile);
    assert!(found.is_empty(), "{found:#?}");
    let left = tile.instances.iter().filter(|instance| instance.transform.orientation == Orientation::R0).count();
    assert_eq!(left, 6, "side 1 holds {left} resistors");
}

#[test]
fn a_resistor_moved_on_one_side_is_caught() {
    let (_, mut tile) = drawn();
    let moved = instance(&tile, "RIB2");
    tile.instances[moved].transform.origin.y += tiler::rules::GRID;
    let found = symmetry_faults(&tile);
    assert!(found.iter().any(|line| line.contains("not the mirror image")), "{found:#?}");
}

// WIRE WIDTHS
// Every piece of top-cell Metal1 carries at most the current of its net on one side, so its narrower side is
// checked against that current at 1 mA per um (JMAXM1). RIT carries its divider and the bases it feeds, and so
// does the input joint, and the top segments carry their half and a side's share of the cascode bases.

const METAL1_MA_PER_UM: f64 = 1.0;

fn needs_nm(ma: f64) -> i64 {
    (ma / METAL1_MA_PER_UM * 1000.0).ceil() as i64
}

/// The current of each piece of metal that a resistor end touches, with the name of its net.
fn piece_currents(record: &record::Record, tile: &Tile, nets: &Nets) -> BTreeMap<usize, (String, f64)> {
    let currents = bias_currents(record);
    let mut pieces = BTreeMap::new();
    for side in [1, 2] {
        let input = if side == 1 { "INP" } else { "INN" };
        let ends = [
            (format!("RIT{side}"), "B", "VDD", currents.supply_ma()),
            (format!("RIT{side}"), "A", input, currents.input_ma + currents.base_ma),
            (format!("RCB{side}B"), "A", "VSS", currents.ground_ma()),
            (format!("RCT{side}A"), "A", "CT", currents.cascode_ma + currents.base_ma),
            (format!("RCT{side}B"), "A", "VCAS", currents.cascode_ma + currents.base_ma),
            (format!("RCB{side}A"), "A", "CB", currents.cascode_ma),
        ];
        for (device, end, net, ma) in ends {
            pieces.insert(piece_of(nets, instance(tile, &device), end), (format!("{net} of side {side}"), ma));
        }
    }
    pieces
}

fn width_faults(record: &record::Record, tile: &Tile) -> Vec<String> {
    let nets = match Nets::trace(tile) {
        Ok(nets) => nets,
        Err(error) => return vec![format!("{error:#}")],
    };
    let pieces = piece_currents(record, tile, &nets);
    let mut found = Vec::new();
    if pieces.len() != 12 {
        found.push(format!("the ends of the resistors touch {} pieces of metal, the schematic has 12 nets", pieces.len()));
    }
    for (index, member) in nets.members.iter().enumerate() {
        if member.layer != Layer::Metal1 || !matches!(member.piece, Piece::Shape(_)) {
            continue;
        }
        let Some((net, ma)) = pieces.get(&nets.group_of(index)) else {
            found.push(format!("Metal1 at {} touches no resistor", member.rect));
            continue;
        };
        let narrow = member.rect.width().min(member.rect.height());
        if narrow < needs_nm(*ma) {
            found.push(format!("{net} Metal1 at {} is {:.3} um, {ma:.3} mA needs {:.3} um", member.rect, tiler::um(narrow), tiler::um(needs_nm(*ma))));
        }
    }

    // a plate covers every resistor end from side to side, so that no PCell strip carries the current
    for (index, placed) in tile.instances.iter().enumerate() {
        for end in ["A", "B"] {
            let terminal = tile.terminal(index, end).unwrap().rect;
            let covered = tile.shapes.iter().any(|&(layer, rect)| layer == Layer::Metal1 && rect.intersection(&terminal) == Some(terminal));
            if !covered {
                found.push(format!("{} {end} has no Metal1 plate over all of it", placed.name));
            }
        }
    }
    found
}

#[test]
fn wires_carry_the_fast_corner_current() {
    let (record, tile) = drawn();
    let found = width_faults(&record, &tile);
    assert!(found.is_empty(), "{found:#?}");
}

#[test]
fn the_hand_currents_agree_with_the_record() {
    let (record, _) = drawn();
    let currents = bias_currents(&record);
    let both_ma = 2.0 * currents.ground_ma();
    let record_ma = record.bias.supply_ma(0.9);
    assert!((both_ma / record_ma - 1.0).abs() < 1e-9, "both networks draw {both_ma:.4} mA by hand, {record_ma:.4} mA by the record");
    assert!(both_ma <= record::BIAS_MA_MAX, "both networks draw {both_ma:.4} mA");
}

/// The input joint's pad over RIT one grid step thinner than its current needs, at its own top edge.
#[test]
fn an_input_joint_one_grid_step_too_thin_is_caught() {
    let (record, mut tile) = drawn();
    let currents = bias_currents(&record);
    let thin = needs_nm(currents.input_ma + currents.base_ma) - tiler::rules::GRID;
    let end = tile.terminal(instance(&tile, "RIT1"), "A").unwrap().rect;
    for (layer, rect) in tile.shapes.iter_mut() {
        if *layer == Layer::Metal1 && rect.intersection(&end) == Some(end) {
            *rect = Rect::new(rect.left, rect.top - thin, rect.right, rect.top);
        }
    }
    let found = width_faults(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("INP of side 1 Metal1")), "{found:#?}");
}

#[test]
fn a_narrowed_supply_strip_is_caught() {
    let (record, mut tile) = drawn();
    let end = tile.terminal(instance(&tile, "RCT2A"), "B").unwrap().rect;
    for (layer, rect) in tile.shapes.iter_mut() {
        if *layer == Layer::Metal1 && rect.intersection(&end) == Some(end) {
            *rect = Rect::new(rect.left, rect.bottom + rect.height() / 4, rect.right, rect.top);
        }
    }
    let found = width_faults(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("VDD of side 2 Metal1")), "{found:#?}");
}
