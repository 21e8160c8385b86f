use std::collections::{BTreeMap, BTreeSet};

use manvel::{layout, netlist, record};
use spice::Device;
use tiler::{Layer, Nets, Piece, Rect, Tile};

mod common;
use common::{bias_currents, instance, root, terminals_of};

fn drawn() -> (record::Record, Tile) {
    common::drawn(layout::vga::draw)
}

// FLATTENED NAMES
// A net of a cell is named in vga as the instance's net on that port, or as signoff flattens an inner net:
// xcore_c1 for xcore/C1.

/// The cells of vga with the prefix of their drawn instances, the instance name and the schematic.
fn cells(record: &record::Record) -> Vec<(&'static str, String, spice::Subckt)> {
    vec![
        ("core", "xcore".to_string(), netlist::vga_core(record)),
        ("dac", "xdac".to_string(), netlist::vga_dac(record)),
        ("bias", "xbias".to_string(), netlist::vga_bias(record)),
    ]
}

fn flattened(record: &record::Record, instance: &str, net: &str) -> String {
    let cell = cells(record).into_iter().find(|(_, name, _)| name == instance).map(|(_, _, cell)| cell).unwrap();
    let placed = netlist::vga(record)
        .devices
        .into_iter()
        .find_map(|device| match device {
            Device::Instance(x) if x.name == instance => Some(x),
            _ => None,
        })
        .unwrap_or_else(|| panic!("vga has no instance {instance}"));
    match cell.ports.iter().position(|port| port == net) {
        Some(at) => placed.nets[at].clone(),
        None => format!("{instance}_{}", net.to_ascii_lowercase()),
    }
}

/// The instances of vga that draw one schematic device of a cell: `core.Q1A`, `bias.RIT1`, or the units and
/// halves `dac.M1_R3` of a leg.
fn drawn_as(tile: &Tile, cell: &str, device: &str) -> Vec<usize> {
    let name = format!("{cell}.{device}");
    let prefix = format!("{name}_");
    (0..tile.instances.len())
        .filter(|&index| {
            let drawn = &tile.instances[index].name;
            *drawn == name || drawn.starts_with(&prefix)
        })
        .collect()
}

// NETS
// Every device terminal against the flattened net of its schematic, by tracing vga's top cell alone. A
// terminal on a net that vga labels must touch metal of that label. The joints of the cascode halves carry
// no label, so the ends that the schematic puts on one of them must touch one piece of metal that no label
// and no other net touches. The end of a resistor on a labelled net tells which end is which.

fn piece_of(nets: &Nets, index: usize, terminal: &str) -> Option<usize> {
    let member = nets
        .members
        .iter()
        .position(|member| member.piece == Piece::Terminal { instance: index } && member.terminal.as_deref() == Some(terminal))?;
    Some(nets.group_of(member))
}

