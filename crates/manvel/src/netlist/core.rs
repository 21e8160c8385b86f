use spice::{Device, Npn, Subckt};

use super::rppd;
use crate::record::{Pair, Record};

pub const PORTS: [&str; 8] = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCAS", "TAIL"];

const COPIES: [char; 4] = ['A', 'B', 'C', 'D'];

/// The gain core: the degenerated input pair Q1, Q2 under the cascodes Q3, Q4,
/// with the loads RL1, RL2 to VDD.
pub fn vga_core(record: &Record) -> Subckt {
    let mut devices = Vec::new();

    // INPUT PAIR
    npn(&mut devices, "Q1", &record.input_pair, "C1", "INP", "E1");
    npn(&mut devices, "Q2", &record.input_pair, "C2", "INN", "E2");

    // CASCODES
    npn(&mut devices, "Q3", &record.cascode, "OUTN", "VCAS", "C1");
    npn(&mut devices, "Q4", &record.cascode, "OUTP", "VCAS", "C2");

    // DEGENERATION AND LOADS
    devices.push(rppd("RE1", &record.degeneration, "E1", "TAIL"));
    devices.push(rppd("RE2", &record.degeneration, "E2", "TAIL"));
    devices.push(rppd("RL1", &record.load, "VDD", "OUTN"));
    devices.push(rppd("RL2", &record.load, "VDD", "OUTP"));

    Subckt {
        name: record.cell.clone(),
        ports: PORTS.iter().map(|port| port.to_string()).collect(),
        devices,
    }
}

fn npn(devices: &mut Vec<Device>, name: &str, pair: &Pair, c: &str, b: &str, e: &str) {
    for copy in &COPIES[..pair.parallel as usize] {
        devices.push(Device::Npn(Npn {
            name: format!("{name}{copy}"),
            c: c.to_string(),
            b: b.to_string(),
            e: e.to_string(),
            sub: "VSS".to_string(),
            nx: pair.nx,
        }));
    }
}
