use std::path::{Path, PathBuf};

use tiler::{nm, DeviceKind, DeviceView, Layer, Orientation, Point, Rect, Terminal, Tile};

fn npn() -> DeviceView {
    DeviceView::outline("npn", DeviceKind::Npn, Rect::new(0, 0, 23_350, 7_110))
}

fn rppd() -> DeviceView {
    DeviceView::outline("rppd", DeviceKind::Rppd, Rect::new(0, 0, 12_400, 3_490))
}

fn ptap() -> DeviceView {
    DeviceView::outline("ptap", DeviceKind::Ptap, Rect::new(0, 0, 840, 840))
}

/// Places `first` at the origin and `second` `gap_um` to its right, returning the refusal if any.
fn side_by_side(first: DeviceView, second: DeviceView, gap_um: f64) -> Result<(), String> {
    let width = first.bbox.width();
    pair(first, second, Point::new(width + nm(gap_um), 0))
}

/// Places `first` at the origin and `second` `gap_um` above it.
fn stacked(first: DeviceView, second: DeviceView, gap_um: f64) -> Result<(), String> {
    let height = first.bbox.height();
    pair(first, second, Point::new(0, height + nm(gap_um)))
}

fn pair(first: DeviceView, second: DeviceView, at: Point) -> Result<(), String> {
    let mut tile = Tile::new("pair");
    let a = tile.add_view(first);
    let b = tile.add_view(second);
    tile.place("A", a, Point::new(0, 0), Orientation::R0).map_err(|error| error.to_string())?;
    tile.place("B", b, at, Orientation::R0)
        .map(|_| ())
        .map_err(|error| error.to_string())
}

// SPACING RULES

#[test]
fn npn_pairs_abut_or_keep_0_31_um() {
    assert!(side_by_side(npn(), npn(), 0.0).is_ok());
    assert!(side_by_side(npn(), npn(), 0.31).is_ok());
    let error = side_by_side(npn(), npn(), 0.30).unwrap_err();
    assert!(error.contains("needs abutment or 0.310 um"), "{error}");
    assert!(side_by_side(npn(), npn(), -0.01).is_err());
}

#[test]
fn npn_keeps_0_31_um_from_rppd_in_both_orders() {
    for (first, second) in [(npn(), rppd()), (rppd(), npn())] {
        assert!(side_by_side(first.clone(), second.clone(), 0.31).is_ok());
        assert!(side_by_side(first.clone(), second.clone(), 0.30).is_err());
        assert!(side_by_side(first, second, 0.0).is_err());
    }
}

#[test]
fn rppd_pairs_keep_0_42_um() {
    assert!(side_by_side(rppd(), rppd(), 0.42).is_ok());
    let error = side_by_side(rppd(), rppd(), 0.41).unwrap_err();
    assert!(error.contains("needs 0.420 um"), "{error}");
}

// The 5 nm grid puts 0.305 um just below each 0.31 um tap rule.
#[test]
fn ptap_abuts_npn_or_keeps_0_31_um_in_both_orders() {
    for (first, second) in [(npn(), ptap()), (ptap(), npn())] {
        for place in [side_by_side, stacked] {
            assert!(place(first.clone(), second.clone(), 0.0).is_ok());
            assert!(place(first.clone(), second.clone(), 0.31).is_ok());
            let error = place(first.clone(), second.clone(), 0.305).unwrap_err();
            assert!(error.contains("needs abutment or 0.310 um"), "{error}");
            assert!(place(first.clone(), second.clone(), 0.005).is_err());
        }
    }
}

#[test]
fn ptap_keeps_0_31_um_from_rppd_in_both_orders() {
    for (first, second) in [(rppd(), ptap()), (ptap(), rppd())] {
        for place in [side_by_side, stacked] {
            assert!(place(first.clone(), second.clone(), 0.31).is_ok());
            let error = place(first.clone(), second.clone(), 0.305).unwrap_err();
            assert!(error.contains("needs 0.310 um"), "{error}");
            assert!(place(first.clone(), second.clone(), 0.0).is_err());
        }
    }
}

fn nmos() -> DeviceView {
    DeviceView::outline("nmos", DeviceKind::Nmos, Rect::new(0, 0, 1_680, 7_860))
}

// The nmos limits from make study-nmos-spacing, each the larger of the two directions.
#[test]
fn nmos_keeps_its_measured_clearance_from_every_kind_in_both_orders() {
    for (other, limit) in [(nmos(), 0.21), (npn(), 0.31), (rppd(), 0.20), (ptap(), 0.18)] {
        for (first, second) in [(nmos(), other.clone()), (other.clone(), nmos())] {
            for place in [side_by_side, stacked] {
                assert!(place(first.clone(), second.clone(), limit).is_ok(), "{} at {limit}", other.name);
                let error = place(first.clone(), second.clone(), limit - 0.005).unwrap_err();
                assert!(error.contains(&format!("needs {limit:.3} um")), "{error}");
                assert!(place(first.clone(), second.clone(), 0.0).is_err(), "{} abuts", other.name);
            }
        }
    }
}

#[test]
fn corner_to_corner_gap_is_the_diagonal() {
    let mut tile = Tile::new("diagonal");
    let a = tile.add_view(rppd());
    tile.place("A", a, Point::new(0, 0), Orientation::R0).unwrap();
    // 0.3 um across and 0.3 um up is 0.424 um corner to corner, 0.29 um each way is 0.410 um
    assert!(tile.place("B", a, Point::new(12_400 + 300, 3_490 + 300), Orientation::R0).is_ok());
    assert!(tile.place("C", a, Point::new(-12_400 - 290, 3_490 + 290), Orientation::R0).is_err());
}

