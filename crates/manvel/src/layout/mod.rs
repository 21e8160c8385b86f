pub mod amp;
pub mod core;
pub mod dac;

use std::path::{Path, PathBuf};

use anyhow::Result;

pub use self::core::draw;
use crate::record::Record;

pub fn view_name(pcell: &str, sizes: &[(&str, f64)]) -> String {
    let mut name = pcell.to_string();
    for (key, value) in sizes {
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
    for tile in [draw(record, cells)?, dac::draw(record, cells)?, amp::draw(record, cells)?] {
        let path = folder.join(format!("{}.gds", tile.name));
        tile.write_gds(&path)?;
        written.push(path);
    }
    Ok(written)
}
