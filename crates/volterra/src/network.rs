use std::fmt;

use num_complex::Complex64;

use crate::solve::Matrix;
use crate::taylor::Coefficients;

/// A node of a network, where None is ground.
pub type Node = Option<usize>;

#[derive(Debug, Clone, PartialEq)]
pub enum NetworkError {
    NotTabulated { hertz: f64 },
    Singular { hertz: f64 },
}

impl fmt::Display for NetworkError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            NetworkError::NotTabulated { hertz } => write!(f, "no admittance is tabulated at {hertz:.6e} Hz"),
            NetworkError::Singular { hertz } => write!(f, "the network is singular at {hertz:.6e} Hz"),
        }
    }
}

impl std::error::Error for NetworkError {}

// ADMITTANCES

/// The input of a common-base stage at its emitter, with its base returned to ground through
/// `base_ohm` and `series_ohm` in its emitter lead.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CommonBase {
    pub series_ohm: f64,
    pub base_ohm: f64,
    pub transconductance: f64,
    pub input_conductance: f64,
    pub input_capacitance: f64,
}

impl CommonBase {
    fn input(&self, s: Complex64) -> Complex64 {
        self.input_conductance + s * self.input_capacitance
    }

    /// (1 + y_pi r_b)/(gm + y_pi) + r_series
    pub fn impedance(&self, s: Complex64) -> Complex64 {
        let y = self.input(s);
        (1.0 + y * self.base_ohm) / (self.transconductance + y) + self.series_ohm
    }

    /// The collector current over the emitter current, gm/(gm + y_pi).
    pub fn alpha(&self, s: Complex64) -> Complex64 {
        self.transconductance / (self.transconductance + self.input(s))
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Admittance {
    /// G + sC
    Shunt { conductance: f64, capacitance: f64 },
    /// R in series with C, which is open at dc
    Series { resistance: f64, capacitance: f64 },
    /// Values measured at frequencies in hertz. A negative frequency takes the conjugate of its positive.
    Table(Vec<(f64, Complex64)>),
    CommonBase(CommonBase),
}

/// Tabulated frequencies match to this share, since ngspice prints six digits.
const TABLE_TOLERANCE: f64 = 1e-6;

impl Admittance {
    pub fn conductance(siemens: f64) -> Self {
        Admittance::Shunt { conductance: siemens, capacitance: 0.0 }
    }

    pub fn capacitance(farad: f64) -> Self {
        Admittance::Shunt { conductance: 0.0, capacitance: farad }
    }

    pub fn at(&self, s: Complex64) -> Result<Complex64, NetworkError> {
        Ok(match self {
            Admittance::Shunt { conductance, capacitance } => *conductance + s * *capacitance,
            Admittance::Series { resistance, capacitance } => {
                if s.norm() == 0.0 {
                    Complex64::new(0.0, 0.0)
                } else {
                    1.0 / (*resistance + 1.0 / (s * *capacitance))
                }
            }
            Admittance::Table(points) => {
                let hertz = crate::hertz(s);
                let matches = |point: f64| (point - hertz.abs()).abs() <= TABLE_TOLERANCE * point.abs().max(1.0);
                let value = points
                    .iter()
                    .find_map(|&(point, value)| matches(point).then_some(value))
                    .ok_or(NetworkError::NotTabulated { hertz })?;
                if hertz < 0.0 {
                    value.conj()
                } else {
                    value
                }
            }
            Admittance::CommonBase(stage) => 1.0 / stage.impedance(s),
        })
    }
}

// DEVICES

/// One intrinsic transistor of equations 6 to 8 between its inner nodes. Its linear part is gpi1 and
/// Cdiff1 + Cj from base to emitter and gm1 from collector to emitter, each controlled by the base-emitter
/// voltage between these two nodes.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub base: Node,
    pub emitter: Node,
    pub collector: Node,
    pub coefficients: Coefficients,
    pub junction_f: f64,
}

impl Device {
    /// v_pi, the voltage between the device's own base and emitter.
    pub fn control(&self, voltages: &[Complex64]) -> Complex64 {
        voltage(voltages, self.base) - voltage(voltages, self.emitter)
    }
}

pub fn voltage(voltages: &[Complex64], node: Node) -> Complex64 {
    node.map_or(Complex64::new(0.0, 0.0), |index| voltages[index])
}

// NETWORK

#[derive(Debug, Clone, PartialEq)]
pub struct Branch {
    pub a: Node,
    pub b: Node,
    pub admittance: Admittance,
}

/// A source of EMF 1 behind `admittance` into `node`, written as its Norton equivalent.
#[derive(Debug, Clone, PartialEq)]
pub struct Source {
    pub node: usize,
    pub admittance: Admittance,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Network {
    pub nodes: usize,
    pub branches: Vec<Branch>,
    pub devices: Vec<Device>,
    pub source: Option<Source>,
}

impl Network {
    pub fn new(nodes: usize) -> Self {
        Self { nodes, branches: Vec::new(), devices: Vec::new(), source: None }
    }

    pub fn branch(&mut self, a: Node, b: Node, admittance: Admittance) {
        self.branches.push(Branch { a, b, admittance });
    }

    /// The nodal admittance matrix, with the source's admittance to ground.
    pub fn matrix(&self, s: Complex64) -> Result<Matrix, NetworkError> {
        let mut matrix = Matrix::zeros(self.nodes);
        for branch in &self.branches {
            stamp(&mut matrix, branch.a, branch.b, branch.admittance.at(s)?);
        }
        if let Some(source) = &self.source {
            stamp(&mut matrix, Some(source.node), None, source.admittance.at(s)?);
        }
        for device in &self.devices {
            let c = &device.coefficients;
            stamp(&mut matrix, device.base, device.emitter, c.gpi[0] + s * (c.cdiff[0] + device.junction_f));
            for (row, sign) in [(device.collector, 1.0), (device.emitter, -1.0)] {
                for (column, polarity) in [(device.base, 1.0), (device.emitter, -1.0)] {
                    if let (Some(row), Some(column)) = (row, column) {
                        matrix.add(row, column, Complex64::new(sign * polarity * c.gm[0], 0.0));
                    }
                }
            }
        }
        Ok(matrix)
    }

    /// The current that the source of EMF 1 drives into its node.
    pub fn drive(&self, s: Complex64) -> Result<Vec<Complex64>, NetworkError> {
        let mut currents = vec![Complex64::new(0.0, 0.0); self.nodes];
        if let Some(source) = &self.source {
            currents[source.node] = source.admittance.at(s)?;
        }
        Ok(currents)
    }

    /// The node voltages for currents injected into the nodes.
    pub fn solve(&self, s: Complex64, currents: &[Complex64]) -> Result<Vec<Complex64>, NetworkError> {
        crate::solve::cramer(&self.matrix(s)?, currents).ok_or(NetworkError::Singular { hertz: crate::hertz(s) })
    }
}

fn stamp(matrix: &mut Matrix, a: Node, b: Node, y: Complex64) {
    if let Some(a) = a {
        matrix.add(a, a, y);
    }
    if let Some(b) = b {
        matrix.add(b, b, y);
    }
    if let (Some(a), Some(b)) = (a, b) {
        matrix.add(a, b, -y);
        matrix.add(b, a, -y);
    }
}
