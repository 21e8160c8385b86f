use spice::{Device, Nmos, Subckt};

use super::{ports, rppd};
use crate::record::{Mos, Record, LEG_STEPS};

pub const DAC_CELL: &str = "vga_dac";
pub const DAC_PORTS: [&str; 9] = ["VDD", "VSS", "TAIL", "D0", "D1", "D2", "D3", "D4", "D5"];

/// The tail mirror: the reference rppd into the diode MREF, the base leg MB that always conducts, and
/// the unary legs M1 to M5, each with its source S_j switched to VSS by one switch for each of D_j to D5.
/// D0 drives nothing, since code 0 is the base leg alone.
pub fn vga_dac(record: &Record) -> Subckt {
    let dac = &record.dac;
    let mut devices = Vec::new();

    // REFERENCE
    devices.push(rppd("RREF", &dac.reference, "VDD", "GATE"));
    devices.push(mirror("MREF", &dac.unit, dac.reference_units, "GATE", "VSS"));

    // MIRROR LEGS
    devices.push(mirror("MB", &dac.unit, dac.base_units(&record.tail), "TAIL", "VSS"));
    for leg in 1..=LEG_STEPS.len() {
        devices.push(mirror(&format!("M{leg}"), &dac.unit, dac.leg_units(leg), "TAIL", &format!("S{leg}")));
    }

    // SOURCE SWITCHES
    for leg in 1..=LEG_STEPS.len() {
        let steps = LEG_STEPS[leg - 1];
        for line in leg..=LEG_STEPS.len() {
            devices.push(Device::Nmos(Nmos {
                name: switch_name(leg, line),
                d: format!("S{leg}"),
                g: format!("D{line}"),
                s: "VSS".to_string(),
                b: "VSS".to_string(),
                w_um: steps as f64 * dac.switch_w_um_per_step,
                l_um: dac.switch_l_um,
                ng: steps * dac.switch_fingers_per_step,
            }));
        }
    }

    Subckt { name: DAC_CELL.to_string(), ports: ports(&DAC_PORTS), devices }
}

/// The switch of leg `leg` driven by D`line`.
pub fn switch_name(leg: usize, line: usize) -> String {
    format!("S{leg}{line}")
}

fn mirror(name: &str, unit: &Mos, units: u32, drain: &str, source: &str) -> Device {
    Device::Nmos(Nmos {
        name: name.to_string(),
        d: drain.to_string(),
        g: "GATE".to_string(),
        s: source.to_string(),
        b: "VSS".to_string(),
        w_um: units as f64 * unit.w_um,
        l_um: unit.l_um,
        ng: units * unit.ng,
    })
}