#[test]
fn mirrored_placement_spaces_the_mirrored_box() {
    let mut tile = Tile::new("mirror");
    let a = tile.add_view(rppd());
    tile.place("A", a, Point::new(-12_400 - 210, 0), Orientation::R0).unwrap();
    assert!(tile.place("B", a, Point::new(200, 0), Orientation::MirrorY).is_err());
    assert!(tile.place("C", a, Point::new(12_400 + 210, 0), Orientation::MirrorY).is_ok());
}

#[test]
fn a_mirror_swaps_left_and_right_and_keeps_top_and_bottom() {
    let mut view = rppd();
    view.terminals.insert("A".to_string(), Terminal { layer: Layer::Metal1, rect: Rect::new(100, 2_700, 500, 3_300) });
    let mut tile = Tile::new("mirror");
    let a = tile.add_view(view);
    let instance = tile.place("A", a, Point::new(12_400, 0), Orientation::MirrorY).unwrap();
    assert_eq!(tile.bbox_of(&tile.instances[instance]), Rect::new(0, 0, 12_400, 3_490));
    assert_eq!(tile.terminal(instance, "A").unwrap().rect, Rect::new(11_900, 2_700, 12_300, 3_300));
}

#[test]
fn a_name_is_placed_once() {
    let mut tile = Tile::new("names");
    let a = tile.add_view(npn());
    tile.place("Q1A", a, Point::new(0, 0), Orientation::R0).unwrap();
    assert!(tile.place("Q1A", a, Point::new(50_000, 0), Orientation::R0).is_err());
}

// CURRENT SIZING

#[test]
fn wires_are_sized_per_metal() {
    assert_eq!(tiler::wire_width(Layer::Metal1, 5.65), 5_650);
    assert_eq!(tiler::wire_width(Layer::Metal2, 5.65), 2_825);
    assert_eq!(tiler::wire_width(Layer::Metal2, 11.3), 5_650);
    assert_eq!(tiler::wire_width(Layer::Metal1, 0.01), 160);
    assert_eq!(tiler::rules::snap_up(29_505), 29_505);
    assert_eq!(tiler::rules::snap_up(29_506), 29_510);
    assert_eq!(tiler::rules::snap_up(-7), -5);
    assert_eq!(tiler::rules::snap_down(29_505), 29_505);
    assert_eq!(tiler::rules::snap_down(29_509), 29_505);
    assert_eq!(tiler::rules::snap_down(-7), -10);

    let mut tile = Tile::new("wires");
    let rect = Rect::new(0, 0, 40_000, 5_650);
    assert!(tile.wire(Layer::Metal1, rect, rect.height(), 5.65).is_ok());
    let rect = Rect::new(0, 0, 40_000, 5_640);
    assert!(tile.wire(Layer::Metal1, rect, rect.height(), 5.65).is_err());
    assert!(tile.wire(Layer::Metal2, rect, rect.height(), 11.28).is_ok());
    assert!(tile.wire(Layer::Metal2, rect, rect.height(), 11.3).is_err());
}

#[test]
fn via_arrays_hold_0_4_ma_a_cut() {
    assert_eq!(tiler::vias_for(0.4), 1);
    assert_eq!(tiler::vias_for(0.41), 2);
    assert_eq!(tiler::vias_for(5.65), 15);

    // one row of 15 cuts at a 0.41 um pitch with 0.05 um enclosure at each end
    let fifteen = 15 * 410 - 220 + 100;
    assert_eq!(tiler::via1_span(15), fifteen);
    let mut tile = Tile::new("vias");
    assert_eq!(tile.via1_array(Rect::new(0, 0, fifteen, 300), 5.65).unwrap(), 15);
    assert!(tile.via1_array(Rect::new(0, 0, fifteen - 10, 300), 5.65).is_err());
    assert!(tile.via1_array(Rect::new(0, 0, fifteen - 10, 300), 5.6).is_ok());
    assert!(tile.shapes.iter().all(|(layer, rect)| *layer == Layer::Via1 && rect.width() == 190 && rect.height() == 190));
}

#[test]
fn via_arrays_stop_at_three_rows() {
    let mut tile = Tile::new("rows");
    let count = tile.via1_array(Rect::new(0, 0, 290, 10_000), 0.1).unwrap();
    assert_eq!(count, 3);
}

// DEVICE VIEWS

fn cases() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases")
}

#[test]
fn a_missing_view_fails_with_its_path() {
    let error = DeviceView::load(&cases(), "view_absent").unwrap_err().to_string();
    assert!(error.contains("view_absent.json"), "{error}");
}

#[test]
fn a_garbled_view_fails_with_its_line() {
    let error = DeviceView::load(&cases(), "view_garbled").unwrap_err().to_string();
    assert!(error.contains("view_garbled.json:4"), "{error}");
}

#[test]
fn a_view_of_an_unknown_pcell_fails() {
    let error = DeviceView::load(&cases(), "view_nokit_device").unwrap_err().to_string();
    assert!(error.contains("unknown PCell"), "{error}");
}

#[test]
fn a_view_without_its_gds_fails() {
    let error = DeviceView::load(&cases(), "view_without_gds").unwrap_err().to_string();
    assert!(error.contains("view_without_gds.gds"), "{error}");
}
