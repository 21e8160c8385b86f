use std::collections::BTreeMap;

use tiler::{DeviceKind, DeviceView, Layer, Nets, Orientation, Point, Rect, Terminal, Tile};

fn resistor() -> DeviceView {
    let mut view = DeviceView::outline("r", DeviceKind::Rppd, Rect::new(0, 0, 10_000, 2_000));
    view.terminals = BTreeMap::from([
        ("A".to_string(), Terminal { layer: Layer::Metal1, rect: Rect::new(0, 0, 10_000, 300) }),
        ("B".to_string(), Terminal { layer: Layer::Metal1, rect: Rect::new(0, 1_700, 10_000, 2_000) }),
    ]);
    view
}

/// One resistor at the origin, a Metal1 plate on its A end and a Metal2 plate over it.
fn tile() -> Tile {
    let mut tile = Tile::new("nets");
    let view = tile.add_view(resistor());
    tile.place("R1", view, Point::new(0, 0), Orientation::R0).unwrap();
    tile.rect(Layer::Metal1, Rect::new(0, -3_000, 10_000, 300)).unwrap();
    tile.rect(Layer::Metal2, Rect::new(0, -3_000, 10_000, -2_000)).unwrap();
    tile.net_label(Layer::Metal1, "A", Rect::new(4_800, -1_200, 5_200, -800));
    tile
}

// JOINS

#[test]
fn a_plate_names_the_terminal_it_overlaps() {
    let tile = tile();
    let nets = Nets::trace(&tile).unwrap();
    assert_eq!(nets.terminal_net(0, "A"), Some("A"));
    assert_eq!(nets.terminal_net(0, "B"), None);
}

#[test]
fn a_via_joins_only_metal_that_covers_it() {
    let mut tile = tile();
    tile.net_label(Layer::Metal2, "TOP", Rect::new(100, -2_900, 300, -2_100));
    assert!(Nets::trace(&tile).is_ok(), "the Metal2 plate is apart until a cut joins it");

    tile.shapes.push((Layer::Via1, Rect::new(1_000, -2_500, 1_190, -2_310)));
    let error = Nets::trace(&tile).unwrap_err().to_string();
    assert!(error.contains("labels A and TOP name one net"), "{error}");
}

#[test]
fn a_via_beside_the_metal_joins_nothing() {
    let mut tile = tile();
    tile.net_label(Layer::Metal2, "TOP", Rect::new(100, -2_900, 300, -2_100));
    tile.shapes.push((Layer::Via1, Rect::new(1_000, -1_950, 1_190, -1_760)));
    assert!(Nets::trace(&tile).is_ok());

    // a cut that hangs over the Metal2 edge is not enclosed, so it joins nothing either
    tile.shapes.push((Layer::Via1, Rect::new(2_000, -2_100, 2_190, -1_910)));
    assert!(Nets::trace(&tile).is_ok());
}

#[test]
fn shared_edges_join_and_corners_do_not() {
    let mut tile = tile();
    tile.rect(Layer::Metal1, Rect::new(10_000, 2_000, 12_000, 4_000)).unwrap();
    tile.net_label(Layer::Metal1, "CORNER", Rect::new(11_000, 3_000, 11_200, 3_200));
    let nets = Nets::trace(&tile).unwrap();
    assert_eq!(nets.terminal_net(0, "B"), None, "a corner that only meets the B end joins it");

    tile.rect(Layer::Metal1, Rect::new(9_000, 2_000, 10_000, 2_500)).unwrap();
    let nets = Nets::trace(&tile).unwrap();
    assert_eq!(nets.terminal_net(0, "B"), Some("CORNER"));
}

// LABELS

#[test]
fn a_label_over_no_metal_fails() {
    let mut tile = tile();
    tile.net_label(Layer::Metal2, "LOST", Rect::new(20_000, 0, 20_200, 200));
    let error = Nets::trace(&tile).unwrap_err().to_string();
    assert!(error.contains("label LOST"), "{error}");
}

#[test]
fn a_label_over_metal_of_another_layer_only_fails() {
    let mut tile = tile();
    tile.net_label(Layer::Metal2, "A", Rect::new(4_800, -1_200, 5_200, -800));
    let error = Nets::trace(&tile).unwrap_err().to_string();
    assert!(error.contains("sits on no Metal2"), "{error}");
}

#[test]
fn a_label_names_the_metal_of_its_own_layer() {
    let mut tile = tile();
    tile.net_label(Layer::Metal2, "TOP", Rect::new(4_800, -2_600, 5_200, -2_400));
    let nets = Nets::trace(&tile).unwrap();
    assert_eq!(nets.terminal_net(0, "A"), Some("A"));
    let top: Vec<_> = nets.net("TOP").iter().map(|member| (member.layer, member.rect)).collect();
    assert_eq!(top, vec![(Layer::Metal2, Rect::new(0, -3_000, 10_000, -2_000))]);
}

#[test]
fn a_label_is_judged_by_its_centre_and_not_its_corners() {
    let mut tile = tile();
    tile.rect(Layer::Metal1, Rect::new(20_000, 0, 20_400, 1_000)).unwrap();
    tile.net_label(Layer::Metal1, "ISLAND", Rect::new(19_800, -200, 20_600, 1_200));
    let nets = Nets::trace(&tile).unwrap();
    assert_eq!(nets.net("ISLAND").len(), 1);

    // two plates under the corners and a gap under the centre
    tile.rect(Layer::Metal1, Rect::new(21_000, 0, 21_400, 1_000)).unwrap();
    tile.net_label(Layer::Metal1, "GAP", Rect::new(20_200, 200, 21_200, 800));
    let error = Nets::trace(&tile).unwrap_err().to_string();
    assert!(error.contains("label GAP"), "{error}");
}

#[test]
fn two_names_on_one_net_fail_in_either_order() {
    for (first, second) in [("A", "OTHER"), ("OTHER", "A")] {
        let mut tile = tile();
        tile.labels.clear();
        tile.net_label(Layer::Metal1, first, Rect::new(100, -2_000, 300, -1_800));
        tile.net_label(Layer::Metal1, second, Rect::new(9_000, -2_000, 9_200, -1_800));
        let error = Nets::trace(&tile).unwrap_err().to_string();
        assert!(error.contains("name one net"), "{error}");
    }
}

#[test]
fn a_net_lists_its_pieces() {
    let tile = tile();
    let nets = Nets::trace(&tile).unwrap();
    assert_eq!(nets.net("A").len(), 2, "the plate and the A terminal");
    assert!(nets.net("NOWHERE").is_empty());
}

#[test]
fn the_plate_at_a_point_is_the_largest_shape_there_in_either_order() {
    for larger_first in [true, false] {
        let mut tile = tile();
        let small = Rect::new(4_000, -1_500, 6_000, -500);
        let large = Rect::new(0, -3_000, 10_000, 300);
        tile.shapes.retain(|&(layer, _)| layer != Layer::Metal1);
        let order = if larger_first { [large, small] } else { [small, large] };
        for rect in order {
            tile.rect(Layer::Metal1, rect).unwrap();
        }
        let nets = Nets::trace(&tile).unwrap();
        assert_eq!(nets.plate("A", Layer::Metal1, Point::new(5_000, -1_000)), Some(large));
        assert_eq!(nets.plate("A", Layer::Metal1, Point::new(5_000, 1_000)), None);
        assert_eq!(nets.plate("A", Layer::Metal2, Point::new(5_000, -1_000)), None);
    }
}
