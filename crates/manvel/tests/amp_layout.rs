use std::path::{Path, PathBuf};

use manvel::{layout, netlist, record};
use spice::Device;
use tiler::{Layer, Nets, Rect, Tile};

mod common;
use common::terminals_of;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// The device cells come from `make cells`, and without them the test fails and says so.
fn drawn() -> (record::Record, Tile) {
    let root = root();
    let record = record::load(&root.join("designs/vga.toml")).unwrap();
    let tile = layout::amp::draw(&record, &root.join("build/cells"))
        .unwrap_or_else(|error| panic!("{error:#}\n(the device cells in build/cells come from `make cells`)"));
    (record, tile)
}

// FLATTENED NAMES
// A net of vga_core or vga_dac is named in vga_amp as its port joins it, or as signoff flattens an inner
// net: xcore_c1 for xcore/C1.

fn flattened(instance: &str, net: &str) -> String {
    let (ports, joined): (&[&str], fn(&str) -> &str) = match instance {
        "xcore" => (&["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCAS", "TAIL"], |net| net),
        _ => (&["VDD", "VSS", "TAIL", "D0", "D1", "D2", "D3", "D4", "D5"], |net| net),
    };
    if ports.contains(&net) {
        joined(net).to_string()
    } else {
        format!("{instance}_{}", net.to_ascii_lowercase())
    }
}

/// The instances of the amp that draw one schematic device of a cell: `core.Q1A`, or the units and halves
/// `dac.M1_R3` of a leg.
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

