use std::collections::BTreeSet;

use manvel::{layout, netlist, record};
use spice::Device;
use tiler::{Layer, Nets, Orientation, Piece, Rect, Tile};

mod common;

fn drawn() -> (record::Record, Tile) {
    common::drawn(layout::draw)
}

fn key(layer: Layer, rect: Rect) -> (Layer, i64, i64, i64, i64) {
    (layer, rect.left, rect.bottom, rect.right, rect.top)
}

// SYMMETRY

#[test]
fn layout_is_mirror_symmetric() {
    let (_, tile) = drawn();

    let shapes: Vec<_> = tile.shapes.iter().map(|&(layer, rect)| key(layer, rect)).collect();
    let mut drawn = shapes.clone();
    let mut mirrored: Vec<_> = tile.shapes.iter().map(|&(layer, rect)| key(layer, rect.mirror_y())).collect();
    drawn.sort();
    mirrored.sort();
    assert_eq!(drawn, mirrored, "the wiring is not its own mirror image");

    for instance in &tile.instances {
        let bbox = tile.bbox_of(instance).mirror_y();
        let partner = tile.instances.iter().find(|other| tile.bbox_of(other) == bbox && other.view == instance.view);
        let partner = partner.unwrap_or_else(|| panic!("{} has no mirror partner", instance.name));
        if partner.name != instance.name {
            assert_ne!(partner.transform.orientation, instance.transform.orientation, "{} is not mirrored", partner.name);
        } else {
            assert_eq!(instance.transform.orientation, Orientation::R0);
        }
    }
}

// LABELS

#[test]
fn every_port_is_a_pin_in_the_top_cell() {
    let (record, tile) = drawn();
    let pins: Vec<_> = tile.labels.iter().filter(|label| label.pin).map(|label| label.text.as_str()).collect();
    let ports: Vec<_> = netlist::vga_core(&record).ports;
    for port in &ports {
        assert_eq!(pins.iter().filter(|pin| *pin == port).count(), 1, "port {port} is not labelled once as a pin");
    }
    assert_eq!(pins.len(), ports.len(), "pins {pins:?} against ports {ports:?}");
}

#[test]
fn collector_and_emitter_nets_are_labelled() {
    let (record, tile) = drawn();
    let labels: BTreeSet<_> = tile.labels.iter().map(|label| label.text.clone()).collect();
    for device in netlist::vga_core(&record).devices {
        if let Device::Npn(q) = device {
            assert!(labels.contains(&q.c), "collector net {} of {} is not labelled", q.c, q.name);
            assert!(labels.contains(&q.e), "emitter net {} of {} is not labelled", q.e, q.name);
        }
    }
}

#[test]
fn labels_sit_on_drawn_metal() {
    let (_, tile) = drawn();
    for label in &tile.labels {
        let covered = tile
            .shapes
            .iter()
            .any(|&(layer, rect)| layer == label.layer && rect.intersection(&label.rect) == Some(label.rect));
        assert!(covered, "label {} at {} is not inside one {:?} shape", label.text, label.rect, label.layer);
    }
}

// DEVICES

#[test]
fn placement_follows_the_record() {
    let (record, tile) = drawn();
    let count = |prefix: &str| tile.instances.iter().filter(|instance| instance.name.starts_with(prefix)).count();
    assert_eq!(count("Q1") as u32, record.input_pair.parallel);
    assert_eq!(count("Q3") as u32, record.cascode.parallel);
    assert_eq!(count("RE"), 2);
    assert_eq!(count("RL"), 2);
    assert_eq!(count("TAP"), 1);
    let tap = tile.instances.iter().find(|instance| instance.name == "TAP").unwrap();
    assert_eq!(tile.views[tap.view].name, layout::view_name("ptap1", &[("w", record.substrate.tap_um)]));
}

// NETS