fn terminal_mismatches(record: &record::Record, tile: &Tile) -> Vec<String> {
    let nets = match Nets::trace(tile) {
        Ok(nets) => nets,
        Err(error) => return vec![format!("{error:#}")],
    };
    let labelled: BTreeSet<&str> = tile.labels.iter().map(|label| label.text.as_str()).collect();
    let mut unlabelled: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    let mut found = Vec::new();
    let mut checked = vec![false; tile.instances.len()];

    // whether a terminal fits a net, and the piece that an unlabelled net then takes
    let fits = |index: usize, terminal: &str, wanted: &str| -> (bool, Option<usize>) {
        let piece = piece_of(&nets, index, terminal);
        let name = piece.and_then(|piece| nets.names.get(&piece)).map(String::as_str);
        if labelled.contains(wanted) {
            (name == Some(wanted), None)
        } else {
            (name.is_none(), piece)
        }
    };
    let mut take = |found: &mut Vec<String>, index: usize, terminal: &str, wanted: &str| {
        match fits(index, terminal, wanted) {
            (true, Some(piece)) => {
                unlabelled.entry(wanted.to_string()).or_default().insert(piece);
            }
            (true, None) => {}
            (false, _) => {
                let drawn = nets.terminal_net(index, terminal);
                found.push(format!("{} {terminal} sits on {drawn:?}, the schematic says {wanted}", tile.instances[index].name));
            }
        }
    };

    for (cell, instance, subckt) in cells(record) {
        for device in subckt.devices {
            let (name, terminals): (String, Vec<(char, String)>) = match &device {
                Device::Npn(q) => (q.name.clone(), vec![('C', q.c.clone()), ('B', q.b.clone()), ('E', q.e.clone())]),
                Device::Nmos(m) => (m.name.clone(), vec![('G', m.g.clone()), ('S', m.s.clone()), ('D', m.d.clone())]),
                Device::Rppd(r) => (r.name.clone(), vec![('A', r.a.clone()), ('B', r.b.clone())]),
                Device::Instance(x) => {
                    found.push(format!("{cell} holds the cell instance {}", x.name));
                    continue;
                }
            };
            let pieces = drawn_as(tile, cell, &name);
            if pieces.is_empty() {
                found.push(format!("{cell}.{name} is not drawn"));
            }
            let wanted: Vec<String> = terminals.iter().map(|(_, net)| flattened(record, &instance, net)).collect();
            for index in pieces {
                checked[index] = true;
                match &device {
                    Device::Npn(_) => {
                        for ((kind, _), net) in terminals.iter().zip(&wanted) {
                            take(&mut found, index, &kind.to_string(), net);
                        }
                    }
                    Device::Rppd(_) => {
                        let straight = fits(index, "A", &wanted[0]).0 && fits(index, "B", &wanted[1]).0;
                        let crossed = fits(index, "A", &wanted[1]).0 && fits(index, "B", &wanted[0]).0;
                        if straight || !crossed {
                            take(&mut found, index, "A", &wanted[0]);
                            take(&mut found, index, "B", &wanted[1]);
                        } else {
                            take(&mut found, index, "A", &wanted[1]);
                            take(&mut found, index, "B", &wanted[0]);
                        }
                    }
                    _ => {
                        for ((kind, _), net) in terminals.iter().zip(&wanted) {
                            for terminal in terminals_of(tile, index, *kind) {
                                take(&mut found, index, &terminal, net);
                            }
                        }
                    }
                }
            }
        }
    }

    // taps and dummies sit on VSS
    for index in 0..tile.instances.len() {
        let name = tile.instances[index].name.clone();
        if name.starts_with("core.TAP") || name.starts_with("dac.TAP") {
            checked[index] = true;
            take(&mut found, index, "T", "VSS");
        }
        if name.starts_with("dac.DUMMY") {
            checked[index] = true;
            for kind in ['G', 'S', 'D'] {
                for terminal in terminals_of(tile, index, kind) {
                    take(&mut found, index, &terminal, "VSS");
                }
            }
        }
    }
    for (index, checked) in checked.iter().enumerate() {
        if !checked {
            found.push(format!("{} belongs to no schematic device", tile.instances[index].name));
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
    found
}

#[test]
fn every_terminal_sits_on_its_flattened_net() {
    let (record, tile) = drawn();
    let found = terminal_mismatches(&record, &tile);
    assert!(found.is_empty(), "{}", found.join("\n"));
}

#[test]
fn swapped_emitter_labels_are_caught() {
    let (record, mut tile) = drawn();
    let e1 = tile.labels.iter().position(|label| label.text == "xcore_e1").unwrap();
    let e2 = tile.labels.iter().position(|label| label.text == "xcore_e2").unwrap();
    tile.labels[e1].text = "xcore_e2".to_string();
    tile.labels[e2].text = "xcore_e1".to_string();
    assert!(!terminal_mismatches(&record, &tile).is_empty());
}

#[test]
fn a_leg_source_label_on_another_leg_is_caught() {
    let (record, mut tile) = drawn();
    let s1 = tile.labels.iter().position(|label| label.text == "xdac_s1").unwrap();
    let s2 = tile.labels.iter().position(|label| label.text == "xdac_s2").unwrap();
    tile.labels[s1].text = "xdac_s2".to_string();
    tile.labels[s2].text = "xdac_s1".to_string();
    assert!(!terminal_mismatches(&record, &tile).is_empty());
}

#[test]
fn a_bias_input_left_open_is_caught() {
    let (record, mut tile) = drawn();
    let strip = tile.labels.iter().find(|label| label.text == "INP").unwrap().rect;
    let column = tile.terminal(instance(&tile, "bias.RIB1"), "B").unwrap().rect;
    tile.shapes.retain(|&(layer, rect)| !(layer == Layer::Metal1 && rect.bottom == strip.bottom && rect.left == column.left));
    let found = terminal_mismatches(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("bias.RIT1") || line.starts_with("bias.RIB1")), "{found:#?}");
}

#[test]
fn two_cascode_joints_on_one_piece_are_caught() {
    // CT1 and CB1 joined around the outer column
    let (record, mut tile) = drawn();
    let ct = tile.terminal(instance(&tile, "bias.RCT1A"), "A").unwrap().rect;
    let cb = tile.terminal(instance(&tile, "bias.RCB1B"), "B").unwrap().rect;
    tile.rect(Layer::Metal1, Rect::new(cb.left - 1000, cb.bottom, cb.left, ct.top)).unwrap();
    tile.rect(Layer::Metal1, Rect::new(cb.left - 1000, ct.bottom, ct.right, ct.top)).unwrap();
    let found = terminal_mismatches(&record, &tile);
    assert!(found.iter().any(|line| line.contains("share one piece")), "{found:#?}");
}

// PROBES AND PORTS
// Under a layout fault a net keeps its name only where it carries a label in the top cell, so every inner
// net that a bench probes must be labelled there with its flattened name, and so must the cascode base.

fn probes(deck: &str) -> Vec<String> {
    let text = std::fs::read_to_string(root().join(deck)).unwrap();
    let mut found = Vec::new();
    for (at, _) in text.match_indices("xdut.") {
        let rest = &text[at + "xdut.".len()..];
        let end = rest.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == '.' || c == '$')).unwrap_or(rest.len());
        found.push(rest[..end].to_string());
    }
    found
}

