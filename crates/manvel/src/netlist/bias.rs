use spice::Subckt;

use super::{ports, rppd};
use crate::record::Record;

pub const BIAS_CELL: &str = "vga_bias";
pub const BIAS_PORTS: [&str; 5] = ["VDD", "VSS", "VCAS", "INP", "INN"];

/// The rppd networks on VDD. Side 1 holds half the cascode network and the divider of INP, side 2 the other
/// half and the divider of INN. A half is two top segments in series from VDD to VCAS and two bottom
/// segments in series from VCAS to VSS.
pub fn vga_bias(record: &Record) -> Subckt {
    let bias = &record.bias;
    let (top, bottom) = (bias.cascode_top(), bias.cascode_bottom());
    let mut devices = Vec::new();
    for (side, input) in [(1, "INP"), (2, "INN")] {
        let top_joint = format!("CT{side}");
        let bottom_joint = format!("CB{side}");

        // CASCODE HALF
        devices.push(rppd(&format!("RCT{side}A"), &top, "VDD", &top_joint));
        devices.push(rppd(&format!("RCT{side}B"), &top, &top_joint, "VCAS"));
        devices.push(rppd(&format!("RCB{side}A"), &bottom, "VCAS", &bottom_joint));
        devices.push(rppd(&format!("RCB{side}B"), &bottom, &bottom_joint, "VSS"));

        // INPUT DIVIDER
        devices.push(rppd(&format!("RIT{side}"), &bias.input_top(), "VDD", input));
        devices.push(rppd(&format!("RIB{side}"), &bias.input_bottom(), input, "VSS"));
    }
    Subckt { name: BIAS_CELL.to_string(), ports: ports(&BIAS_PORTS), devices }
}
