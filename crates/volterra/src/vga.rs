use num_complex::Complex64;

use crate::figures::{figures, Figures, Tone};
use crate::kernels::Volterra;
use crate::network::{voltage, Admittance, CommonBase, Device, Network, NetworkError, Source};
use crate::taylor::{Bias, Coefficients};

// TRANSISTOR

/// One npn13G2 at its operating point. The ohmic resistances are those at its temperature, and
/// `junction_f` is the base-emitter capacitance less its diffusion part.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Transistor {
    pub collector_a: f64,
    pub beta: f64,
    pub thermal_v: f64,
    pub transit_s: f64,
    pub knee_a: f64,
    pub junction_f: f64,
    pub base_collector_f: f64,
    pub extrinsic_base_collector_f: f64,
    pub collector_substrate_f: f64,
    pub base_ohm: f64,
    pub emitter_ohm: f64,
    pub collector_ohm: f64,
}

impl Transistor {
    /// `count` devices in parallel as one.
    pub fn parallel(&self, count: u32) -> Self {
        let n = count as f64;
        Self {
            collector_a: self.collector_a * n,
            knee_a: self.knee_a * n,
            junction_f: self.junction_f * n,
            base_collector_f: self.base_collector_f * n,
            extrinsic_base_collector_f: self.extrinsic_base_collector_f * n,
            collector_substrate_f: self.collector_substrate_f * n,
            base_ohm: self.base_ohm / n,
            emitter_ohm: self.emitter_ohm / n,
            collector_ohm: self.collector_ohm / n,
            ..*self
        }
    }

    pub fn coefficients(&self) -> Coefficients {
        Coefficients::exponential(&Bias {
            collector_a: self.collector_a,
            beta: self.beta,
            transit_s: self.transit_s,
            thermal_v: self.thermal_v,
        })
    }

    /// High injection as a series emitter resistance VT/IKF, with VT = nf kT/q, so that the intrinsic
    /// coefficients stay those of the exponential law.
    pub fn injection_ohm(&self) -> f64 {
        self.thermal_v / self.knee_a
    }

    /// gm VT/IC of the intrinsic device with its high-injection resistance, 1/(1 + IC/IKF).
    pub fn effective_ratio(&self) -> f64 {
        1.0 / (1.0 + self.collector_a / self.knee_a)
    }

    /// The device as a common-base stage seen from its emitter, with its base at AC ground.
    fn common_base(&self) -> CommonBase {
        let c = self.coefficients();
        CommonBase {
            series_ohm: self.emitter_ohm + self.injection_ohm(),
            base_ohm: self.base_ohm,
            transconductance: c.gm[0],
            input_conductance: c.gpi[0],
            input_capacitance: c.cdiff[0] + self.junction_f,
        }
    }
}

// HALF CIRCUIT

/// One side of the VGA at one code. `input` is a single device, of which the side has `input_count` in
/// parallel, and so is the cascode's. A stage without a cascode drives its load from the input device's
/// collector. `tail` is the admittance of everything on the TAIL node but the pair, at the frequencies that
/// the second-order kernels need.
#[derive(Debug, Clone, PartialEq)]
pub struct Side {
    pub input: Transistor,
    pub input_count: u32,
    pub cascode: Option<Cascode>,
    pub degeneration_ohm: f64,
    pub wiring_ohm: f64,
    pub load_ohm: f64,
    pub output_f: f64,
    pub bias_ohm: f64,
    pub tail: Vec<(f64, Complex64)>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Cascode {
    pub device: Transistor,
    pub count: u32,
}

/// The bench around the block: the source and load of each side, and the two tones.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bench {
    pub source_ohm: f64,
    pub coupling_f: f64,
    pub load_ohm: f64,
    pub load_coupling_f: f64,
    pub lower_hz: f64,
    pub upper_hz: f64,
    pub emf_peak_v: f64,
}

pub const BASE: usize = 0;
pub const INNER_BASE: usize = 1;
pub const INNER_EMITTER: usize = 2;
pub const COLLECTOR: usize = 3;
pub const TAIL: usize = 4;

/// The differential half circuit, where TAIL is an AC ground, and the common-mode half circuit, where the
/// TAIL node carries half of the tail's admittance, since both sides share it.
#[derive(Debug, Clone, PartialEq)]
pub struct HalfCircuits {
    pub differential: Network,
    pub common: Network,
    cascode: Option<CommonBase>,
    load: Vec<Admittance>,
}

