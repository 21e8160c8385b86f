// RPPD
// The kit's resistor model card at res_typ.
pub const RPPD_SHEET_OHM: f64 = 260.0;
pub const RPPD_END_OHM_UM: f64 = 35.0;

/// The body is wider than drawn by 6 nm in the kit's subcircuit and by 6 nm more in its model card (xw).
pub const RPPD_WIDTH_GAIN_UM: f64 = 0.012;

/// What the rppd model takes off each end on an extracted netlist (postsim = 1), since the extractor draws the
/// contact bar that the end resistance already holds.
pub const RPPD_POSTSIM_CREDIT_OHM_UM: f64 = 4.5;

pub fn rppd_ohm(w_um: f64, l_um: f64) -> f64 {
    RPPD_SHEET_OHM * l_um / (w_um + RPPD_WIDTH_GAIN_UM) + 2.0 * RPPD_END_OHM_UM / w_um
}

/// The length of an rppd of width `w_um` that gives `ohm`, the inverse of `rppd_ohm`.
pub fn rppd_length_um(w_um: f64, ohm: f64) -> f64 {
    (ohm - 2.0 * RPPD_END_OHM_UM / w_um) * (w_um + RPPD_WIDTH_GAIN_UM) / RPPD_SHEET_OHM
}

// WIRING
// Magic's extraction rules in the kit, typical variant: sheet resistance a square and resistance a cut.
pub const METAL1_SHEET_OHM: f64 = 0.110;
pub const METAL2_SHEET_OHM: f64 = 0.088;
pub const VIA1_OHM: f64 = 9.0;
pub const CONT_OHM: f64 = 15.0;

/// Wiring in series with Re adds at most this share of it, since metal does not track the rppd over corners.
pub const DEGENERATION_WIRING_SHARE: f64 = 0.02;

/// rsh_rppd falls from 260 to 234 ohm at res_bcs.
pub const RPPD_SPREAD: f64 = 0.1;
