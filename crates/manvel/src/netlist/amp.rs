use spice::{Device, Instance, Subckt};

use super::{ports, DAC_CELL};
use crate::record::Record;

pub const AMP_CELL: &str = "vga_amp";
pub const AMP_PORTS: [&str; 13] =
    ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCAS", "D0", "D1", "D2", "D3", "D4", "D5"];

/// vga_core over vga_dac, joined at TAIL. The input common mode and the cascode base come from outside
/// until the bias networks exist.
pub fn vga_amp(record: &Record) -> Subckt {
    let core = Instance {
        name: "xcore".to_string(),
        nets: ports(&["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCAS", "TAIL"]),
        cell: record.cell.clone(),
    };
    let dac = Instance {
        name: "xdac".to_string(),
        nets: ports(&["VDD", "VSS", "TAIL", "D0", "D1", "D2", "D3", "D4", "D5"]),
        cell: DAC_CELL.to_string(),
    };
    Subckt {
        name: AMP_CELL.to_string(),
        ports: ports(&AMP_PORTS),
        devices: vec![Device::Instance(core), Device::Instance(dac)],
    }
}