/// Every device terminal against the net that the schematic gives it, by the labels on the drawn metal.
fn terminal_mismatches(record: &record::Record, tile: &Tile) -> Vec<String> {
    let nets = match Nets::trace(tile) {
        Ok(nets) => nets,
        Err(error) => return vec![format!("{error:#}")],
    };
    let instance = |name: &str| tile.instances.iter().position(|instance| instance.name == name);
    let mut found = Vec::new();
    for device in netlist::vga_core(record).devices {
        match device {
            Device::Npn(q) => {
                let Some(at) = instance(&q.name) else {
                    found.push(format!("{} is not drawn", q.name));
                    continue;
                };
                for (terminal, wanted) in [("C", &q.c), ("B", &q.b), ("E", &q.e)] {
                    let drawn = nets.terminal_net(at, terminal);
                    if drawn != Some(wanted.as_str()) {
                        found.push(format!("{} {terminal} sits on {drawn:?}, the schematic says {wanted}", q.name));
                    }
                }
            }
            Device::Rppd(r) => {
                let Some(at) = instance(&r.name) else {
                    found.push(format!("{} is not drawn", r.name));
                    continue;
                };
                let mut drawn = [nets.terminal_net(at, "A"), nets.terminal_net(at, "B")];
                let mut wanted = [Some(r.a.as_str()), Some(r.b.as_str())];
                drawn.sort();
                wanted.sort();
                if drawn != wanted {
                    found.push(format!("{} ends sit on {drawn:?}, the schematic says {wanted:?}", r.name));
                }
            }
            Device::Nmos(_) | Device::Instance(_) => found.push("vga_core draws no nmos or cell instance".to_string()),
        }
    }
    let tap = instance("TAP").map(|at| nets.terminal_net(at, "T"));
    if tap != Some(Some("VSS")) {
        found.push(format!("the substrate tap sits on {tap:?}, not VSS"));
    }
    found
}

#[test]
fn every_terminal_sits_on_the_net_its_label_names() {
    let (record, tile) = drawn();
    let found = terminal_mismatches(&record, &tile);
    assert!(found.is_empty(), "{found:#?}");
}

#[test]
fn swapped_emitter_labels_are_caught() {
    let (record, mut tile) = drawn();
    for label in &mut tile.labels {
        label.text = match label.text.as_str() {
            "E1" => "E2".to_string(),
            "E2" => "E1".to_string(),
            other => other.to_string(),
        };
    }
    let found = terminal_mismatches(&record, &tile);
    assert!(found.iter().any(|line| line.contains("Q1A E sits on Some(\"E2\")")), "{found:#?}");
    assert!(found.iter().any(|line| line.contains("RE2 ends")), "{found:#?}");
}

#[test]
fn a_label_moved_to_a_collector_is_caught() {
    let (record, mut tile) = drawn();
    let c1 = tile.labels.iter().find(|label| label.text == "C1").unwrap().rect;
    let e1 = tile.labels.iter_mut().find(|label| label.text == "E1").unwrap();
    e1.layer = Layer::Metal1;
    e1.rect = c1;
    let found = terminal_mismatches(&record, &tile);
    assert!(found.iter().any(|line| line.contains("labels")), "{found:#?}");
}

// WIRE WIDTHS
// Each width comes from the record's tail at the fast corner and the process limits, apart from the layout code. The
// limits are 1 mA per um of Metal1, 2 mA per um of Metal2 and 0.4 mA a Via1 cut (JMAXM1, JMAXM2 and the
// Via1 current of the kit's process specification), and a base carries a fiftieth of its collector current.

const METAL1_MA_PER_UM: f64 = 1.0;
const METAL2_MA_PER_UM: f64 = 2.0;
const VIA1_MA: f64 = 0.4;
const BETA_FLOOR: f64 = 50.0;

fn side_ma(record: &record::Record) -> f64 {
    common::fast_tail_ma(record) / 2.0
}

/// The top-cell shape of `layer` under the label of `net`.
fn plate(tile: &Tile, nets: &Nets, net: &str, layer: Layer) -> Rect {
    let label = tile.labels.iter().find(|label| label.text == net).unwrap_or_else(|| panic!("no label {net}"));
    nets.plate(net, layer, label.rect.center()).unwrap_or_else(|| panic!("no {layer:?} under the label {net}"))
}

fn widest(nets: &Nets, net: &str, layer: Layer) -> Rect {
    nets.net(net)
        .into_iter()
        .filter(|member| matches!(member.piece, Piece::Shape(_)) && member.layer == layer)
        .map(|member| member.rect)
        .max_by_key(|rect| rect.width() * rect.height())
        .unwrap_or_else(|| panic!("net {net} has no {layer:?} of its own"))
}

fn cuts(nets: &Nets, net: &str) -> usize {
    nets.net(net).into_iter().filter(|member| member.layer == Layer::Via1).count()
}

fn needs_um(ma: f64, per_um: f64) -> i64 {
    tiler::nm(ma / per_um)
}