fn label_faults(tile: &Tile, probes: &[String]) -> Vec<String> {
    let mut found = Vec::new();
    for probe in probes {
        let names: Vec<String> = if let Some(stem) = probe.strip_suffix("$leg") {
            (1..=5).map(|leg| format!("{stem}{leg}")).collect()
        } else {
            vec![probe.clone()]
        };
        for name in names {
            let flattened = name.replace('.', "_");
            if !tile.labels.iter().any(|label| label.text.eq_ignore_ascii_case(&flattened)) {
                found.push(format!("the bench probes xdut.{name}, and vga has no label {flattened}"));
            }
        }
    }
    found
}

#[test]
fn every_probed_net_is_labelled_with_its_flattened_name() {
    let (_, tile) = drawn();
    let mut probed = probes("benches/vga/dc.sp");
    probed.extend(probes("benches/vga/ac.sp"));
    assert!(probed.iter().any(|probe| probe == "xcore.c1"), "no probes read from the decks: {probed:?}");
    let found = label_faults(&tile, &probed);
    assert!(found.is_empty(), "{}", found.join("\n"));
}

#[test]
fn the_probed_nets_and_the_cascode_base_are_labelled() {
    let (_, tile) = drawn();
    let mut wanted = vec!["xcore_c1", "xcore_c2", "xcore_e1", "xcore_e2", "TAIL", "xdac_gate", "VCAS"];
    let sources: Vec<String> = (1..=5).map(|leg| format!("xdac_s{leg}")).collect();
    wanted.extend(sources.iter().map(String::as_str));
    for name in wanted {
        assert!(tile.labels.iter().any(|label| !label.pin && label.text == name), "vga has no inner label {name}");
    }
}

#[test]
fn a_missing_probe_label_is_caught() {
    let (_, mut tile) = drawn();
    tile.labels.retain(|label| label.text != "xdac_gate");
    assert!(!label_faults(&tile, &probes("benches/vga/dc.sp")).is_empty());
}

