pub mod core;

use std::path::Path;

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
