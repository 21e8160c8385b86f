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
// The values the search does not choose follow from the current record. The DAC keeps the record's unit
// current density, so every unit, switch and the reference scale with the step current, and the mirror's
// gate voltage and the switches' drop stay those of the record. The bias networks stay as they are, and
// the VCE and vbc rows judge the cascode network at each candidate. The layout of vga_bias draws the
// record's segments, and another split of the cascode network does not draw yet, so `cascode_lengths`
// serves the report's window alone.

/// Lengths are drawn to 10 nm.
pub const LENGTH_STEP_UM: f64 = 0.01;

fn snap(value: f64) -> f64 {
    let steps = (1.0 / LENGTH_STEP_UM).round();
    (value * steps).round() / steps
}

/// The unit current of a record's DAC in mA, a step over its units.
pub fn unit_ma(record: &Record) -> f64 {
    (record.tail.max_ma - record.tail.min_ma) / (STEPS * record.dac.units_per_step) as f64
}

/// The lengths of the cascode network's top and bottom segment that put its joint at `ratio` of VDD with
/// the typical rppd, keeping the record's total length.
pub fn cascode_lengths(base: &Record, ratio: f64) -> (f64, f64) {
    let bias = &base.bias;
    let total = bias.cascode_top_l_um + bias.cascode_bottom_l_um;
    let series_ohm = kit::rppd_ohm(bias.w_um, bias.cascode_top_l_um) + kit::rppd_ohm(bias.w_um, bias.cascode_bottom_l_um);
    let bottom = snap(kit::rppd_length_um(bias.w_um, ratio * series_ohm)).clamp(record::RPPD_L_MIN_UM, total - record::RPPD_L_MIN_UM);
    (snap(total - bottom), bottom)
}

/// The record of a candidate with its cascode network's segments.
pub fn derive(base: &Record, candidate: &Candidate, cascode: (f64, f64)) -> Record {
    let mut record = base.clone();
    record.input_pair = candidate.input.clone();
    record.cascode = candidate.cascode.clone();
    record.degeneration = candidate.degeneration.clone();
    record.load = candidate.load.clone();
    record.tail.max_ma = candidate.max_ma;
    record.tail.min_ma = candidate.min_ma(base.dac.units_per_step);

    let scale = unit_ma(&record) / unit_ma(base);
    record.dac.unit.w_um = snap(base.dac.unit.w_um * scale);
    record.dac.switch_w_um_per_step = snap(base.dac.switch_w_um_per_step * scale);
    let reference = &base.dac.reference;
    record.dac.reference.l_um = snap(kit::rppd_length_um(reference.w_um, kit::rppd_ohm(reference.w_um, reference.l_um) / scale));

    record.bias.cascode_top_l_um = cascode.0;
    record.bias.cascode_bottom_l_um = cascode.1;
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