#[test]
fn every_port_is_a_pin_once() {
    let (record, tile) = drawn();
    let pins: Vec<&str> = tile.labels.iter().filter(|label| label.pin).map(|label| label.text.as_str()).collect();
    let ports = netlist::vga(&record).ports;
    for port in &ports {
        assert_eq!(pins.iter().filter(|pin| *pin == port).count(), 1, "port {port} is not labelled once as a pin");
    }
    assert_eq!(pins.len(), ports.len(), "pins {pins:?} against ports {ports:?}");
    assert!(!ports.iter().any(|port| port == "VCAS"), "VCAS is an inner net of vga");
}

// JOIN CURRENTS
// From the record's tail at the fast corner, the schematic's rppd and the process limits, apart from the layout code: the
// tail strap carries the whole tail at 2 mA per um of Metal2, each half of the VSS bar half the tail, the
// reference and the return of one bias side at 1 mA per um of Metal1, and each Via1 cut 0.4 mA. The supply
// feed carries the reference and one bias side on the left, and its cuts in the middle both sides and the
// reference. The joins into the core's base strips carry the bases of one side.

const METAL1_MA_PER_UM: f64 = 1.0;
const METAL2_MA_PER_UM: f64 = 2.0;
const VIA1_MA: f64 = 0.4;
/// The reference current at most, VDD over RREF with the rppd 10 % low and the diode shorted.
fn reference_ma_max(record: &record::Record) -> f64 {
    let reference = &record.dac.reference;
    3.3 / ((260.0 * reference.l_um + 2.0 * 35.0) / reference.w_um * 0.9) * 1000.0
}

fn needs_nm(ma: f64, per_um: f64) -> i64 {
    (ma / per_um * 1000.0).ceil() as i64
}

fn cuts_for(ma: f64) -> usize {
    ((ma / VIA1_MA) - 1e-9).ceil().max(1.0) as usize
}

fn shapes_on<'a>(nets: &'a Nets, net: &'a str, layer: Layer) -> impl Iterator<Item = Rect> + 'a {
    nets.members
        .iter()
        .enumerate()
        .filter(move |(index, member)| {
            member.layer == layer && member.terminal.is_none() && nets.names.get(&nets.group_of(*index)).map(String::as_str) == Some(net)
        })
        .map(|(_, member)| member.rect)
}

fn cuts_between(tile: &Tile, upper: &Rect, lower: &Rect) -> usize {
    tile.shapes
        .iter()
        .filter(|(layer, cut)| *layer == Layer::Via1 && upper.intersection(cut) == Some(*cut) && lower.intersection(cut) == Some(*cut))
        .count()
}

/// The Metal1 of VSS under the port's text, which the join draws as the bar.
fn vss_bar(nets: &Nets, tile: &Tile) -> Option<Rect> {
    let port = tile.labels.iter().find(|label| label.pin && label.text == "VSS")?;
    shapes_on(nets, "VSS", Layer::Metal1).filter(|rect| rect.contains(port.rect.center())).max_by_key(|rect| rect.width())
}

/// The widest Metal2 of TAIL that crosses the core's lower edge.
fn tail_strap(nets: &Nets, tile: &Tile) -> Option<Rect> {
    let core_box = tile.instances.iter().filter(|i| i.name.starts_with("core.")).map(|i| tile.bbox_of(i)).reduce(|a, b| a.union(&b))?;
    shapes_on(nets, "TAIL", Layer::Metal2)
        .filter(|rect| rect.top > core_box.bottom && rect.bottom < core_box.bottom)
        .max_by_key(|rect| rect.width())
}

/// The Metal2 of VDD along the top edge that spans the middle.
fn supply_feed(nets: &Nets) -> Option<Rect> {
    shapes_on(nets, "VDD", Layer::Metal2).filter(|rect| rect.left < 0 && rect.right > 0).max_by_key(|rect| rect.width())
}

