use std::path::PathBuf;

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStruct};
use tiler::{DeviceKind, DeviceView, Layer, Orientation, Point, Rect, Tile};

fn folder(test: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("{test}-{}", std::process::id()))
}

/// Writes the tile and reads the file back, so that the check covers the bytes on disk.
fn written(tile: &Tile, test: &str) -> GdsLibrary {
    let folder = folder(test);
    let path = folder.join(format!("{}.gds", tile.name));
    tile.write_gds(&path).unwrap();
    let library = GdsLibrary::open(&path).unwrap();
    std::fs::remove_dir_all(&folder).unwrap();
    library
}

fn top<'a>(library: &'a GdsLibrary, name: &str) -> &'a GdsStruct {
    library.structs.iter().find(|cell| cell.name == name).unwrap()
}

// UNITS

// The first units field is the database unit counted in user units, so 1e-3 means a user unit of 1 um.
// GDS reals are base 16 and come back only within rounding.
#[test]
fn the_file_counts_in_nanometres_with_a_micrometre_user_unit() {
    let mut tile = Tile::new("units");
    tile.rect(Layer::Metal1, Rect::new(1_000, 2_000, 3_500, 2_300)).unwrap();
    let library = written(&tile, "units");

    let units = &library.units;
    assert!((units.0 / 1e-3 - 1.0).abs() < 1e-9, "database unit {} user units", units.0);
    assert!((units.db_unit() / 1e-9 - 1.0).abs() < 1e-9, "database unit {} m", units.db_unit());

    let corners: Vec<GdsPoint> = top(&library, "units")
        .elems
        .iter()
        .find_map(|element| match element {
            GdsElement::GdsBoundary(boundary) if boundary.layer == Layer::Metal1.gds() => Some(boundary.xy.clone()),
            _ => None,
        })
        .unwrap();
    let drawn = [(1_000, 2_000), (3_500, 2_000), (3_500, 2_300), (1_000, 2_300), (1_000, 2_000)];
    assert_eq!(corners, drawn.map(|(x, y)| GdsPoint::new(x, y)).to_vec());
}

// MIRROR

#[test]
fn a_mirrored_instance_is_reflected_and_turned_by_180_degrees() {
    let mut view = DeviceView::outline("cell", DeviceKind::Rppd, Rect::new(0, 0, 2_000, 1_000));
    view.gds = Some(GdsStruct::new("cell"));
    let mut tile = Tile::new("mirror");
    let view = tile.add_view(view);
    tile.place("R1", view, Point::new(0, 0), Orientation::R0).unwrap();
    tile.place("R2", view, Point::new(7_000, 0), Orientation::MirrorY).unwrap();
    let library = written(&tile, "mirror");

    let references: Vec<_> = top(&library, "mirror")
        .elems
        .iter()
        .filter_map(|element| match element {
            GdsElement::GdsStructRef(reference) => Some(reference),
            _ => None,
        })
        .collect();
    assert_eq!(references.len(), 2);
    assert_eq!(references[0].strans, None);
    let strans = references[1].strans.as_ref().unwrap();
    assert!(strans.reflected);
    assert_eq!(strans.angle, Some(180.0));
    assert_eq!(references[1].xy, GdsPoint::new(7_000, 0));
}
