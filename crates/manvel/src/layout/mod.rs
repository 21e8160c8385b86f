pub mod bias;
pub mod core;
pub mod dac;
pub mod vga;

use std::path::{Path, PathBuf};

use anyhow::{anyhow, Result};
use tiler::{Label, Rect, Tile};

pub use self::core::draw;
use crate::kit;
use crate::record::{Record, TAIL_MAX_MA};

// BRANCH CURRENTS

/// With several DAC lines hot the tail sits above the code-5 level, by up to 0.71 mA at typical on the schematic
/// (signoff/pending, manvel:test:word_levels). The wires take 0.8 mA more than code 5, which covers that excess
/// with the rppd reference at its lowest.
pub const WORD_ALLOWANCE_MA: f64 = 0.8;

/// The largest tail of the record at the fast corner, which sizes every wire: I_max with the reference rppd at its
/// lowest sheet resistance, and the allowance for the largest word, never above the budget.
pub fn tail_ma(record: &Record) -> f64 {
    (record.tail.max_ma / (1.0 - kit::RPPD_SPREAD) + WORD_ALLOWANCE_MA).min(TAIL_MAX_MA)
}

/// Half the tail, the current of one side of the core.
pub fn side_ma(record: &Record) -> f64 {
    tail_ma(record) / 2.0
}

pub fn view_name(pcell: &str, sizes: &[(&str, f64)]) -> String {
    let mut name = pcell.to_string();
    for (key, value) in sizes {
        // A size such as 1.5 x 32.82 um comes out as 49.230000000000004, so the name takes it to a
        // millionth, as size_name in pcells/devices.py does.
        let value = (value * 1e6).round() / 1e6;
        name.push_str(&format!("_{key}{}", format!("{value}").replace('.', "p")));
    }
    name
}

pub fn write(record: &Record, cells: &Path, gds: &Path) -> Result<()> {
    draw(record, cells)?.write_gds(gds)
}

/// Draws every cell of the record and writes each as CELL.gds into `folder`. Returns the paths written.
pub fn write_all(record: &Record, cells: &Path, folder: &Path) -> Result<Vec<PathBuf>> {
    let mut written = Vec::new();
    let tiles = [draw(record, cells)?, dac::draw(record, cells)?, bias::draw(record, cells)?, vga::draw(record, cells)?];
    for tile in tiles {
        let path = folder.join(format!("{}.gds", tile.name));
        tile.write_gds(&path)?;
        written.push(path);
    }
    Ok(written)
}

// SHARED DRAWING STEPS

/// The first label of `text` in a cell's labels.
fn find<'a>(labels: &'a [Label], text: &str, cell: &str) -> Result<&'a Label> {
    labels
        .iter()
        .find(|label| label.text == text)
        .ok_or_else(|| anyhow!("{cell} has no label {text}"))
}

/// The widest shape on the label's layer under the label's text point.
fn metal_under(tile: &Tile, label: &Label) -> Result<Rect> {
    let at = label.rect.center();
    tile.shapes
        .iter()
        .filter(|(layer, rect)| *layer == label.layer && rect.contains(at))
        .map(|(_, rect)| *rect)
        .max_by_key(|rect| rect.width())
        .ok_or_else(|| anyhow!("no {:?} under the label {} at {at:?}", label.layer, label.text))
}

/// Adds the mirror image about x = 0 of every shape drawn since `start`.
fn mirror_since(tile: &mut Tile, start: usize) {
    let mirrored: Vec<_> = tile.shapes[start..].iter().map(|&(layer, rect)| (layer, rect.mirror_y())).collect();
    tile.shapes.extend(mirrored);
}