fn join_faults(record: &record::Record, tile: &Tile) -> Vec<String> {
    let mut found = Vec::new();
    let nets = match Nets::trace(tile) {
        Ok(nets) => nets,
        Err(error) => return vec![format!("{error:#}")],
    };
    let bias = bias_currents(record);
    let tail_ma = common::fast_tail_ma(record);
    let reference_ma = reference_ma_max(record);
    let half_vss_ma = (tail_ma + reference_ma) / 2.0 + bias.ground_ma();

    let Some(strap) = tail_strap(&nets, tile) else { return vec!["no Metal2 of TAIL crosses into the core".to_string()] };
    if strap.width() < needs_nm(tail_ma, METAL2_MA_PER_UM) {
        found.push(format!("tail strap {strap} is narrower than {tail_ma} mA needs"));
    }
    let plate = shapes_on(&nets, "TAIL", Layer::Metal1).filter(|rect| rect.intersection(&strap).is_some()).max_by_key(|rect| rect.width());
    let cuts = plate.map_or(0, |plate| cuts_between(tile, &strap, &plate));
    let need = (tail_ma / VIA1_MA).ceil() as usize;
    if cuts < need {
        found.push(format!("{cuts} Via1 cuts join the tail strap to the tail plate, {tail_ma} mA needs {need}"));
    }

    // the VSS bar joins both trunks and carries half the return each side of the middle
    let Some(bar) = vss_bar(&nets, tile) else { return vec!["no Metal1 of VSS under the VSS port".to_string()] };
    if bar.height() < needs_nm(half_vss_ma, METAL1_MA_PER_UM) {
        found.push(format!("VSS bar {bar} is lower than {half_vss_ma:.2} mA needs"));
    }
    let need = cuts_for((tail_ma + reference_ma) / 2.0);
    for (side, on_side) in [("left", -1), ("right", 1)] {
        // a trunk may be drawn in pieces, one above the other
        let trunk = shapes_on(&nets, "VSS", Layer::Metal2)
            .filter(|rect| rect.center().x.signum() == on_side && rect.left.abs().min(rect.right.abs()) > bar.width() / 4)
            .filter(|rect| rect.intersection(&bar).is_some() || rect.top == bar.bottom)
            .reduce(|a, b| a.union(&b));
        let Some(trunk) = trunk else {
            found.push(format!("no {side} trunk meets the VSS bar"));
            continue;
        };
        let cuts = tile
            .shapes
            .iter()
            .filter(|(layer, cut)| {
                *layer == Layer::Via1
                    && cut.center().x.signum() == on_side
                    && bar.intersection(cut) == Some(*cut)
                    && trunk.intersection(cut) == Some(*cut)
            })
            .count();
        if cuts < need {
            found.push(format!("{cuts} Via1 cuts join the {side} trunk to the VSS bar, needs {need}"));
        }
    }

    // the riser to RREF carries the reference
    let riser = shapes_on(&nets, "VDD", Layer::Metal2).max_by_key(|rect| rect.height());
    match riser {
        Some(riser) if riser.width() >= needs_nm(reference_ma, METAL2_MA_PER_UM) => {}
        other => found.push(format!("VDD riser {other:?} is narrower than {reference_ma:.3} mA needs")),
    }

    // the supply feed, its cuts under the VDD port, and its cuts onto each bias side
    let Some(feed) = supply_feed(&nets) else { return vec!["no Metal2 of VDD spans the middle".to_string()] };
    let feed_ma = reference_ma + bias.supply_ma();
    if feed.height() < needs_nm(feed_ma, METAL2_MA_PER_UM) {
        found.push(format!("supply feed {feed} is lower than {feed_ma:.3} mA needs"));
    }
    let port = tile.labels.iter().find(|label| label.pin && label.text == "VDD").map(|label| label.rect);
    let supply_plate = port.and_then(|port| shapes_on(&nets, "VDD", Layer::Metal1).filter(|rect| rect.contains(port.center())).max_by_key(|rect| rect.width()));
    let middle_ma = reference_ma + 2.0 * bias.supply_ma();
    let middle = supply_plate.map_or(0, |plate| cuts_between(tile, &feed, &plate));
    if middle < cuts_for(middle_ma) {
        found.push(format!("{middle} Via1 cuts join the supply feed to the supply plate, {middle_ma:.3} mA needs {}", cuts_for(middle_ma)));
    }
    if let Some(plate) = supply_plate {
        let beyond = tile.shapes.iter().filter(|(layer, cut)| *layer == Layer::Via1 && feed.intersection(cut) == Some(*cut) && plate.intersection(cut) == Some(*cut) && port.is_some_and(|port| cut.center().x.abs() > port.width())).count();
        if beyond > 0 {
            found.push(format!("{beyond} Via1 cuts join the feed to the supply plate away from the VDD port"));
        }
    }
    for side in ["bias.RIT1", "bias.RIT2"] {
        let end = tile.terminal(instance(tile, side), "B").unwrap().rect;
        let strip = shapes_on(&nets, "VDD", Layer::Metal1).find(|rect| rect.intersection(&end) == Some(end));
        let cuts = strip.map_or(0, |strip| cuts_between(tile, &feed, &strip));
        if cuts < cuts_for(bias.supply_ma()) {
            found.push(format!("{cuts} Via1 cuts join the supply feed to the VDD strip over {side}"));
        }
    }

    // the joins into the base strips, Metal1 for the inputs and a Metal2 bridge for the cascode base
    let base_ma = bias.base_ma;
    for (net, side) in [("INP", "bias.RIB1"), ("INN", "bias.RIB2"), ("VCAS", "bias.RIB1"), ("VCAS", "bias.RIB2")] {
        let column = tile.terminal(instance(tile, side), "B").unwrap().rect;
        let over = |rect: &Rect| rect.left <= column.left && rect.right >= column.right;
        let joins: Vec<Rect> = shapes_on(&nets, net, Layer::Metal1).filter(|rect| over(rect) && rect.top > column.top).collect();
        if joins.is_empty() {
            found.push(format!("no Metal1 of {net} rises over {side}"));
        }
        for join in joins {
            if join.width().min(join.height()) < needs_nm(base_ma, METAL1_MA_PER_UM) {
                found.push(format!("{net} join {join} is narrower than {base_ma:.3} mA needs"));
            }
        }
    }
    let bridges: Vec<Rect> = shapes_on(&nets, "VCAS", Layer::Metal2).collect();
    if bridges.len() != 2 {
        found.push(format!("VCAS has {} Metal2 bridges, expected one a side", bridges.len()));
    }
    for bridge in bridges {
        if bridge.height() < needs_nm(base_ma, METAL2_MA_PER_UM) {
            found.push(format!("VCAS bridge {bridge} is lower than {base_ma:.3} mA needs"));
        }
        let ends = shapes_on(&nets, "VCAS", Layer::Metal1).filter(|rect| cuts_between(tile, &bridge, rect) >= cuts_for(base_ma)).count();
        if ends < 2 {
            found.push(format!("VCAS bridge {bridge} has cuts at {ends} of its two ends"));
        }
    }
    found
}

