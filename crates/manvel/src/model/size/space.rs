use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context};
use serde::Deserialize;

use crate::kit;
use crate::record::{self, Pair, Record, Resistor, STEPS};

// SEARCH SPACE

/// The values that the search tries for each variable, as the layout generators draw them.
#[derive(Debug, Clone, PartialEq)]
pub struct Space {
    pub input_nx: Vec<u32>,
    pub input_parallel: Vec<u32>,
    pub cascode_nx: Vec<u32>,
    pub cascode_parallel: Vec<u32>,
    pub degeneration_w_um: Vec<f64>,
    pub degeneration_l_um: Vec<f64>,
    pub load_w_um: Vec<f64>,
    pub load_l_um: Vec<f64>,
    pub max_ma: Vec<f64>,
    pub base_units: Vec<u32>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SpaceFile {
    input_pair: PairSpace,
    cascode: PairSpace,
    degeneration: ResistorSpace,
    load: ResistorSpace,
    tail: TailSpace,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PairSpace {
    nx: Vec<u32>,
    parallel: Vec<u32>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ResistorSpace {
    w_um: Vec<f64>,
    l_um: Vec<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TailSpace {
    max_ma: Vec<f64>,
    base_units: Vec<u32>,
}

pub fn load(path: &Path) -> anyhow::Result<Space> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read search space {}", path.display()))?;
    let file: SpaceFile = toml::from_str(&text).map_err(|error| anyhow!("{}: {}", path.display(), error.message().trim()))?;
    let space = Space {
        input_nx: file.input_pair.nx,
        input_parallel: file.input_pair.parallel,
        cascode_nx: file.cascode.nx,
        cascode_parallel: file.cascode.parallel,
        degeneration_w_um: file.degeneration.w_um,
        degeneration_l_um: file.degeneration.l_um,
        load_w_um: file.load.w_um,
        load_l_um: file.load.l_um,
        max_ma: file.tail.max_ma,
        base_units: file.tail.base_units,
    };
    space.check().with_context(|| path.display().to_string())?;
    Ok(space)
}

impl Space {
    fn check(&self) -> anyhow::Result<()> {
        let counts = [
            ("input_pair.nx", &self.input_nx, record::NX_MAX),
            ("input_pair.parallel", &self.input_parallel, record::PARALLEL_MAX),
            ("cascode.nx", &self.cascode_nx, record::NX_MAX),
            ("cascode.parallel", &self.cascode_parallel, record::PARALLEL_MAX),
            ("tail.base_units", &self.base_units, u32::MAX),
        ];
        for (key, values, max) in counts {
            if values.is_empty() {
                bail!("{key} is empty");
            }
            if let Some(value) = values.iter().find(|&&value| value == 0 || value > max) {
                bail!("{key} holds {value}, outside 1 to {max}");
            }
        }
        let lengths = [
            ("degeneration.w_um", &self.degeneration_w_um, record::RPPD_W_MIN_UM),
            ("degeneration.l_um", &self.degeneration_l_um, record::RPPD_L_MIN_UM),
            ("load.w_um", &self.load_w_um, record::RPPD_W_MIN_UM),
            ("load.l_um", &self.load_l_um, record::RPPD_L_MIN_UM),
            ("tail.max_ma", &self.max_ma, f64::MIN_POSITIVE),
        ];
        for (key, values, min) in lengths {
            if values.is_empty() {
                bail!("{key} is empty");
            }
            if let Some(value) = values.iter().find(|&&value| !(value >= min && value.is_finite())) {
                bail!("{key} holds {value}, below {min}");
            }
        }
        Ok(())
    }

    /// The Nx of every device in the search, which the op table must hold.
    pub fn nx(&self) -> Vec<u32> {
        let mut nx: Vec<u32> = self.input_nx.iter().chain(&self.cascode_nx).copied().collect();
        nx.sort_unstable();
        nx.dedup();
        nx
    }

    /// Every combination, in the order of the file's lists.
    pub fn candidates(&self) -> Vec<Candidate> {
        let mut all = Vec::new();
        for &input_nx in &self.input_nx {
            for &input_parallel in &self.input_parallel {
                for &cascode_nx in &self.cascode_nx {
                    for &cascode_parallel in &self.cascode_parallel {
                        for &re_w in &self.degeneration_w_um {
                            for &re_l in &self.degeneration_l_um {
                                for &rl_w in &self.load_w_um {
                                    for &rl_l in &self.load_l_um {
                                        for &max_ma in &self.max_ma {
                                            for &base_units in &self.base_units {
                                                all.push(Candidate {
                                                    input: Pair { nx: input_nx, parallel: input_parallel },
                                                    cascode: Pair { nx: cascode_nx, parallel: cascode_parallel },
                                                    degeneration: Resistor { w_um: re_w, l_um: re_l },
                                                    load: Resistor { w_um: rl_w, l_um: rl_l },
                                                    max_ma,
                                                    base_units,
                                                });
                                            }
                                        }
                                    }
                                }
                            }
                        }
                    }
                }
            }
        }
        all
    }
}

// CANDIDATE

/// One point of the search: the variables it chooses. The rest of its record follows from the current
/// record by `derive`.
#[derive(Debug, Clone, PartialEq)]
pub struct Candidate {
    pub input: Pair,
    pub cascode: Pair,
    pub degeneration: Resistor,
    pub load: Resistor,
    pub max_ma: f64,
    pub base_units: u32,
}

impl Candidate {
    /// I_min, for a base leg of `base_units` unit devices at `units_per_step` units a step of
    /// (I_max - I_min)/18.
    pub fn min_ma(&self, units_per_step: u32) -> f64 {
        let units = (STEPS * units_per_step) as f64;
        self.max_ma * self.base_units as f64 / (units + self.base_units as f64)
    }

    /// A short name for progress lines and the report.
    pub fn label(&self) -> String {
        format!(
            "Q1 {}x{} Q3 {}x{} Re {}x{} RL {}x{} Imax {} b{}",
            self.input.parallel,
            self.input.nx,
            self.cascode.parallel,
            self.cascode.nx,
            self.degeneration.w_um,
            self.degeneration.l_um,
            self.load.w_um,
            self.load.l_um,
            self.max_ma,
            self.base_units
        )
    }
}

/// The candidate of a written record, so that the record can be judged beside the search's points.
pub fn of_record(record: &Record) -> Candidate {
    Candidate {
        input: record.input_pair.clone(),
        cascode: record.cascode.clone(),
        degeneration: record.degeneration.clone(),
        load: record.load.clone(),
        max_ma: record.tail.max_ma,
        base_units: record.dac.base_units(&record.tail),
    }
}

// DERIVATION
// The values the search does not choose follow from those it does. The DAC keeps the base record's unit
// current density, so every unit and switch scales with the step current, the mirror's gate voltage and the
// switches' drop stay those of the base record, and RREF carries the reference current I_max over the mirror
// ratio with the base record's drop across it. The input dividers sit at INPUT_LEVEL_V with the source
// resistance of `input_ohm`. The cascode network keeps the series resistance of `cascode_series_ohm`, and the
// model's dc solution sets its ratio (evaluate.rs, `Model::derive`).

/// Lengths are drawn to 10 nm.
pub const LENGTH_STEP_UM: f64 = 0.01;

fn snap(value: f64) -> f64 {
    let steps = (1.0 / LENGTH_STEP_UM).round();
    (value * steps).round() / steps
}

/// To 10 nm, never longer, so that a resistance stays under the bound it was derived for.
pub fn snap_down(value: f64) -> f64 {
    let steps = (1.0 / LENGTH_STEP_UM).round();
    ((value * steps) + 1e-6).floor() / steps
}

/// To 10 nm, never shorter, so that a current stays under the bound it was derived for.
pub fn snap_up(value: f64) -> f64 {
    let steps = (1.0 / LENGTH_STEP_UM).round();
    ((value * steps) - 1e-6).ceil() / steps
}

/// The unit current of a record's DAC in mA, a step over its units.
pub fn unit_ma(record: &Record) -> f64 {
    (record.tail.max_ma - record.tail.min_ma) / (STEPS * record.dac.units_per_step) as f64
}

/// The reference current of a record in mA, I_max over the mirror ratio.
pub fn reference_ma(record: &Record) -> f64 {
    record.tail.max_ma / record.dac.mirror_ratio(&record.tail)
}

/// The drop across RREF at the reference current, VDD less the diode's gate voltage, with the typical rppd.
pub fn reference_drop_v(record: &Record) -> f64 {
    let reference = &record.dac.reference;
    kit::rppd_ohm(reference.w_um, reference.l_um) * reference_ma(record) / 1000.0
}

// INPUT DIVIDERS
// Finding 18 of the design review: the source resistance is as large as the base-current droop allows, so that
// the dividers draw least, and the ramp VCE of the input pair with the largest coupling capacitor then bounds
// the cascode window from above.

/// The inputs' level at VDD_V with no base current.
pub const INPUT_LEVEL_V: f64 = 1.55;

/// One input's base current at the 22.6 mA tail budget, which may drop BASE_DROOP_V across its divider.
pub const BUDGET_BASE_A: f64 = 25e-6;
pub const BASE_DROOP_V: f64 = 0.2;

/// The source resistance of each input divider for a largest code-5 tail of `tail_ma` over the corners. The
/// base current scales with the tail, and the loader's INPUT_OHM_MAX, which holds BUDGET_BASE_A to
/// BASE_DROOP_V, caps it.
pub fn input_ohm(tail_ma: f64) -> f64 {
    let base_a = BUDGET_BASE_A * tail_ma / record::TAIL_MAX_MA;
    (BASE_DROOP_V / base_a).min(record::INPUT_OHM_MAX)
}

/// The top and bottom lengths of a divider at `level_v` of VDD_V with a source resistance of `ohm`, both
/// drawn to 10 nm and never longer.
pub fn input_lengths(w_um: f64, level_v: f64, ohm: f64) -> (f64, f64) {
    let ratio = level_v / record::VDD_V;
    (snap_down(kit::rppd_length_um(w_um, ohm / ratio)), snap_down(kit::rppd_length_um(w_um, ohm / (1.0 - ratio))))
}

// CASCODE NETWORK

/// The network follows VDD within this time constant with the cascode bases and wiring on VCAS, since a
/// 20 ns network lifts the cascode's ramp VCE at code 0 into the guard band (design review, finding 18).
pub const CASCODE_TIME_MAX_S: f64 = 11e-9;

/// The time constant of the cascode network of source resistance `ohm` with `load_f` of cascode bases on VCAS
/// and CASCODE_WIRING_F, refused over CASCODE_TIME_MAX_S.
pub fn cascode_time_s(ohm: f64, load_f: f64) -> Result<f64, String> {
    let constant_s = ohm * (load_f + CASCODE_WIRING_F);
    if constant_s > CASCODE_TIME_MAX_S {
        return Err(format!(
            "the cascode network of {ohm:.0} ohm follows VDD in {:.2} ns, over {:.0} ns",
            constant_s * 1e9,
            CASCODE_TIME_MAX_S * 1e9
        ));
    }
    Ok(constant_s)
}

/// Wiring on VCAS, over four times the 22 fF that the extraction of the hand-written vga gives, to cover
/// larger cells.
pub const CASCODE_WIRING_F: f64 = 0.1e-12;

/// The series resistance of the cascode network with the typical rppd. A candidate keeps the base record's, so
/// that the network draws the base record's share of the 0.4 mA that both networks may draw at the fast corner,
/// 0.154 mA of the hand-written record's, beside the 0.228 mA of the input dividers at 8 kohm.
pub fn cascode_series_ohm(base: &Record) -> f64 {
    let bias = &base.bias;
    kit::rppd_ohm(bias.w_um, bias.cascode_top_l_um) + kit::rppd_ohm(bias.w_um, bias.cascode_bottom_l_um)
}

/// The lengths of the cascode network's top and bottom segment that put its joint at `ratio` of VDD with a
/// source resistance of `ohm`, with the typical rppd.
pub fn cascode_lengths(w_um: f64, ratio: f64, ohm: f64) -> (f64, f64) {
    let length = |ohm: f64| snap(kit::rppd_length_um(w_um, ohm)).max(record::RPPD_L_MIN_UM);
    (length(ohm / ratio), length(ohm / (1.0 - ratio)))
}

/// The bias networks that the model derives for a candidate: the cascode network's ratio of VDD and source
/// resistance, and each input divider's source resistance, all with the typical rppd.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Networks {
    pub cascode_ratio: f64,
    pub cascode_ohm: f64,
    pub input_ohm: f64,
}

/// The record of a candidate with its bias networks.
pub fn derive(base: &Record, candidate: &Candidate, networks: &Networks) -> Record {
    let mut record = base.clone();
    record.input_pair = candidate.input.clone();
    record.cascode = candidate.cascode.clone();
    record.degeneration = candidate.degeneration.clone();
    record.load = candidate.load.clone();
    record.tail.max_ma = candidate.max_ma;
    record.tail.min_ma = candidate.min_ma(base.dac.units_per_step);

    // DAC
    let scale = unit_ma(&record) / unit_ma(base);
    record.dac.unit.w_um = snap(base.dac.unit.w_um * scale);
    record.dac.switch_w_um_per_step = snap(base.dac.switch_w_um_per_step * scale);
    let reference = &base.dac.reference;
    let reference_ohm = reference_drop_v(base) / reference_ma(&record) * 1000.0;
    record.dac.reference.l_um = snap(kit::rppd_length_um(reference.w_um, reference_ohm));

    // BIAS NETWORKS
    let w_um = base.bias.w_um;
    (record.bias.cascode_top_l_um, record.bias.cascode_bottom_l_um) =
        cascode_lengths(w_um, networks.cascode_ratio, networks.cascode_ohm);
    (record.bias.input_top_l_um, record.bias.input_bottom_l_um) = input_lengths(w_um, INPUT_LEVEL_V, networks.input_ohm);
    record
}

/// The text of a record as the loader reads it, under `heading`, a comment line.
pub fn text(record: &Record, heading: &str) -> String {
    let mut text = String::new();
    writeln!(text, "# {heading}").unwrap();
    writeln!(text, "kit = \"{}\"\ncell = \"{}\"\n", record.kit, record.cell).unwrap();
    writeln!(text, "[tail]\nmin_ma = {:?}\nmax_ma = {:?}\n", record.tail.min_ma, record.tail.max_ma).unwrap();
    writeln!(text, "[input_pair]\nnx = {}\nparallel = {}\n", record.input_pair.nx, record.input_pair.parallel).unwrap();
    writeln!(text, "[cascode]\nnx = {}\nparallel = {}\n", record.cascode.nx, record.cascode.parallel).unwrap();
    writeln!(text, "[degeneration]\nw_um = {:?}\nl_um = {:?}\n", record.degeneration.w_um, record.degeneration.l_um).unwrap();
    writeln!(text, "[load]\nw_um = {:?}\nl_um = {:?}\n", record.load.w_um, record.load.l_um).unwrap();
    writeln!(text, "[substrate]\ntap_um = {:?}\n", record.substrate.tap_um).unwrap();
    let dac = &record.dac;
    writeln!(
        text,
        "[dac]\nunits_per_step = {}\nreference_units = {}\nunit_w_um = {:?}\nunit_l_um = {:?}\nunit_ng = {}\nreference_w_um = {:?}\nreference_l_um = {:?}\nswitch_w_um_per_step = {:?}\nswitch_l_um = {:?}\nswitch_fingers_per_step = {}\n",
        dac.units_per_step,
        dac.reference_units,
        dac.unit.w_um,
        dac.unit.l_um,
        dac.unit.ng,
        dac.reference.w_um,
        dac.reference.l_um,
        dac.switch_w_um_per_step,
        dac.switch_l_um,
        dac.switch_fingers_per_step
    )
    .unwrap();
    let bias = &record.bias;
    write!(
        text,
        "[bias]\nw_um = {:?}\ncascode_top_l_um = {:?}\ncascode_bottom_l_um = {:?}\ninput_top_l_um = {:?}\ninput_bottom_l_um = {:?}\n",
        bias.w_um, bias.cascode_top_l_um, bias.cascode_bottom_l_um, bias.input_top_l_um, bias.input_bottom_l_um
    )
    .unwrap();
    text
}
