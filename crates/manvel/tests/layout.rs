use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use manvel::{layout, netlist, record};
use spice::Device;
use tiler::{Layer, Orientation, Rect, Tile};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// The device cells come from `make cells`; without them the test fails and says so.
fn drawn() -> (record::Record, Tile) {
    let root = root();
    let record = record::load(&root.join("designs/vga.toml")).unwrap();
    let cells = root.join("build/cells");
    let tile = layout::draw(&record, &cells)
        .unwrap_or_else(|error| panic!("{error:#}\n(the device cells in build/cells come from `make cells`)"));
    (record, tile)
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
