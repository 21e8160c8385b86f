pub const BOLTZMANN_J_PER_K: f64 = 1.380649e-23;
pub const ELECTRON_CHARGE_C: f64 = 1.602176634e-19;
pub const ZERO_CELSIUS_K: f64 = 273.15;

/// VT = nf k T / q at a device temperature in kelvin.
pub fn thermal_voltage(emission: f64, kelvin: f64) -> f64 {
    emission * BOLTZMANN_J_PER_K * kelvin / ELECTRON_CHARGE_C
}

/// The bias of one intrinsic device, from which the exponential law gives its coefficients.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bias {
    pub collector_a: f64,
    pub beta: f64,
    pub transit_s: f64,
    pub thermal_v: f64,
}

/// The Taylor coefficients of equations 6 to 8: index 0 is the first order, 1 the second and 2 the third.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Coefficients {
    pub gm: [f64; 3],
    pub gpi: [f64; 3],
    pub cdiff: [f64; 3],
}

impl Coefficients {
    /// IC = IQ exp(v/VT) expanded as in equation 2, with IB = IC/beta_f and Q = tauF IC, so that
    /// gm1 = IC/VT, gpi1 = gm1/beta_f and Cdiff1 = tauF gm1 (equations 3 to 5), and each higher order
    /// follows from the same series.
    pub fn exponential(bias: &Bias) -> Self {
        let vt = bias.thermal_v;
        let gm = [bias.collector_a / vt, bias.collector_a / (2.0 * vt * vt), bias.collector_a / (6.0 * vt * vt * vt)];
        Self {
            gm,
            gpi: gm.map(|g| g / bias.beta),
            cdiff: gm.map(|g| g * bias.transit_s),
        }
    }
}
