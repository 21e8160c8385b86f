use spice::{Device, Instance, Subckt};

use super::{ports, BIAS_CELL, DAC_CELL};
use crate::record::Record;

pub const VGA_CELL: &str = "vga";
pub const VGA_PORTS: [&str; 12] =
    ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "D0", "D1", "D2", "D3", "D4", "D5"];

/// The whole block: vga_core over vga_dac, joined at TAIL, with the bias networks on the cascode base VCAS and
/// on the inputs.
pub fn vga(record: &Record) -> Subckt {
    let instance = |name: &str, nets: &[&str], cell: &str| {
        Device::Instance(Instance { name: name.to_string(), nets: ports(nets), cell: cell.to_string() })
    };
    let devices = vec![
        instance("xcore", &["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCAS", "TAIL"], &record.cell),
        instance("xdac", &["VDD", "VSS", "TAIL", "D0", "D1", "D2", "D3", "D4", "D5"], DAC_CELL),
        instance("xbias", &["VDD", "VSS", "VCAS", "INP", "INN"], BIAS_CELL),
    ];
    Subckt { name: VGA_CELL.to_string(), ports: ports(&VGA_PORTS), devices }
}
