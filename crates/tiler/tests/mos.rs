use std::collections::BTreeMap;

use tiler::{DeviceKind, DeviceView, Layer, Nets, Orientation, Point, Rect, Side, Stripe, Terminal, Tile};

/// An nmos as pcells/devices.py gives it: 10 um fingers of 0.13 um at the PCell's 0.51 um pitch, with the
/// stripes from source at the left.
fn nmos(fingers: i64) -> DeviceView {
    let pitch = 510;
    let width = fingers * pitch + 330;
    let mut view = DeviceView::outline("nmos", DeviceKind::Nmos, Rect::new(0, -180, width, 10_180));
    let mut terminals = BTreeMap::new();
    terminals.insert("active".to_string(), Terminal { layer: Layer::Activ, rect: Rect::new(0, 0, width, 10_000) });
    for index in 0..fingers {
        let gate = Rect::new(340 + index * pitch, -180, 470 + index * pitch, 10_180);
        terminals.insert(format!("G{}", index + 1), Terminal { layer: Layer::GatPoly, rect: gate });
    }
    for index in 0..=fingers {
        let stripe = Rect::new(70 + index * pitch, 0, 230 + index * pitch, 10_000);
        let name = if index % 2 == 0 { format!("S{}", index / 2 + 1) } else { format!("D{}", index / 2 + 1) };
        terminals.insert(name, Terminal { layer: Layer::Metal1, rect: stripe });
    }
    view.terminals = terminals;
    view
}

fn placed(fingers: i64, orientation: Orientation) -> (Tile, usize) {
    let mut tile = Tile::new("mos");
    let view = tile.add_view(nmos(fingers));
    let at = match orientation {
        Orientation::R0 => Point::new(0, 0),
        Orientation::MirrorY => Point::new(fingers * 510 + 330, 0),
    };
    let instance = tile.place("M1", view, at, orientation).unwrap();
    (tile, instance)
}

// FINGERS

#[test]
fn fingers_come_from_left_to_right_in_either_orientation() {
    for orientation in [Orientation::R0, Orientation::MirrorY] {
        let (tile, instance) = placed(4, orientation);
        let fingers = tile.fingers(instance).unwrap();
        assert_eq!((fingers.gates.len(), fingers.sources.len(), fingers.drains.len()), (4, 3, 2));
        for list in [&fingers.gates, &fingers.sources, &fingers.drains] {
            assert!(list.windows(2).all(|pair| pair[0].left < pair[1].left), "{orientation:?}: {list:?}");
        }
        assert_eq!(fingers.active, Rect::new(0, 0, 2_370, 10_000));
    }
}

#[test]
fn a_stripe_between_two_gates_carries_two_fingers() {
    let (tile, instance) = placed(4, Orientation::R0);
    let fingers = tile.fingers(instance).unwrap();
    assert_eq!(fingers.stripe_currents(Stripe::Drain, 4.0), vec![2.0, 2.0]);
    assert_eq!(fingers.stripe_currents(Stripe::Source, 4.0), vec![1.0, 2.0, 1.0]);

    let (tile, instance) = placed(1, Orientation::MirrorY);
    let fingers = tile.fingers(instance).unwrap();
    assert_eq!(fingers.stripe_currents(Stripe::Drain, 0.3), vec![0.3]);
    assert_eq!(fingers.stripe_currents(Stripe::Source, 0.3), vec![0.3]);
}

#[test]
fn a_view_without_fingers_is_refused() {
    let mut tile = Tile::new("mos");
    let view = tile.add_view(DeviceView::outline("bare", DeviceKind::Nmos, Rect::new(0, 0, 1_000, 1_000)));
    let instance = tile.place("M1", view, Point::new(0, 0), Orientation::R0).unwrap();
    let error = tile.fingers(instance).unwrap_err().to_string();
    assert!(error.contains("no active box"), "{error}");
}

// GATE STRAP

