use num_complex::Complex64;

use crate::network::{Network, NetworkError};

/// The Volterra kernels of a network as node voltages for an EMF of 1. Odd orders are solved on `odd`
/// and the second order on `even`, which have the same nodes and the same devices in the same order: the
/// differential and the common-mode half circuits of a pair, or one network twice.
#[derive(Debug, Clone, Copy)]
pub struct Volterra<'a> {
    pub odd: &'a Network,
    pub even: &'a Network,
}

/// The nonlinear currents of one device at one order: `base` flows from its base to its emitter and holds
/// i_b + i_diff, and `collector` flows from its collector to its emitter.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sources {
    pub base: Complex64,
    pub collector: Complex64,
}

impl<'a> Volterra<'a> {
    pub fn new(odd: &'a Network, even: &'a Network) -> Self {
        assert_eq!(odd.nodes, even.nodes, "both half circuits have the same nodes");
        assert_eq!(odd.devices.len(), even.devices.len(), "both half circuits have the same devices");
        Self { odd, even }
    }

    pub fn first(&self, s: Complex64) -> Result<Vec<Complex64>, NetworkError> {
        self.odd.solve(s, &self.odd.drive(s)?)
    }

    /// Equations 11 to 13 for every device, from the first-order kernels at s1 and s2.
    pub fn second_sources(&self, s1: Complex64, s2: Complex64) -> Result<Vec<Sources>, NetworkError> {
        let (first1, first2) = (self.first(s1)?, self.first(s2)?);
        Ok(self
            .odd
            .devices
            .iter()
            .map(|device| {
                let c = &device.coefficients;
                let product = device.control(&first1) * device.control(&first2);
                Sources {
                    base: (c.gpi[1] + (s1 + s2) * c.cdiff[1]) * product,
                    collector: c.gm[1] * product,
                }
            })
            .collect())
    }

    pub fn second(&self, s1: Complex64, s2: Complex64) -> Result<Vec<Complex64>, NetworkError> {
        let sources = self.second_sources(s1, s2)?;
        self.even.solve(s1 + s2, &self.injection(&sources))
    }

    /// Equations 16 to 18 for every device. The second-order term is the mean over the three ways of
    /// pairing one frequency with the other two.
    pub fn third_sources(&self, s1: Complex64, s2: Complex64, s3: Complex64) -> Result<Vec<Sources>, NetworkError> {
        let first = [self.first(s1)?, self.first(s2)?, self.first(s3)?];
        let second = [self.second(s2, s3)?, self.second(s1, s3)?, self.second(s1, s2)?];
        let sum = s1 + s2 + s3;
        Ok(self
            .odd
            .devices
            .iter()
            .map(|device| {
                let c = &device.coefficients;
                let v1 = first.each_ref().map(|voltages| device.control(voltages));
                let v2 = second.each_ref().map(|voltages| device.control(voltages));
                let cube = v1[0] * v1[1] * v1[2];
                let mixed = (v1[0] * v2[0] + v1[1] * v2[1] + v1[2] * v2[2]) / 3.0;
                Sources {
                    base: c.gpi[2] * cube + 2.0 * c.gpi[1] * mixed + (c.cdiff[2] * cube + 2.0 * c.cdiff[1] * mixed) * sum,
                    collector: c.gm[2] * cube + 2.0 * c.gm[1] * mixed,
                }
            })
            .collect())
    }

    pub fn third(&self, s1: Complex64, s2: Complex64, s3: Complex64) -> Result<Vec<Complex64>, NetworkError> {
        let sources = self.third_sources(s1, s2, s3)?;
        self.odd.solve(s1 + s2 + s3, &self.injection(&sources))
    }

    /// The currents into the nodes from sources that leave the base and the collector of each device and
    /// enter its emitter.
    fn injection(&self, sources: &[Sources]) -> Vec<Complex64> {
        let mut currents = vec![Complex64::new(0.0, 0.0); self.odd.nodes];
        for (device, source) in self.odd.devices.iter().zip(sources) {
            for (node, current) in [(device.base, -source.base), (device.collector, -source.collector)] {
                if let Some(node) = node {
                    currents[node] += current;
                }
            }
            if let Some(emitter) = device.emitter {
                currents[emitter] += source.base + source.collector;
            }
        }
        currents
    }
}