#[test]
fn the_joins_carry_their_current() {
    let (record, tile) = drawn();
    let found = join_faults(&record, &tile);
    assert!(found.is_empty(), "{}", found.join("\n"));
}

#[test]
fn the_hand_reference_is_that_of_the_record() {
    // The hand figure leaves out the body's 12 nm of width gain, which the kit's resistance holds.
    let (record, _) = drawn();
    let reference = &record.dac.reference;
    let kit_ma = 3.3 / (manvel::kit::rppd_ohm(reference.w_um, reference.l_um) * 0.9) * 1000.0;
    assert!((reference_ma_max(&record) / kit_ma - 1.0).abs() < 0.015, "{} against {kit_ma}", reference_ma_max(&record));
}

/// Planted cases: the strap, the bar, the trunk cuts and the feed each drawn for a quarter of their current.
#[test]
fn a_join_for_a_quarter_of_the_current_is_caught() {
    let (record, tile) = drawn();
    let nets = Nets::trace(&tile).unwrap();
    let strap = tail_strap(&nets, &tile).unwrap();
    let bar = vss_bar(&nets, &tile).unwrap();
    let feed = supply_feed(&nets).unwrap();

    let mut narrow = drawn().1;
    let quarter = needs_nm(common::fast_tail_ma(&record) / 4.0, 2.0);
    for (layer, rect) in narrow.shapes.iter_mut() {
        if *layer == Layer::Metal2 && *rect == strap {
            *rect = Rect::new(rect.center().x - quarter / 2, rect.bottom, rect.center().x + quarter / 2, rect.top);
        }
    }
    assert!(join_faults(&record, &narrow).iter().any(|fault| fault.contains("tail strap")), "narrow strap passed");

    let mut low = drawn().1;
    for (layer, rect) in low.shapes.iter_mut() {
        if *layer == Layer::Metal1 && *rect == bar {
            let middle = rect.center().y;
            *rect = Rect::new(rect.left, middle - rect.height() / 8, rect.right, middle + rect.height() / 8);
        }
    }
    assert!(join_faults(&record, &low).iter().any(|fault| fault.contains("VSS bar")), "low bar passed");

    let mut few = drawn().1;
    few.shapes.retain(|(layer, cut)| !(*layer == Layer::Via1 && bar.intersection(cut) == Some(*cut) && cut.left < 0));
    assert!(join_faults(&record, &few).iter().any(|fault| fault.contains("left trunk")), "trunk without cuts passed");

    let mut thin = drawn().1;
    for (layer, rect) in thin.shapes.iter_mut() {
        if *layer == Layer::Metal2 && *rect == feed {
            *rect = Rect::new(rect.left, rect.bottom, rect.right, rect.bottom + 300);
        }
    }
    let found = join_faults(&record, &thin);
    assert!(found.iter().any(|fault| fault.contains("supply feed")), "thin feed passed: {found:#?}");
}