/// Checks every branch plate and via group of vga_core against the current it carries at the fast corner.
fn width_faults(record: &record::Record, tile: &Tile) -> Vec<String> {
    let side = side_ma(record);
    let base = side / BETA_FLOOR;
    let vias = (side / VIA1_MA).ceil() as usize;
    let nets = match Nets::trace(tile) {
        Ok(nets) => nets,
        Err(error) => return vec![format!("{error:#}")],
    };
    let nets = &nets;
    let mut found = Vec::new();
    let mut check = |what: &str, drawn: i64, need: i64| {
        if drawn < need {
            found.push(format!("{what} is {:.3} um, needs {:.3} um", tiler::um(drawn), tiler::um(need)));
        }
    };

    // the tail and supply plates carry a side's current sideways to their centre
    for net in ["TAIL", "VDD"] {
        check(&format!("{net} Metal1 height"), plate(tile, nets, net, Layer::Metal1).height(), needs_um(side, METAL1_MA_PER_UM));
    }

    // the emitter plates carry a side down to Re
    for net in ["E1", "E2"] {
        check(&format!("{net} Metal2 width"), plate(tile, nets, net, Layer::Metal2).width(), needs_um(side, METAL2_MA_PER_UM));
    }

    // the collector plates carry a side up, and their Metal2 straps into the cascode emitters
    for net in ["C1", "C2"] {
        check(&format!("{net} Metal1 width"), plate(tile, nets, net, Layer::Metal1).width(), needs_um(side, METAL1_MA_PER_UM));
        check(&format!("{net} Metal2 width"), widest(nets, net, Layer::Metal2).width(), needs_um(side, METAL2_MA_PER_UM));
    }

    // the output plates take a side down from RL and spread half of it each way to the collectors
    for net in ["OUTN", "OUTP"] {
        let output = plate(tile, nets, net, Layer::Metal1);
        check(&format!("{net} Metal1 width"), output.width(), needs_um(side, METAL1_MA_PER_UM));
        check(&format!("{net} Metal1 height"), output.height(), needs_um(side / 2.0, METAL1_MA_PER_UM));
    }

    // base strips
    for net in ["INP", "INN"] {
        check(&format!("{net} Metal1 height"), plate(tile, nets, net, Layer::Metal1).height(), needs_um(base, METAL1_MA_PER_UM));
    }
    check("VCAS Metal1 height", plate(tile, nets, "VCAS", Layer::Metal1).height(), needs_um(2.0 * base, METAL1_MA_PER_UM));

    // via groups
    for net in ["E1", "E2", "C1", "C2"] {
        let count = cuts(nets, net);
        if count < vias {
            found.push(format!("{net} has {count} Via1 cuts, needs {vias}"));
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

#[test]
fn a_narrowed_supply_plate_is_caught() {
    let (record, mut tile) = drawn();
    let supply = plate(&tile, &Nets::trace(&tile).unwrap(), "VDD", Layer::Metal1);
    let narrowed = Rect::new(supply.left, supply.top - tiler::nm(side_ma(&record) / 4.0), supply.right, supply.top);
    for shape in &mut tile.shapes {
        if shape.0 == Layer::Metal1 && shape.1 == supply {
            shape.1 = narrowed;
        }
    }
    let found = width_faults(&record, &tile);
    assert!(found.iter().any(|line| line.starts_with("VDD Metal1 height")), "{found:#?}");
}

/// The supply plate and each output plate one grid step lower than drawn, at their own top edge.
#[test]
fn plates_one_grid_step_too_narrow_are_caught() {
    let (record, tile) = drawn();
    let nets = Nets::trace(&tile).unwrap();
    for (net, what) in [("VDD", "VDD Metal1 height"), ("OUTN", "OUTN Metal1 height"), ("OUTP", "OUTP Metal1 height")] {
        let mut narrowed = Tile { name: tile.name.clone(), views: tile.views.clone(), instances: tile.instances.clone(), shapes: tile.shapes.clone(), labels: tile.labels.clone() };
        let drawn = plate(&tile, &nets, net, Layer::Metal1);
        for shape in &mut narrowed.shapes {
            if shape.0 == Layer::Metal1 && shape.1 == drawn {
                shape.1 = Rect::new(drawn.left, drawn.bottom + tiler::rules::GRID, drawn.right, drawn.top);
            }
        }
        let found = width_faults(&record, &narrowed);
        assert!(found.iter().any(|line| line.starts_with(what)), "{what} missed: {found:#?}");
    }
}

// RESISTOR PLATES

/// No PCell strip carries branch current: a top-cell Metal1 plate covers each resistor terminal from end to
/// end, and where the current arrives through Via1 the cuts run the terminal's whole length.
fn plate_faults(tile: &Tile) -> Vec<String> {
    let nets = Nets::trace(tile).unwrap();
    let pitch = tiler::rules::VIA1_SIZE + tiler::rules::VIA1_SPACE;
    let reach = tiler::via1_span(tiler::VIA1_MAX_ROWS);
    let mut found = Vec::new();
    for (index, instance) in tile.instances.iter().enumerate() {
        if tile.views[instance.view].kind != tiler::DeviceKind::Rppd {
            continue;
        }
        for end in ["A", "B"] {
            let terminal = tile.terminal(index, end).unwrap().rect;
            let covered = tile.shapes.iter().any(|&(layer, rect)| {
                layer == Layer::Metal1 && rect.left <= terminal.left && rect.right >= terminal.right
                    && rect.bottom <= terminal.top && rect.top >= terminal.bottom
            });
            if !covered {
                found.push(format!("{} {end} at {terminal} has no Metal1 plate from end to end", instance.name));
                continue;
            }
            let net = nets.terminal_net(index, end).unwrap_or("unnamed");
            // only a cut under Metal2 of the same net carries current down to the terminal
            let members = nets.net(net);
            let under_metal2 = |cut: &Rect| {
                members.iter().any(|member| member.layer == Layer::Metal2 && member.rect.intersection(cut) == Some(*cut))
            };
            let cuts: Vec<Rect> = members
                .iter()
                .filter(|member| member.layer == Layer::Via1)
                .map(|member| member.rect)
                .filter(|cut| cut.right > terminal.left && cut.left < terminal.right)
                .filter(|cut| (cut.center().y - terminal.center().y).abs() < reach)
                .filter(under_metal2)
                .collect();
            if cuts.is_empty() {
                continue;
            }
            let first = cuts.iter().map(|cut| cut.left).min().unwrap();
            let last = cuts.iter().map(|cut| cut.right).max().unwrap();
            if first - terminal.left > pitch || terminal.right - last > pitch {
                found.push(format!(
                    "{} {end}: Via1 cuts run {:.3} to {:.3} um of a terminal from {:.3} to {:.3} um",
                    instance.name,
                    tiler::um(first),
                    tiler::um(last),
                    tiler::um(terminal.left),
                    tiler::um(terminal.right)
                ));
            }
        }
    }
    found
}

#[test]
fn resistor_terminals_are_fed_end_to_end() {
    let (_, tile) = drawn();
    let found = plate_faults(&tile);
    assert!(found.is_empty(), "{found:#?}");
}

#[test]
fn vias_over_part_of_re_are_caught() {
    // the first core's fault: cuts only where the emitter plate met the Re terminal
    let (_, mut tile) = drawn();
    let re = tile.instances.iter().position(|instance| instance.name == "RE1").unwrap();
    let terminal = tile.terminal(re, "B").unwrap().rect;
    let keep_from = terminal.left + terminal.width() / 4;
    tile.shapes.retain(|&(layer, rect)| {
        !(layer == Layer::Via1 && rect.left < keep_from && rect.right > terminal.left && rect.bottom < terminal.top + 2_000)
    });
    let found = plate_faults(&tile);
    assert!(found.iter().any(|line| line.starts_with("RE1 B: Via1 cuts run")), "{found:#?}");
}

#[test]
fn a_missing_landing_is_caught() {
    let (_, mut tile) = drawn();
    let re = tile.instances.iter().position(|instance| instance.name == "RE2").unwrap();
    let terminal = tile.terminal(re, "B").unwrap().rect;
    tile.shapes.retain(|&(layer, rect)| !(layer == Layer::Metal1 && rect.intersection(&terminal).is_some()));
    let found = plate_faults(&tile);
    assert!(found.iter().any(|line| line.starts_with("RE2 B at") && line.contains("no Metal1 plate")), "{found:#?}");
}

#[test]
fn a_view_name_drops_the_float_noise_of_a_product() {
    // 1.5 x 32.82 is 49.230000000000004 in binary, and pcells/devices.py names that cell 49p23.
    assert_eq!(layout::view_name("nmos", &[("w", 1.5 * 32.82), ("l", 0.13), ("ng", 6.0)]), "nmos_w49p23_l0p13_ng6");
    assert_eq!(layout::view_name("rppd", &[("w", 0.5), ("l", 36.96)]), "rppd_w0p5_l36p96");
}

// SLIT RULE
// Metal1 wider than 30 um both ways needs a slit (the kit's Slt.c.M1). The written record's tail plate needs
// 32.8 um of depth, so the generator draws it as bars, and no Metal1 rectangle of the core may exceed 30 um
// both ways. signoff's DRC judges the merged shapes.

const SLIT_FREE_NM: i64 = 30_000;

fn needs_a_slit(tile: &Tile) -> Vec<Rect> {
    tile.shapes
        .iter()
        .filter(|(layer, rect)| *layer == Layer::Metal1 && rect.width() > SLIT_FREE_NM && rect.height() > SLIT_FREE_NM)
        .map(|(_, rect)| *rect)
        .collect()
}

#[test]
fn no_metal1_rectangle_needs_a_slit() {
    let (_, mut tile) = drawn();
    assert_eq!(needs_a_slit(&tile), Vec::<Rect>::new());
    tile.shapes.push((Layer::Metal1, Rect::new(0, 0, SLIT_FREE_NM + 10, SLIT_FREE_NM + 10)));
    assert_eq!(needs_a_slit(&tile).len(), 1, "a plate just past the rule both ways");
}
