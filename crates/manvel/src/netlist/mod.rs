mod bias;
mod core;
mod dac;
mod vga;

use std::path::Path;

use spice::{Device, Rppd};

use crate::record::{Record, Resistor};

pub use self::bias::{vga_bias, BIAS_CELL, BIAS_PORTS};
pub use self::core::{vga_core, PORTS};
pub use self::dac::{switch_name, vga_dac, DAC_CELL, DAC_PORTS};
pub use self::vga::{vga, VGA_CELL, VGA_PORTS};

/// Every cell of the record, each with the text of its file. The first line names the source.
pub fn files(record: &Record, design: &Path) -> Vec<(String, String)> {
    [vga_core(record), vga_dac(record), vga_bias(record), vga(record)]
        .into_iter()
        .map(|cell| {
            let text = format!("* manvel netlist wrote this file from {}\n{cell}", design.display());
            (cell.name.clone(), text)
        })
        .collect()
}

/// The text of the vga_core file.
pub fn text(record: &Record, design: &Path) -> String {
    format!("* manvel netlist wrote this file from {}\n{}", design.display(), vga_core(record))
}

fn rppd(name: &str, resistor: &Resistor, a: &str, b: &str) -> Device {
    Device::Rppd(Rppd {
        name: name.to_string(),
        a: a.to_string(),
        b: b.to_string(),
        sub: "VSS".to_string(),
        w_um: resistor.w_um,
        l_um: resistor.l_um,
    })
}

fn ports(names: &[&str]) -> Vec<String> {
    names.iter().map(|port| port.to_string()).collect()
}