#[test]
fn the_old_feed_at_the_end_of_the_supply_plate_is_caught() {
    // cuts at the left end of the plate would take the reference and a bias side through the core's plate
    let (record, mut tile) = drawn();
    let nets = Nets::trace(&tile).unwrap();
    let feed = supply_feed(&nets).unwrap();
    let port = tile.labels.iter().find(|label| label.pin && label.text == "VDD").unwrap().rect;
    let plate = shapes_on(&nets, "VDD", Layer::Metal1).filter(|rect| rect.contains(port.center())).max_by_key(|rect| rect.width()).unwrap();
    tile.via1_array(Rect::new(plate.left, feed.bottom, plate.left + 1000, feed.top), 0.4).unwrap();
    let found = join_faults(&record, &tile);
    assert!(found.iter().any(|fault| fault.contains("away from the VDD port")), "{found:#?}");
}

// FLOORPLAN
// The bias networks sit beside the core above the VSS bar, and vga is mirror-symmetric about x = 0 above the bar
// but for the run from the feed to the riser. Each side stands in six columns of one rppd, so it keeps within the
// DAC's width or within six columns of its widest rppd beside the core, at 0.42 um from the core and between
// columns (Sal.b, wider than the 0.31 um of an rppd to an npn13G2), whichever reaches further. The DAC's own
// symmetry is tested with the DAC.

const BIAS_COLUMNS: i64 = 6;
const RPPD_SPACE: i64 = 420;

