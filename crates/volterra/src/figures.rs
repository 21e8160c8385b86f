use num_complex::Complex64;

/// The reference impedance of the specification, 100 ohm differential.
pub const SYSTEM_OHM: f64 = 100.0;

/// The kernels that one tone of a two-tone drive needs, each the half circuit's output over its EMF:
/// H1(w), H3(w, w, -w), H3(w, w', -w') and the product H3(w, w, -w') at 2w - w', where w' is the other tone.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Tone {
    pub first: Complex64,
    pub own: Complex64,
    pub cross: Complex64,
    pub product: Complex64,
}

/// The figures in the specification's terms. Power is the differential available power per tone,
/// Vemf_diff^2/(8 x 100 ohm), and gain is 20 log10(2 |Vout_diff|/|Vemf_diff|), the mean in dB over the
/// two tones as the bench reads it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figures {
    pub pin_dbm: f64,
    pub gain_db: f64,
    pub two_tone_gain_db: f64,
    pub imd3_lower_dbc: f64,
    pub imd3_upper_dbc: f64,
    pub iip3_dbm: f64,
    pub small_signal_iip3_dbm: f64,
}

pub fn available_dbm(emf_diff_peak_v: f64) -> f64 {
    10.0 * (emf_diff_peak_v * emf_diff_peak_v / (8.0 * SYSTEM_OHM) / 1e-3).log10()
}

/// The figures of half-circuit kernels at tones of `emf_peak_v` a side. The differential circuit sees
/// twice the half circuit's EMF, so its first-order kernel is the half circuit's and its third-order
/// kernel a quarter of the half circuit's. IIP3 is read as the bench reads it, from IM3 against the
/// fundamental under both tones. The worse product sets it.
pub fn figures(lower: &Tone, upper: &Tone, emf_peak_v: f64) -> Figures {
    let amplitude = 2.0 * emf_peak_v;
    let pin_dbm = available_dbm(amplitude);
    let fundamental = |tone: &Tone| {
        amplitude * tone.first + amplitude.powi(3) / 4.0 * (0.75 * tone.own + 1.5 * tone.cross)
    };
    let product = |tone: &Tone| 0.75 * amplitude.powi(3) / 4.0 * tone.product;
    let decibels = |ratio: f64| 20.0 * ratio.log10();

    let imd3_lower_dbc = decibels(product(lower).norm() / fundamental(lower).norm());
    let imd3_upper_dbc = decibels(product(upper).norm() / fundamental(upper).norm());
    let small_signal = |tone: &Tone| {
        let intercept_squared = 4.0 * tone.first.norm() / (3.0 * (tone.product / 4.0).norm());
        10.0 * (intercept_squared / (8.0 * SYSTEM_OHM) / 1e-3).log10()
    };
    Figures {
        pin_dbm,
        gain_db: (decibels(2.0 * lower.first.norm()) + decibels(2.0 * upper.first.norm())) / 2.0,
        two_tone_gain_db: (decibels(2.0 * fundamental(lower).norm() / amplitude)
            + decibels(2.0 * fundamental(upper).norm() / amplitude))
            / 2.0,
        imd3_lower_dbc,
        imd3_upper_dbc,
        iip3_dbm: (pin_dbm - imd3_lower_dbc / 2.0).min(pin_dbm - imd3_upper_dbc / 2.0),
        small_signal_iip3_dbm: small_signal(lower).min(small_signal(upper)),
    }
}