impl HalfCircuits {
    pub fn new(side: &Side, bench: &Bench) -> Self {
        let input = side.input.parallel(side.input_count);
        let cascode = side.cascode.map(|cascode| {
            let stage = cascode.device.parallel(cascode.count).common_base();
            CommonBase { series_ohm: stage.series_ohm + input.collector_ohm, ..stage }
        });
        let load = vec![
            Admittance::conductance(1.0 / side.load_ohm),
            Admittance::capacitance(side.output_f),
            Admittance::Series { resistance: bench.load_ohm, capacitance: bench.load_coupling_f },
        ];
        let emitter_ohm = input.emitter_ohm + input.injection_ohm() + side.degeneration_ohm + side.wiring_ohm;

        let build = |tail_node: bool| {
            let mut network = Network::new(5);
            network.source = Some(Source {
                node: BASE,
                admittance: Admittance::Series { resistance: bench.source_ohm, capacitance: bench.coupling_f },
            });
            network.branch(Some(BASE), None, Admittance::conductance(1.0 / side.bias_ohm));
            network.branch(Some(BASE), Some(INNER_BASE), Admittance::conductance(1.0 / input.base_ohm));
            network.branch(Some(BASE), Some(COLLECTOR), Admittance::capacitance(input.extrinsic_base_collector_f));
            network.branch(Some(INNER_BASE), Some(COLLECTOR), Admittance::capacitance(input.base_collector_f));
            network.branch(Some(COLLECTOR), None, Admittance::capacitance(input.collector_substrate_f));
            match cascode {
                Some(stage) => network.branch(Some(COLLECTOR), None, Admittance::CommonBase(stage)),
                None => {
                    for admittance in &load {
                        network.branch(Some(COLLECTOR), None, admittance.clone());
                    }
                }
            }
            let emitter_return = if tail_node { Some(TAIL) } else { None };
            network.branch(Some(INNER_EMITTER), emitter_return, Admittance::conductance(1.0 / emitter_ohm));
            if tail_node {
                let half = side.tail.iter().map(|&(hertz, y)| (hertz, y / 2.0)).collect();
                network.branch(Some(TAIL), None, Admittance::Table(half));
            } else {
                network.branch(Some(TAIL), None, Admittance::conductance(1.0));
            }
            network.devices.push(Device {
                base: Some(INNER_BASE),
                emitter: Some(INNER_EMITTER),
                collector: Some(COLLECTOR),
                coefficients: input.coefficients(),
                junction_f: input.junction_f,
            });
            network
        };

        Self { differential: build(false), common: build(true), cascode, load }
    }

    pub fn volterra(&self) -> Volterra<'_> {
        Volterra::new(&self.differential, &self.common)
    }

    /// The output of a side from its node voltages. With a cascode, the current into its emitter passes to
    /// its collector with alpha, and drives RL, the output capacitance and the bench's load, which are
    /// otherwise on the collector node.
    pub fn output(&self, s: Complex64, voltages: &[Complex64]) -> Result<Complex64, NetworkError> {
        let collector = voltage(voltages, Some(COLLECTOR));
        let Some(cascode) = &self.cascode else {
            return Ok(collector);
        };
        let mut load = Complex64::new(0.0, 0.0);
        for admittance in &self.load {
            load += admittance.at(s)?;
        }
        Ok(cascode.alpha(s) * collector / cascode.impedance(s) / load)
    }
}

// PREDICTION

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Prediction {
    pub full: Figures,
    pub without_feedback: Figures,
}

/// The kernels that both tones need, as outputs of the half circuit over its EMF.
pub fn tones(circuits: &HalfCircuits, bench: &Bench) -> Result<(Tone, Tone), NetworkError> {
    let volterra = circuits.volterra();
    let (w1, w2) = (crate::laplace(bench.lower_hz), crate::laplace(bench.upper_hz));
    let first = |s: Complex64| -> Result<Complex64, NetworkError> { circuits.output(s, &volterra.first(s)?) };
    let third = |a: Complex64, b: Complex64, c: Complex64| -> Result<Complex64, NetworkError> {
        circuits.output(a + b + c, &volterra.third(a, b, c)?)
    };
    let tone = |own: Complex64, other: Complex64| -> Result<Tone, NetworkError> {
        Ok(Tone {
            first: first(own)?,
            own: third(own, own, -own)?,
            cross: third(own, other, -other)?,
            product: third(own, own, -other)?,
        })
    };
    Ok((tone(w1, w2)?, tone(w2, w1)?))
}

/// The figures of one side at one code, with the input pair's C_BC and with it set to zero.
pub fn predict(side: &Side, bench: &Bench) -> Result<Prediction, NetworkError> {
    let full = {
        let (lower, upper) = tones(&HalfCircuits::new(side, bench), bench)?;
        figures(&lower, &upper, bench.emf_peak_v)
    };
    let open = Side {
        input: Transistor { base_collector_f: 0.0, extrinsic_base_collector_f: 0.0, ..side.input },
        ..side.clone()
    };
    let without_feedback = {
        let (lower, upper) = tones(&HalfCircuits::new(&open, bench), bench)?;
        figures(&lower, &upper, bench.emf_peak_v)
    };
    Ok(Prediction { full, without_feedback })
}

/// The frequencies in hertz at which the common-mode half circuit needs the tail's admittance: dc, the
/// difference, both doubles and the sum.
pub fn tail_frequencies(bench: &Bench) -> [f64; 5] {
    let (lower, upper) = (bench.lower_hz, bench.upper_hz);
    [0.0, upper - lower, 2.0 * lower, lower + upper, 2.0 * upper]
}