fn floorplan_faults(tile: &Tile) -> Vec<String> {
    let mut found = Vec::new();
    let nets = match Nets::trace(tile) {
        Ok(nets) => nets,
        Err(error) => return vec![format!("{error:#}")],
    };
    let Some(bar) = vss_bar(&nets, tile) else { return vec!["no VSS bar".to_string()] };
    let core = span_of(tile, "core.");
    let dac = span_of(tile, "dac.");
    let top = tile.bbox().unwrap().top;
    let column = tile
        .instances
        .iter()
        .filter(|i| i.name.starts_with("bias."))
        .map(|i| tile.views[i.view].bbox.width())
        .max()
        .unwrap_or(0);
    let beside = core.left - BIAS_COLUMNS * (column + RPPD_SPACE);
    let room = Rect::new(dac.left.min(beside), bar.bottom, dac.right.max(-beside), top);
    for placed in tile.instances.iter().filter(|i| i.name.starts_with("bias.")) {
        let bbox = tile.bbox_of(placed);
        if room.intersection(&bbox) != Some(bbox) {
            found.push(format!("{} at {bbox} leaves the room between the bar, the top and the ends of the DAC or of six columns beside the core", placed.name));
        }
        if bbox.right > core.left && bbox.left < core.right {
            found.push(format!("{} at {bbox} is not beside the core", placed.name));
        }
    }
    let bias_left = span_of(tile, "bias.").left;

    let above: Vec<(Layer, Rect)> = tile.shapes.iter().copied().filter(|(_, rect)| rect.bottom >= bar.bottom).collect();
    for (index, &(layer, rect)) in tile.shapes.iter().enumerate() {
        if rect.bottom < bar.bottom || above.contains(&(layer, rect.mirror_y())) {
            continue;
        }
        let net = nets.names.get(&nets.group_of(index)).map(String::as_str);
        if net != Some("VDD") || rect.left >= bias_left {
            found.push(format!("{layer:?} at {rect} on {net:?} has no mirror image"));
        }
    }
    for placed in tile.instances.iter().filter(|i| tile.bbox_of(i).bottom >= bar.bottom) {
        let mirrored = tile.bbox_of(placed).mirror_y();
        if !tile.instances.iter().any(|other| tile.bbox_of(other) == mirrored && other.view == placed.view) {
            found.push(format!("{} has no mirror partner", placed.name));
        }
    }
    found
}

#[test]
fn the_bias_networks_sit_beside_the_core_and_vga_is_symmetric() {
    let (_, tile) = drawn();
    let found = floorplan_faults(&tile);
    assert!(found.is_empty(), "{}", found.join("\n"));
}

#[test]
fn a_bias_column_one_step_further_out_is_caught() {
    let (_, mut tile) = drawn();
    let outer = tile.instances.iter().filter(|i| i.name.starts_with("bias.")).map(|i| tile.bbox_of(i).right).max().unwrap();
    let core = span_of(&tile, "core.");
    let column = tile.instances.iter().filter(|i| i.name.starts_with("bias.")).map(|i| tile.views[i.view].bbox.width()).max().unwrap();
    let limit = -(core.left - BIAS_COLUMNS * (column + RPPD_SPACE));
    let dac = span_of(&tile, "dac.");
    let moved = tile.instances.iter().position(|i| i.name.starts_with("bias.") && tile.bbox_of(i).right == outer).unwrap();
    tile.instances[moved].transform.origin.x += limit.max(dac.right) - outer + tiler::rules::GRID;
    let found = floorplan_faults(&tile);
    assert!(found.iter().any(|line| line.contains("leaves the room")), "{found:#?}");
}

#[test]
fn a_bias_join_on_one_side_only_is_caught() {
    let (_, mut tile) = drawn();
    let nets = Nets::trace(&tile).unwrap();
    let bridge = shapes_on(&nets, "VCAS", Layer::Metal2).find(|rect| rect.left > 0).unwrap();
    tile.rect(Layer::Metal2, Rect::new(bridge.left, bridge.bottom, bridge.right, bridge.top + 100)).unwrap();
    let found = floorplan_faults(&tile);
    assert!(found.iter().any(|line| line.contains("no mirror image")), "{found:#?}");
}

/// The box over every instance whose name begins with `prefix`.
fn span_of(tile: &Tile, prefix: &str) -> Rect {
    tile.instances
        .iter()
        .filter(|placed| placed.name.starts_with(prefix))
        .map(|placed| tile.bbox_of(placed))
        .reduce(|a, b| a.union(&b))
        .unwrap_or_else(|| panic!("no instance begins with {prefix}"))
}