/// Every device terminal of the joined cell against the flattened net of its schematic, by the labels
/// of vga_amp's top cell alone.
fn terminal_mismatches(record: &record::Record, tile: &Tile) -> Vec<String> {
    let nets = match Nets::trace(tile) {
        Ok(nets) => nets,
        Err(error) => return vec![format!("{error:#}")],
    };
    let mismatch = |index: usize, terminal: &str, wanted: &str| -> Option<String> {
        let drawn = nets.terminal_net(index, terminal);
        (drawn != Some(wanted))
            .then(|| format!("{} {terminal} sits on {drawn:?}, the schematic says {wanted}", tile.instances[index].name))
    };
    let mut found = Vec::new();
    let mut checked = vec![false; tile.instances.len()];
    for (cell, instance, subckt) in [("core", "xcore", netlist::vga_core(record)), ("dac", "xdac", netlist::vga_dac(record))] {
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
            for index in pieces {
                checked[index] = true;
                match &device {
                    Device::Npn(_) => {
                        for (kind, net) in &terminals {
                            found.extend(mismatch(index, &kind.to_string(), &flattened(instance, net)));
                        }
                    }
                    Device::Rppd(_) => {
                        let mut drawn = [nets.terminal_net(index, "A"), nets.terminal_net(index, "B")];
                        let wanted_nets: Vec<String> = terminals.iter().map(|(_, net)| flattened(instance, net)).collect();
                        let mut wanted = [Some(wanted_nets[0].as_str()), Some(wanted_nets[1].as_str())];
                        drawn.sort();
                        wanted.sort();
                        if drawn != wanted {
                            found.push(format!("{} ends sit on {drawn:?}, the schematic says {wanted:?}", tile.instances[index].name));
                        }
                    }
                    _ => {
                        for (kind, net) in &terminals {
                            for terminal in terminals_of(tile, index, *kind) {
                                found.extend(mismatch(index, &terminal, &flattened(instance, net)));
                            }
                        }
                    }
                }
            }
        }
    }

    // taps and dummies sit on VSS
    for index in 0..tile.instances.len() {
        let name = &tile.instances[index].name;
        if name.starts_with("core.TAP") || name.starts_with("dac.TAP") {
            checked[index] = true;
            found.extend(mismatch(index, "T", "VSS"));
        }
        if name.starts_with("dac.DUMMY") {
            checked[index] = true;
            for kind in ['G', 'S', 'D'] {
                for terminal in terminals_of(tile, index, kind) {
                    found.extend(mismatch(index, &terminal, "VSS"));
                }
            }
        }
    }
    for (index, checked) in checked.iter().enumerate() {
        if !checked {
            found.push(format!("{} belongs to no schematic device", tile.instances[index].name));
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

// PROBES
// Under a layout fault a net keeps its name only where it carries a label in the top cell, so every inner
// net that a bench probes must be labelled there with its flattened name.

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
                found.push(format!("the bench probes xdut.{name}, and vga_amp has no label {flattened}"));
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
fn a_missing_probe_label_is_caught() {
    let (_, mut tile) = drawn();
    tile.labels.retain(|label| label.text != "xdac_gate");
    assert!(!label_faults(&tile, &probes("benches/vga/dc.sp")).is_empty());
}

// JOIN CURRENTS
// From the record's tail budget and the process limits, apart from the layout code: the tail strap carries
// the whole tail at 2 mA per um of Metal2, each half of the VSS bar half the tail and the reference at 1 mA
// per um of Metal1, and each Via1 cut 0.4 mA.

const METAL1_MA_PER_UM: f64 = 1.0;
const METAL2_MA_PER_UM: f64 = 2.0;
const VIA1_MA: f64 = 0.4;
const REFERENCE_MA_MAX: f64 = 3.3 / ((260.0 * 39.0 + 2.0 * 35.0) / 1.0 * 0.9) * 1000.0;

fn needs_nm(ma: f64, per_um: f64) -> i64 {
    (ma / per_um * 1000.0).ceil() as i64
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

fn join_faults(tile: &Tile) -> Vec<String> {
    let mut found = Vec::new();
    let nets = match Nets::trace(tile) {
        Ok(nets) => nets,
        Err(error) => return vec![format!("{error:#}")],
    };
    let tail_ma = record::TAIL_MAX_MA;
    let half_vss_ma = (tail_ma + REFERENCE_MA_MAX) / 2.0;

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
    let need = (half_vss_ma / VIA1_MA).ceil() as usize;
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
            found.push(format!("{cuts} Via1 cuts join the {side} trunk to the VSS bar, {half_vss_ma:.2} mA needs {need}"));
        }
    }

    // the riser to RREF carries the reference
    let riser = shapes_on(&nets, "VDD", Layer::Metal2).max_by_key(|rect| rect.height());
    match riser {
        Some(riser) if riser.width() >= needs_nm(REFERENCE_MA_MAX, METAL2_MA_PER_UM) => {}
        other => found.push(format!("VDD riser {other:?} is narrower than {REFERENCE_MA_MAX:.3} mA needs")),
    }
    found
}

#[test]
fn the_join_carries_the_budget_current() {
    let (_, tile) = drawn();
    let found = join_faults(&tile);
    assert!(found.is_empty(), "{}", found.join("\n"));
}

#[test]
fn the_hand_reference_is_that_of_the_record() {
    let (record, _) = drawn();
    let reference = &record.dac.reference;
    assert_eq!((reference.w_um, reference.l_um), (1.0, 39.0), "the test's hand figure is for another RREF");
}

/// Planted cases: the strap, the bar and the trunk cuts each drawn for a quarter of their current.
#[test]
fn a_join_for_a_quarter_of_the_current_is_caught() {
    let (record, tile) = drawn();
    let nets = Nets::trace(&tile).unwrap();
    let _ = &record;
    let strap = tail_strap(&nets, &tile).unwrap();
    let bar = vss_bar(&nets, &tile).unwrap();

    let mut narrow = drawn().1;
    for (layer, rect) in narrow.shapes.iter_mut() {
        if *layer == Layer::Metal2 && *rect == strap {
            *rect = Rect::new(rect.center().x - needs_nm(record::TAIL_MAX_MA / 4.0, 2.0) / 2, rect.bottom, rect.center().x + needs_nm(record::TAIL_MAX_MA / 4.0, 2.0) / 2, rect.top);
        }
    }
    assert!(join_faults(&narrow).iter().any(|fault| fault.contains("tail strap")), "narrow strap passed");

    let mut low = drawn().1;
    for (layer, rect) in low.shapes.iter_mut() {
        if *layer == Layer::Metal1 && *rect == bar {
            let middle = rect.center().y;
            *rect = Rect::new(rect.left, middle - rect.height() / 8, rect.right, middle + rect.height() / 8);
        }
    }
    assert!(join_faults(&low).iter().any(|fault| fault.contains("VSS bar")), "low bar passed");

    let mut few = drawn().1;
    few.shapes.retain(|(layer, cut)| !(*layer == Layer::Via1 && bar.intersection(cut) == Some(*cut) && cut.left < 0));
    assert!(join_faults(&few).iter().any(|fault| fault.contains("left trunk")), "trunk without cuts passed");
}