#[test]
fn a_strap_has_one_cont_a_finger_and_joins_every_gate_to_its_bar() {
    for side in [Side::Above, Side::Below] {
        let (mut tile, instance) = placed(4, Orientation::R0);
        let bar = tile.gate_strap(&[instance], side).unwrap();
        let conts: Vec<Rect> = tile.shapes.iter().filter(|(layer, _)| *layer == Layer::Cont).map(|(_, rect)| *rect).collect();
        assert_eq!(conts.len(), 4);
        assert!(conts.iter().all(|cont| cont.width() == 160 && cont.height() == 160));

        // the bar keeps 0.27 um from the stripe ends, and the Conts sit 0.05 um inside it
        let clear = match side {
            Side::Above => bar.bottom - 10_000,
            Side::Below => -bar.top,
        };
        assert_eq!(clear, 270, "{side:?}");
        assert!(conts.iter().all(|cont| cont.bottom - bar.bottom == 50 && bar.top - cont.top == 50));

        tile.net_label(Layer::Metal1, "G", Rect::new(bar.center().x - 50, bar.bottom, bar.center().x + 50, bar.top));
        let nets = Nets::trace(&tile).unwrap();
        for gate in 1..=4 {
            assert_eq!(nets.terminal_net(instance, &format!("G{gate}")), Some("G"), "{side:?} G{gate}");
        }
        assert_eq!(nets.terminal_net(instance, "D1"), None, "the strap reaches a drain");
    }
}

#[test]
fn a_strap_spans_every_device_it_is_given() {
    let mut tile = Tile::new("row");
    let view = tile.add_view(nmos(1));
    let first = tile.place("M1", view, Point::new(0, 0), Orientation::R0).unwrap();
    let second = tile.place("M2", view, Point::new(1_050, 0), Orientation::R0).unwrap();
    let bar = tile.gate_strap(&[first, second], Side::Above).unwrap();
    tile.net_label(Layer::Metal1, "G", Rect::new(bar.left, bar.bottom, bar.left + 100, bar.top));
    let nets = Nets::trace(&tile).unwrap();
    assert_eq!(nets.terminal_net(second, "G1"), Some("G"));
}

#[test]
fn a_strap_over_devices_out_of_line_is_refused() {
    let mut tile = Tile::new("row");
    let view = tile.add_view(nmos(1));
    let first = tile.place("M1", view, Point::new(0, 0), Orientation::R0).unwrap();
    let second = tile.place("M2", view, Point::new(1_050, 500), Orientation::R0).unwrap();
    let error = tile.gate_strap(&[first, second], Side::Above).unwrap_err().to_string();
    assert!(error.contains("does not line up"), "{error}");
}

#[test]
fn a_cont_joins_only_gatpoly_and_metal1_that_cover_it() {
    let mut tile = Tile::new("cont");
    tile.rect(Layer::GatPoly, Rect::new(0, 0, 300, 300)).unwrap();
    tile.rect(Layer::Metal1, Rect::new(0, 0, 260, 1_000)).unwrap();
    tile.rect(Layer::Cont, Rect::new(70, 70, 230, 230)).unwrap();
    tile.net_label(Layer::Metal1, "A", Rect::new(100, 800, 160, 900));
    tile.net_label(Layer::GatPoly, "B", Rect::new(100, 100, 160, 160));
    let error = Nets::trace(&tile).unwrap_err().to_string();
    assert!(error.contains("name one net"), "{error}");

    tile.shapes.retain(|(layer, _)| *layer != Layer::Cont);
    tile.rect(Layer::Cont, Rect::new(200, 70, 360, 230)).unwrap();
    assert!(Nets::trace(&tile).is_ok(), "a Cont that hangs over the GatPoly edge joins nothing");
}

#[test]
fn activ_joins_nothing() {
    let (mut tile, instance) = placed(2, Orientation::R0);
    tile.rect(Layer::Metal1, Rect::new(70, 10_300, 1_300, 10_600)).unwrap();
    tile.net_label(Layer::Metal1, "TOP", Rect::new(100, 10_400, 200, 10_500));
    let nets = Nets::trace(&tile).unwrap();
    assert_eq!(nets.terminal_net(instance, "S1"), None, "the active box joins the stripes");
}

// STRIPE PADS AND JOINS

