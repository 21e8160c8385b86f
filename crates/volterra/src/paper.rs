use num_complex::Complex64;

use crate::network::{Admittance, Device, Network, NetworkError, Source};
use crate::taylor::Coefficients;

/// The grounded-emitter stage of Linearity Improvement Analysis for PAs at mm-Wave Frequencies, section 2:
/// node 1 is the base and node 2 the collector, and C_BC joins them.
#[derive(Debug, Clone, PartialEq)]
pub struct TwoNode {
    pub source: Admittance,
    pub load: Admittance,
    pub coefficients: Coefficients,
    pub junction_f: f64,
    pub base_collector_f: f64,
}

type Result<T> = std::result::Result<T, NetworkError>;

impl TwoNode {
    /// The circuit of equation 9 for the general solver, with the base as node 0 and the collector as node 1.
    pub fn network(&self) -> Network {
        let mut network = Network::new(2);
        network.source = Some(Source { node: 0, admittance: self.source.clone() });
        network.branch(Some(0), Some(1), Admittance::capacitance(self.base_collector_f));
        network.branch(Some(1), None, self.load.clone());
        network.devices.push(Device {
            base: Some(0),
            emitter: None,
            collector: Some(1),
            coefficients: self.coefficients,
            junction_f: self.junction_f,
        });
        network
    }

    /// The same stage with C_BC = 0, the case of equation 21.
    pub fn without_feedback(&self) -> Self {
        Self { base_collector_f: 0.0, ..self.clone() }
    }

    // CLOSED FORMS

    /// Y_S(s) + g_pi1 + s(C_diff1 + C_j + C_BC), the first entry of the matrix of equation 9.
    fn input(&self, s: Complex64) -> Result<Complex64> {
        let c = &self.coefficients;
        Ok(self.source.at(s)? + c.gpi[0] + s * (c.cdiff[0] + self.junction_f + self.base_collector_f))
    }

    fn feedback(&self, s: Complex64) -> Complex64 {
        s * self.base_collector_f
    }

    /// det(Y(s)) under equation 10.
    pub fn determinant(&self, s: Complex64) -> Result<Complex64> {
        let cbc = self.feedback(s);
        Ok((self.load.at(s)? + cbc) * self.input(s)? + cbc * (self.coefficients.gm[0] - cbc))
    }

    /// The first-order kernel at node 1, Y_S (Y_L + s C_BC)/det by Cramer's rule, which the paper uses
    /// without printing it.
    pub fn v11(&self, s: Complex64) -> Result<Complex64> {
        Ok(self.source.at(s)? * (self.load.at(s)? + self.feedback(s)) / self.determinant(s)?)
    }

    /// Equation 10.
    pub fn v12(&self, s: Complex64) -> Result<Complex64> {
        Ok(-self.source.at(s)? * (self.coefficients.gm[0] - self.feedback(s)) / self.determinant(s)?)
    }

    /// Equations 11 to 13: i_b2 + i_diff2 and i_c2.
    pub fn second_sources(&self, s1: Complex64, s2: Complex64) -> Result<(Complex64, Complex64)> {
        let c = &self.coefficients;
        let product = self.v11(s1)? * self.v11(s2)?;
        Ok(((c.gpi[1] + c.cdiff[1] * (s1 + s2)) * product, c.gm[1] * product))
    }

    /// Equation 14.
    pub fn v21(&self, s1: Complex64, s2: Complex64) -> Result<Complex64> {
        let s = s1 + s2;
        let (base, collector) = self.second_sources(s1, s2)?;
        Ok((-(self.load.at(s)? + self.feedback(s)) * base - self.feedback(s) * collector) / self.determinant(s)?)
    }

    /// Equation 15.
    pub fn v22(&self, s1: Complex64, s2: Complex64) -> Result<Complex64> {
        let s = s1 + s2;
        let (base, collector) = self.second_sources(s1, s2)?;
        Ok((-self.input(s)? * collector + (self.coefficients.gm[0] - self.feedback(s)) * base) / self.determinant(s)?)
    }

    /// Equations 16 to 18: i_b3 + i_diff3 and i_c3.
    pub fn third_sources(&self, s1: Complex64, s2: Complex64, s3: Complex64) -> Result<(Complex64, Complex64)> {
        let c = &self.coefficients;
        let cube = self.v11(s1)? * self.v11(s2)? * self.v11(s3)?;
        let mixed = (self.v11(s1)? * self.v21(s2, s3)? + self.v11(s2)? * self.v21(s1, s3)? + self.v11(s3)? * self.v21(s1, s2)?) / 3.0;
        let base = c.gpi[2] * cube + 2.0 * c.gpi[1] * mixed + (c.cdiff[2] * cube + 2.0 * c.cdiff[1] * mixed) * (s1 + s2 + s3);
        let collector = c.gm[2] * cube + 2.0 * c.gm[1] * mixed;
        Ok((base, collector))
    }

    /// Equation 19.
    pub fn v32(&self, s1: Complex64, s2: Complex64, s3: Complex64) -> Result<Complex64> {
        let s = s1 + s2 + s3;
        let gm1 = self.coefficients.gm[0];
        let (base, collector) = self.third_sources(s1, s2, s3)?;
        Ok((-self.input(s)? * collector + (1.0 - self.feedback(s) / gm1) * base * gm1) / self.determinant(s)?)
    }

    /// Equation 20 with s1 = s2 = j w1 and s3 = -j w2, for tones of peak `vin` at `lower_hz` and `upper_hz`.
    pub fn imd3(&self, vin: f64, lower_hz: f64, upper_hz: f64) -> Result<f64> {
        let (s1, s3) = (crate::laplace(lower_hz), crate::laplace(-upper_hz));
        Ok(0.75 * vin * vin * (self.v32(s1, s1, s3)? / self.v12(s1)?).norm())
    }

    /// Equation 21, equation 20 with C_BC = 0 written out. Its numerator is read as
    /// Y(s1 + s2 + s3) i_c3/g_m1 - (i_b3 + i_diff3), the reading in which both terms are currents.
    pub fn imd3_without_feedback(&self, vin: f64, lower_hz: f64, upper_hz: f64) -> Result<f64> {
        let stage = self.without_feedback();
        let (s1, s3) = (crate::laplace(lower_hz), crate::laplace(-upper_hz));
        let s = s1 + s1 + s3;
        let gm1 = stage.coefficients.gm[0];
        let (base, collector) = stage.third_sources(s1, s1, s3)?;
        let third = (stage.input(s)? * collector / gm1 - base) / (stage.input(s)? * stage.load.at(s)?);
        let first = stage.load.at(s1)? * stage.input(s1)? / stage.source.at(s1)?;
        Ok(0.75 * vin * vin * (third * first).norm())
    }
}