#[test]
fn pads_keep_every_length_of_a_stripe_within_its_limit() {
    // a 2 um stripe takes two pads for their pitch, and more only for its current
    let short = Rect::new(70, 0, 230, 2_000);
    assert!((tiler::stripe_max_ma(&short) - 0.16).abs() < 1e-12);
    assert_eq!(tiler::stripe_pad_count(&short, 0.2), 2);
    assert_eq!(tiler::stripe_pad_count(&short, 0.64), 2);
    assert_eq!(tiler::stripe_pad_count(&short, 0.65), 3);
    assert_eq!(tiler::stripe_pad_count(&short, 1.0), 4);

    let stripe = Rect::new(70, 0, 230, 10_000);
    assert_eq!(tiler::stripe_pad_count(&stripe, 0.565), 10);
    let mut tile = Tile::new("pads");
    let cuts = tile.stripe_pads(stripe, 0.565).unwrap();
    let exits: Vec<_> = cuts.iter().map(|cut| cut.center().y).collect();
    assert_eq!(exits, (0..10).map(|index| 500 + 1_000 * index).collect::<Vec<_>>());
    let peak = tiler::stripe_peak_ma(&stripe, 0.565, &exits);
    assert!((peak - 0.02825).abs() < 1e-9, "{peak}");
    assert!(tiler::stripe_peak_ma(&stripe, 0.565, &[2_500]) > 0.16, "one pad at a quarter leaves 0.42 mA");
    assert!(tiler::stripe_peak_ma(&stripe, 0.565, &[]).is_infinite());

    let pads: Vec<_> = tile.shapes.iter().filter(|(layer, _)| *layer != Layer::Via1).map(|(_, rect)| *rect).collect();
    assert_eq!(pads.len(), 20, "Metal1 and Metal2 over each cut");
    assert!(pads.iter().all(|pad| pad.width() == 290 && pad.height() == 290));
}

#[test]
fn pads_that_do_not_fit_are_refused() {
    let mut tile = Tile::new("pads");
    let error = tile.stripe_pads(Rect::new(70, 0, 230, 1_000), 1.0).unwrap_err().to_string();
    assert!(error.contains("do not fit"), "{error}");
}

#[test]
fn a_join_ties_every_drain_and_no_source() {
    let (mut tile, instance) = placed(4, Orientation::R0);
    let strips = tile.join_stripes(instance, Stripe::Drain, 1.13, 11_000).unwrap();
    assert_eq!(strips.len(), 2);
    assert!(strips.iter().all(|strip| strip.bottom == 0 && strip.top == 11_000 && strip.width() == 290));
    tile.rect(Layer::Metal2, Rect::new(0, 10_500, 2_370, 11_500)).unwrap();
    tile.net_label(Layer::Metal2, "D", Rect::new(1_000, 11_100, 1_100, 11_200));
    let nets = Nets::trace(&tile).unwrap();
    assert_eq!(nets.terminal_net(instance, "D1"), Some("D"));
    assert_eq!(nets.terminal_net(instance, "D2"), Some("D"));
    assert_eq!(nets.terminal_net(instance, "S2"), None);
}

#[test]
fn a_join_that_ends_inside_its_stripe_is_refused() {
    let (mut tile, instance) = placed(2, Orientation::R0);
    let error = tile.join_stripes(instance, Stripe::Source, 1.0, 5_000).unwrap_err().to_string();
    assert!(error.contains("ends inside"), "{error}");
}

#[test]
fn a_join_too_narrow_for_its_stripe_is_refused() {
    // 0.29 um of Metal2 carries 0.58 mA, so a two-finger stripe of 0.6 mA needs more
    let (mut tile, instance) = placed(2, Orientation::R0);
    let error = tile.join_stripes(instance, Stripe::Drain, 0.6, 11_000).unwrap_err().to_string();
    assert!(error.contains("needs 0.300 um"), "{error}");
}

// FREE COLUMNS

#[test]
fn free_spans_step_round_nearby_shapes_only() {
    let mut tile = Tile::new("spans");
    tile.rect(Layer::Metal2, Rect::new(1_000, 0, 1_300, 5_000)).unwrap();
    tile.rect(Layer::Metal2, Rect::new(3_000, 6_000, 3_300, 9_000)).unwrap();
    tile.rect(Layer::Metal1, Rect::new(2_000, 0, 2_300, 5_000)).unwrap();
    let spans = tile.free_spans(Layer::Metal2, 1_000, 4_000, 0, 5_000, 240);
    assert_eq!(spans, vec![(0, 760), (1_540, 5_000)]);
    let spans = tile.free_spans(Layer::Metal2, 1_000, 5_800, 0, 5_000, 240);
    assert_eq!(spans, vec![(0, 760), (1_540, 2_760), (3_540, 5_000)]);
}
