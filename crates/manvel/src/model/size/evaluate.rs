use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context};
use volterra::vga::{tones, Cascode, HalfCircuits, Side as HalfSide};
use volterra::Complex64;

use super::space::{self, Candidate};
use super::spec::{Bound, Figure, Row, Specification};
use crate::model::op::{OpFile, Role, Side, BENCH, CODES, OUTPUT_HZ};
use crate::record::{Record, IC_IKF_MAX, LEG_STEPS, STEPS};
use crate::model::table::{self, CornerTable, DeviceTable, Sample, TableFile};

// BASELINE
// What the model takes from the op of the base record at each corner: the tail of each code against its
// nominal level, the emitter wiring, the output capacitance less the record's cascodes, and the TAIL
// admittance for each unit of the mirror's output width.

#[derive(Debug, Clone, PartialEq)]
pub struct Baseline {
    pub corners: Vec<BaselineCorner>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct BaselineCorner {
    pub name: String,
    pub input_top_ohm: f64,
    pub input_bottom_ohm: f64,
    pub codes: Vec<BaselineCode>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct BaselineCode {
    pub tail_factor: f64,
    pub wiring_ohm: f64,
    pub output_rest_f: f64,
    pub tail_per_width: Vec<(f64, Complex64)>,
}

/// The nominal tail of code k in mA: I_min, and legs 1 to k of (I_max - I_min)/18 each.
pub fn nominal_ma(min_ma: f64, max_ma: f64, code: usize) -> f64 {
    let steps: u32 = LEG_STEPS[..code].iter().sum();
    min_ma + (max_ma - min_ma) * steps as f64 / STEPS as f64
}

/// The mirror's output width in um, which sets the capacitance on TAIL.
pub fn mirror_width_um(record: &Record) -> f64 {
    record.dac.output_units(&record.tail) as f64 * record.dac.unit.w_um
}

pub fn baseline(record: &Record, ops: &[OpFile]) -> anyhow::Result<Baseline> {
    let width = mirror_width_um(record);
    let mut corners = Vec::new();
    for op in ops {
        let mut codes = Vec::new();
        for (index, point) in op.code.iter().enumerate() {
            let of_side = |role: Role| point.device.iter().filter(move |d| d.role == role && d.side == Side::P);
            let inputs: Vec<_> = point.device.iter().filter(|d| d.role == Role::Input).collect();
            if inputs.is_empty() || of_side(Role::Cascode).count() == 0 {
                bail!("op of corner {}: code {} has no input or cascode device", op.corner, point.code);
            }
            let tail_ma = inputs.iter().map(|d| d.ic_a + d.ib_a).sum::<f64>() * 1e3;
            let nominal = nominal_ma(record.tail.min_ma, record.tail.max_ma, index);
            let cascodes: f64 = of_side(Role::Cascode).map(|d| d.cbc_f + d.cbep_f + d.cbcp_f).sum();
            let output_f = point.output_admittance_s[1] / (2.0 * std::f64::consts::PI * OUTPUT_HZ);
            codes.push(BaselineCode {
                tail_factor: tail_ma / nominal,
                wiring_ohm: (point.emitter_path_ohm[0] + point.emitter_path_ohm[1]) / 2.0 - point.degeneration_ohm,
                output_rest_f: output_f - cascodes,
                tail_per_width: point
                    .tail
                    .iter()
                    .map(|t| (t.hertz, Complex64::new(t.admittance_s[0], t.admittance_s[1]) / width))
                    .collect(),
            });
        }
        if codes.len() != CODES as usize {
            bail!("op of corner {} holds {} codes", op.corner, codes.len());
        }
        let first = &op.code[0];
        corners.push(BaselineCorner {
            name: op.corner.clone(),
            input_top_ohm: first.input_top_ohm,
            input_bottom_ohm: first.input_bottom_ohm,
            codes,
        });
    }
    Ok(Baseline { corners })
}

/// The op files of `design` under `folder`, one for each corner of the specification.
pub fn load_ops(folder: &Path, design: &Path, spec: &Specification) -> anyhow::Result<Vec<OpFile>> {
    spec.corners
        .iter()
        .map(|corner| {
            let op = crate::model::op::load(&crate::model::op::path(folder, &corner.name), design)?;
            if op.corner != corner.name || (op.vdd_v - corner.vdd).abs() > 1e-9 || (op.temperature_c - corner.temp).abs() > 1e-9 {
                bail!("the op file of corner {} is of {} at {} V and {} C", corner.name, op.corner, op.vdd_v, op.temperature_c);
            }
            Ok(op)
        })
        .collect()
}

// START-UP RAMP
// The ramp bench's supply ramp and its largest input coupling capacitor, which the test
// the_ramp_model_takes_the_ramp_bench_as_written holds to the deck. While VDD rises, each input follows
// its divider through the coupling capacitor and the bench's 50 ohm, so it lags by the divider's slope
// times that time constant, and the input pair's VCE rises by as much over its settled value. The cascode
// settles within nanoseconds and keeps its settled VCE.

pub const RAMP_S: f64 = 1e-6;
pub const COUPLING_MAX_F: f64 = 22e-12;
pub const RAMP_SOURCE_OHM: f64 = 50.0;

/// The lag of an input at the end of the ramp, for a divider at `level_v` once VDD has settled and a
/// source resistance of `source_ohm`.
pub fn ramp_lag_v(level_v: f64, source_ohm: f64) -> f64 {
    let constant = (source_ohm + RAMP_SOURCE_OHM) * COUPLING_MAX_F;
    level_v / RAMP_S * constant * (1.0 - (-RAMP_S / constant).exp())
}

// SHIFTS

/// The model's figure less the schematic's, by row and corner. A target moves by it, so that a model that
/// reads high on a minimum row asks as much more of the candidates.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Shifts {
    pub by_row: BTreeMap<(String, String), f64>,
}

impl Shifts {
    pub fn of(&self, row: &str, corner: &str) -> f64 {
        self.by_row.get(&(row.to_string(), corner.to_string())).copied().unwrap_or(0.0)
    }
}

// MODEL

pub struct Model<'a> {
    pub spec: &'a Specification,
    pub table: &'a TableFile,
    pub baseline: &'a Baseline,
    pub base: &'a Record,
}

/// The dc solution of one code at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Dc {
    pub tail_ma: f64,
    pub input: Sample,
    pub cascode: Sample,
    pub vce_input_v: f64,
    pub vce_cascode_v: f64,
}

/// The figures of one corner, by figure, and each code's small-signal gain.
#[derive(Debug, Clone, PartialEq)]
pub struct CornerFigures {
    pub corner: String,
    pub values: BTreeMap<Figure, f64>,
    pub gain_db: Vec<f64>,
    pub ramp_input_v: f64,
    pub ic_ikf: f64,
    pub re_floor_ohm: f64,
    pub degeneration_ohm: f64,
}

/// A row or rule that a candidate misses, with its value and target where it has them, and the reason
/// where it has none.
#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub row: String,
    pub corner: String,
    pub value: f64,
    pub target: f64,
    pub reason: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Evaluation {
    pub candidate: Candidate,
    pub record: Option<Record>,
    pub corners: Vec<CornerFigures>,
    pub misses: Vec<Miss>,
    /// The largest code-5 supply current of the corners, to OBJECTIVE_STEP_MA.
    pub objective_ma: f64,
    /// The least margin over the rows, each over its band.
    pub slack: f64,
}

impl Evaluation {
    pub fn feasible(&self) -> bool {
        self.misses.is_empty() && self.record.is_some()
    }

    pub fn figure(&self, corner: &str, figure: Figure) -> Option<f64> {
        self.corners.iter().find(|c| c.corner == corner).and_then(|c| c.values.get(&figure).copied())
    }
}

/// The cascode network's ratio is centred in its window this many times, each at the source resistance of
/// the last ratio. The second moves it by well under a millivolt.
pub const WINDOW_STEPS: usize = 3;

/// The search ranks supplies to 0.1 mA, a fifth of the supply's guard band, and takes the larger slack
/// between two candidates that round alike, rather than a few microamperes of reference current.
pub const OBJECTIVE_STEP_MA: f64 = 0.1;

/// The largest code-5 supply current of the corners, to OBJECTIVE_STEP_MA.
pub fn objective_ma(corners: &[CornerFigures]) -> f64 {
    let supply = corners.iter().map(|c| c.values[&Figure::Supply]).fold(f64::NEG_INFINITY, f64::max);
    (supply / OBJECTIVE_STEP_MA).round() * OBJECTIVE_STEP_MA
}

/// Rules that are not rows: the record loader's, the table's range, the cascode window and the cascode network's
/// time constant, IC/IKF and Re against the device's own re at every corner.
pub const RULES: [&str; 6] = ["record", "table", "window", "cascode_time", "ic_ikf", "re_floor"];

/// The rows a margin is normalised by where the row has no band.
fn scale(row: &Row) -> f64 {
    match row.figure {
        Figure::Vbc => super::spec::VCE_BAND_V,
        Figure::TailBudget => super::spec::SUPPLY_BAND_MA,
        _ => row.band(),
    }
}

/// One dc solution of a record at every corner, with what the cascode window needs of it: the network's ratio
/// and its source resistance over the typical one, the ramp's lag, and each code's base current and capacitance
/// on VCAS.
struct Pass {
    corners: Vec<PassCorner>,
}

struct PassCorner {
    name: String,
    vdd_v: f64,
    ratio: f64,
    ohm_scale: f64,
    ohm: f64,
    lag_v: f64,
    base_a: Vec<f64>,
    vcas_f: Vec<f64>,
    points: Vec<Dc>,
}

/// The cascode window as the lowest and highest ratio of VDD, with the row, corner and code that set each.
#[derive(Debug, Clone, PartialEq)]
pub struct Window {
    pub lowest: f64,
    pub highest: f64,
    pub lowest_by: String,
    pub highest_by: String,
}

struct Networks {
    input_level_v: f64,
    input_ohm: f64,
    cascode_level_v: f64,
    cascode_ohm: f64,
    supply_ma: f64,
}

impl Model<'_> {
    fn corner_data(&self, name: &str) -> anyhow::Result<(&CornerTable, &BaselineCorner)> {
        let baseline = self.baseline.corners.iter().find(|c| c.name == name).ok_or_else(|| anyhow!("no op of corner {name}"))?;
        Ok((self.table.corner(name)?, baseline))
    }

    fn networks(&self, record: &Record, table: &CornerTable) -> Networks {
        let vdd = table.vdd_v;
        let bias = &record.bias;
        let (top, bottom) = (table.rppd_ohm(bias.w_um, bias.input_top_l_um), table.rppd_ohm(bias.w_um, bias.input_bottom_l_um));
        let cascode_top = table.rppd_ohm(bias.w_um, bias.cascode_top_l_um);
        let cascode_bottom = table.rppd_ohm(bias.w_um, bias.cascode_bottom_l_um);
        Networks {
            input_level_v: vdd * bottom / (top + bottom),
            input_ohm: top * bottom / (top + bottom),
            cascode_level_v: vdd * cascode_bottom / (cascode_top + cascode_bottom),
            cascode_ohm: cascode_top * cascode_bottom / (cascode_top + cascode_bottom),
            supply_ma: vdd * (1.0 / (cascode_top + cascode_bottom) + 2.0 / (top + bottom)) * 1e3,
        }
    }

    /// The dc solution of a record at one corner with a tail of `tail_ma`, by fixed-point iteration on the
    /// two collector-emitter voltages. The iteration is held inside the table, and a solution outside it
    /// is refused.
    fn dc(&self, record: &Record, table: &CornerTable, networks: &Networks, tail_ma: f64) -> anyhow::Result<Dc> {
        let input = table.device(record.input_pair.nx)?;
        let cascode = table.device(record.cascode.nx)?;
        let (p1, p3) = (record.input_pair.parallel as f64, record.cascode.parallel as f64);
        let load = table.rppd_ohm(record.load.w_um, record.load.l_um);
        let emitter_a = tail_ma * 1e-3 / 2.0 / p1;
        let (low, high) = shared_vce_range(input, cascode);

        let (mut vce1, mut vce3): (f64, f64) = (1.0, 1.0);
        let (mut ib1, mut ib3) = (0.0, 0.0);
        for _ in 0..60 {
            let (base1, vbe1) = table::bias(input, emitter_a - ib1, vce1.clamp(low, high))?;
            ib1 = base1;
            let ic1 = emitter_a - ib1;
            let emitter_v = networks.input_level_v - networks.input_ohm * p1 * ib1 - vbe1;

            let (base3, vbe3) = table::bias(cascode, ic1 * p1 / p3 - ib3, vce3.clamp(low, high))?;
            ib3 = base3;
            let ic3 = ic1 * p1 / p3 - ib3;
            let base_v = networks.cascode_level_v - networks.cascode_ohm * 2.0 * p3 * ib3;
            let middle_v = base_v - vbe3;
            let output_v = table.vdd_v - load * p3 * ic3;

            let (next1, next3) = (middle_v - emitter_v, output_v - middle_v);
            let settled = (next1 - vce1).abs() < 1e-7 && (next3 - vce3).abs() < 1e-7;
            vce1 = next1;
            vce3 = next3;
            if settled {
                let input = table::sample(input, emitter_a - ib1, vce1)
                    .with_context(|| format!("the input pair at {tail_ma:.2} mA"))?;
                let cascode = table::sample(cascode, ic1 * p1 / p3 - ib3, vce3)
                    .with_context(|| format!("the cascode at {tail_ma:.2} mA"))?;
                return Ok(Dc { tail_ma, input, cascode, vce_input_v: vce1, vce_cascode_v: vce3 });
            }
        }
        bail!("the dc solution at {tail_ma:.2} mA does not settle in 60 steps")
    }

    fn tails(&self, record: &Record, baseline: &BaselineCorner) -> Vec<f64> {
        (0..CODES as usize)
            .map(|code| nominal_ma(record.tail.min_ma, record.tail.max_ma, code) * baseline.codes[code].tail_factor)
            .collect()
    }

    /// The dc solution of a record at every code and corner, on which the cascode window rests.
    fn pass(&self, record: &Record) -> anyhow::Result<Pass> {
        let mut corners = Vec::new();
        for corner in &self.spec.corners {
            let (table, baseline) = self.corner_data(&corner.name)?;
            let networks = self.networks(record, table);
            let points = self.tails(record, baseline).into_iter().map(|tail| self.dc(record, table, &networks, tail)).collect::<anyhow::Result<Vec<_>>>()?;
            let bases = 2.0 * record.cascode.parallel as f64;
            corners.push(PassCorner {
                name: corner.name.clone(),
                vdd_v: table.vdd_v,
                ratio: networks.cascode_level_v / table.vdd_v,
                ohm_scale: networks.cascode_ohm / record.bias.cascode_ohm(),
                ohm: record.bias.cascode_ohm(),
                lag_v: ramp_lag_v(networks.input_level_v, networks.input_ohm),
                base_a: points.iter().map(|dc| bases * dc.cascode.point.ib_a).collect(),
                vcas_f: points.iter().map(|dc| {
                    let point = &dc.cascode.point;
                    bases * (point.cbe_f + point.cbc_f + point.cbep_f + point.cbcp_f)
                }).collect(),
                points,
            });
        }
        Ok(Pass { corners })
    }

    /// The window of the cascode network's ratio between the VCE rows, the ramp's among them, and vbc at every
    /// code and corner, for a network of source resistance `ohm` with the typical rppd. It rests on one dc
    /// solution, taking the voltages to move one for one with the cascode base: by the joint's move, less the
    /// change of droop of each code's base current through the change of resistance. The cascode's VCE and
    /// the input pair's vbc fall as the base rises, and the input pair's VCE and the cascode's vbc rise. The
    /// window is shut where the lowest lies above the highest.
    fn window_of(&self, pass: &Pass, ohm: f64, shifts: &Shifts) -> Window {
        let mut window = Window { lowest: f64::NEG_INFINITY, highest: f64::INFINITY, lowest_by: String::new(), highest_by: String::new() };
        for corner in &pass.corners {
            let change_ohm = (ohm - corner.ohm) * corner.ohm_scale;
            for (code, dc) in corner.points.iter().enumerate() {
                let droop_v = change_ohm * corner.base_a[code];
                for row in &self.spec.rows {
                    let target = row.target(shifts.of(&row.name, &corner.name));
                    // Each device voltage with the direction it takes as the cascode base rises.
                    let voltages: &[(f64, f64)] = match row.figure {
                        Figure::Vce => &[(dc.vce_cascode_v, -1.0), (dc.vce_input_v, 1.0)],
                        Figure::RampVce => &[(dc.vce_cascode_v, -1.0), (dc.vce_input_v + corner.lag_v, 1.0)],
                        Figure::Vbc => &[(dc.input.point.vbc_v, -1.0), (dc.cascode.point.vbc_v, 1.0)],
                        _ => continue,
                    };
                    for &(value, direction) in voltages {
                        let by = format!("{} at {}, code {code}", row.name, corner.name);
                        let bound = corner.ratio + (direction * (target - value) + droop_v) / corner.vdd_v;
                        if direction < 0.0 && bound > window.lowest {
                            window.lowest = bound;
                            window.lowest_by = by;
                        } else if direction > 0.0 && bound < window.highest {
                            window.highest = bound;
                            window.highest_by = by;
                        }
                    }
                }
            }
        }
        window
    }

    /// The cascode window of a record's own network, as the lowest and highest ratio of VDD, from one dc
    /// solution at its own ratio.
    pub fn window(&self, record: &Record, shifts: &Shifts) -> anyhow::Result<(f64, f64)> {
        let window = self.window_of(&self.pass(record)?, record.bias.cascode_ohm(), shifts);
        Ok((window.lowest, window.highest))
    }

    /// The record of a candidate with its derived bias networks. Each input divider takes the resistance of
    /// `space::input_ohm` at the candidate's largest code-5 tail over the corners. The cascode network keeps the
    /// base record's series resistance and takes the ratio in the middle of its window, from one dc solution
    /// with the base record's ratio. Its source resistance, and so the droop that widens the window, follows
    /// the ratio, so the middle is found again at the resistance of the last, WINDOW_STEPS times. A shut
    /// window, or a network slower than CASCODE_TIME_MAX_S with its load, refuses the candidate.
    pub fn derive(&self, candidate: &Candidate, shifts: &Shifts) -> Result<Record, Miss> {
        let refuse = |row: &str, reason: String| Miss { row: row.to_string(), corner: String::new(), value: f64::NAN, target: f64::NAN, reason };
        let base = self.base;
        let min_ma = candidate.min_ma(base.dac.units_per_step);
        let top = CODES as usize - 1;
        let tail_ma = self
            .baseline
            .corners
            .iter()
            .map(|corner| nominal_ma(min_ma, candidate.max_ma, top) * corner.codes[top].tail_factor)
            .fold(f64::NEG_INFINITY, f64::max);
        let input_ohm = space::input_ohm(tail_ma);
        let series_ohm = space::cascode_series_ohm(base);
        let mut networks = space::Networks { cascode_ratio: base.bias.cascode_v() / crate::record::VDD_V, cascode_ohm: base.bias.cascode_ohm(), input_ohm };
        let start = space::derive(base, candidate, &networks);
        let pass = self.pass(&start).map_err(|error| refuse("table", format!("{error:#}")))?;

        // RATIO
        for _ in 0..WINDOW_STEPS {
            let window = self.window_of(&pass, networks.cascode_ohm, shifts);
            if window.lowest > window.highest {
                return Err(Miss {
                    value: window.lowest,
                    target: window.highest,
                    ..refuse(
                        "window",
                        format!(
                            "the cascode window is shut: {} asks at least {:.4} of VDD and {} at most {:.4}",
                            window.lowest_by, window.lowest, window.highest_by, window.highest
                        ),
                    )
                });
            }
            networks.cascode_ratio = (window.lowest + window.highest) / 2.0;
            networks.cascode_ohm = series_ohm * networks.cascode_ratio * (1.0 - networks.cascode_ratio);
        }

        // TIME CONSTANT
        for corner in &pass.corners {
            let load_f = corner.vcas_f.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            if let Err(reason) = space::cascode_time_s(networks.cascode_ohm * corner.ohm_scale, load_f) {
                return Err(Miss { corner: corner.name.clone(), ..refuse("cascode_time", reason) });
            }
        }
        Ok(space::derive(base, candidate, &networks))
    }

    /// The candidate through the model at every corner against every row's target.
    pub fn evaluate(&self, candidate: &Candidate, shifts: &Shifts) -> Evaluation {
        let mut evaluation = Evaluation {
            candidate: candidate.clone(),
            record: None,
            corners: Vec::new(),
            misses: Vec::new(),
            objective_ma: f64::INFINITY,
            slack: f64::NEG_INFINITY,
        };
        let miss = |row: &str, reason: String| Miss { row: row.to_string(), corner: String::new(), value: f64::NAN, target: f64::NAN, reason };

        // RECORD
        let record = match self.derive(candidate, shifts) {
            Ok(record) => record,
            Err(refused) => {
                evaluation.misses.push(refused);
                return evaluation;
            }
        };
        if let Err(error) = crate::record::parse(&space::text(&record, "candidate"), Path::new("candidate")) {
            evaluation.misses.push(miss("record", format!("{error:#}")));
            return evaluation;
        }

        // DC STAGE
        // A candidate that misses a row or rule here stops, and the small-signal rows are not worked out
        // for it.
        let mut points = Vec::new();
        for corner in &self.spec.corners {
            match self.dc_figures(&record, &corner.name) {
                Ok((figures, dc)) => {
                    evaluation.corners.push(figures);
                    points.push(dc);
                }
                Err(error) => {
                    evaluation.misses.push(Miss { corner: corner.name.clone(), ..miss("table", format!("{error:#}")) });
                    return evaluation;
                }
            }
        }
        evaluation.objective_ma = objective_ma(&evaluation.corners);
        for figures in &evaluation.corners {
            if figures.ic_ikf > IC_IKF_MAX {
                evaluation.misses.push(Miss {
                    row: "ic_ikf".to_string(),
                    corner: figures.corner.clone(),
                    value: figures.ic_ikf,
                    target: IC_IKF_MAX,
                    reason: String::new(),
                });
            }
            if figures.degeneration_ohm < figures.re_floor_ohm {
                evaluation.misses.push(Miss {
                    row: "re_floor".to_string(),
                    corner: figures.corner.clone(),
                    value: figures.degeneration_ohm,
                    target: figures.re_floor_ohm,
                    reason: String::new(),
                });
            }
        }
        let mut slack = f64::INFINITY;
        self.judge(&mut evaluation, shifts, Stage::Dc, &mut slack);
        if !evaluation.misses.is_empty() {
            evaluation.record = Some(record);
            return evaluation;
        }

        // SMALL-SIGNAL STAGES
        // Code 5's gain and IIP3 come first, and the other codes and the bandwidth only for a candidate
        // that meets both.
        for stage in [Stage::Top, Stage::Rest] {
            for (figures, dc) in evaluation.corners.iter_mut().zip(&points) {
                if let Err(error) = self.small_signal(&record, dc, figures, stage) {
                    let corner = figures.corner.clone();
                    evaluation.misses.push(Miss { corner, ..miss("table", format!("{error:#}")) });
                    evaluation.record = Some(record);
                    return evaluation;
                }
            }
            self.judge(&mut evaluation, shifts, stage, &mut slack);
            if !evaluation.misses.is_empty() {
                break;
            }
        }
        evaluation.slack = slack;
        evaluation.record = Some(record);
        evaluation
    }

    /// Every predicted row of `stage` at every corner against its target.
    fn judge(&self, evaluation: &mut Evaluation, shifts: &Shifts, stage: Stage, slack: &mut f64) {
        for row in self.spec.rows.iter().filter(|row| row.figure.predicted() && Stage::of(row.figure) == stage) {
            for figures in &evaluation.corners {
                let value = figures.values[&row.figure];
                let target = row.target(shifts.of(&row.name, &figures.corner));
                let margin = row.margin(value, target);
                *slack = slack.min(margin / scale(row));
                if margin < 0.0 {
                    evaluation.misses.push(Miss { row: row.name.clone(), corner: figures.corner.clone(), value, target, reason: String::new() });
                }
            }
        }
    }

    /// Every figure of a record at one corner.
    pub fn corner(&self, record: &Record, name: &str) -> anyhow::Result<CornerFigures> {
        let (mut figures, points) = self.dc_figures(record, name)?;
        self.small_signal(record, &points, &mut figures, Stage::Top)?;
        self.small_signal(record, &points, &mut figures, Stage::Rest)?;
        Ok(figures)
    }

    /// The dc solution of every code at one corner and the figures that it gives.
    pub fn dc_figures(&self, record: &Record, name: &str) -> anyhow::Result<(CornerFigures, Vec<Dc>)> {
        let (table, baseline) = self.corner_data(name)?;
        let networks = self.networks(record, table);
        let tails = self.tails(record, baseline);
        let points: Vec<Dc> = tails.iter().map(|&tail| self.dc(record, table, &networks, tail)).collect::<anyhow::Result<_>>()?;
        let top = &points[CODES as usize - 1];

        let mut values = BTreeMap::new();
        let vce = points.iter().map(|dc| dc.vce_input_v.max(dc.vce_cascode_v)).fold(f64::NEG_INFINITY, f64::max);
        let vbc = points.iter().map(|dc| dc.input.point.vbc_v.max(dc.cascode.point.vbc_v)).fold(f64::NEG_INFINITY, f64::max);
        let reference_ma = top.tail_ma / record.dac.mirror_ratio(&record.tail);
        let input_vce = points.iter().map(|dc| dc.vce_input_v).fold(f64::NEG_INFINITY, f64::max);
        let lag = ramp_lag_v(networks.input_level_v, networks.input_ohm);
        values.insert(Figure::Vce, vce);
        values.insert(Figure::RampVce, vce.max(input_vce + lag));
        values.insert(Figure::Vbc, vbc);
        values.insert(Figure::TailBudget, top.tail_ma);
        values.insert(Figure::Supply, top.tail_ma + reference_ma + networks.supply_ma);

        let input = crate::model::predict::transistor(&[&top.input.point], table.temperature_c)?;
        let ic_ikf = (top.input.point.ic_a / top.input.point.ikf_a).max(top.cascode.point.ic_a / top.cascode.point.ikf_a);
        let figures = CornerFigures {
            corner: name.to_string(),
            values,
            gain_db: Vec::new(),
            ramp_input_v: input_vce + lag,
            ic_ikf,
            re_floor_ohm: input.emitter_ohm / record.input_pair.parallel as f64,
            degeneration_ohm: table.rppd_ohm(record.degeneration.w_um, record.degeneration.l_um),
        };
        Ok((figures, points))
    }

    /// The dc solution of a record at one corner with a tail of `tail_ma`.
    pub fn dc_at(&self, record: &Record, name: &str, tail_ma: f64) -> anyhow::Result<Dc> {
        let (table, _) = self.corner_data(name)?;
        self.dc(record, table, &self.networks(record, table), tail_ma)
    }

    /// The half circuit of `code` at one corner on its dc solution `dc`.
    pub fn side(&self, record: &Record, name: &str, dc: &Dc, code: usize) -> anyhow::Result<HalfSide> {
        let (table, baseline) = self.corner_data(name)?;
        let networks = self.networks(record, table);
        let width = mirror_width_um(record);
        let base = baseline.codes.get(code).ok_or_else(|| anyhow!("the op of corner {name} has no code {code}"))?;
        let cascode = &dc.cascode.point;
        Ok(HalfSide {
            input: crate::model::predict::transistor(&[&dc.input.point], table.temperature_c)?,
            input_count: record.input_pair.parallel,
            cascode: Some(Cascode {
                device: crate::model::predict::transistor(&[cascode], table.temperature_c)?,
                count: record.cascode.parallel,
            }),
            degeneration_ohm: table.rppd_ohm(record.degeneration.w_um, record.degeneration.l_um),
            wiring_ohm: base.wiring_ohm,
            load_ohm: table.rppd_ohm(record.load.w_um, record.load.l_um),
            output_f: base.output_rest_f + record.cascode.parallel as f64 * (cascode.cbc_f + cascode.cbep_f + cascode.cbcp_f),
            bias_ohm: networks.input_ohm,
            tail: base.tail_per_width.iter().map(|&(hertz, y)| (hertz, y * width)).collect(),
        })
    }

    /// The small-signal figures of one corner from its dc solution: the gain and IIP3 of code 5 at the
    /// top stage, and the gain of the other codes and the bandwidth at the rest.
    pub fn small_signal(&self, record: &Record, points: &[Dc], figures: &mut CornerFigures, stage: Stage) -> anyhow::Result<()> {
        let corner = figures.corner.clone();
        let half = |code: usize| self.side(record, &corner, &points[code], code);
        let top = CODES as usize - 1;
        let circuits = HalfCircuits::new(&half(top)?, &BENCH);
        if stage == Stage::Top {
            let (lower, upper) = tones(&circuits, &BENCH).map_err(|error| anyhow!("code 5: {error}"))?;
            let gain = gain_at(&circuits, crate::ac::REFERENCE_HZ)?;
            figures.values.insert(Figure::Gain, gain);
            figures.values.insert(Figure::Iip3, volterra::figures::figures(&lower, &upper, BENCH.emf_peak_v).iip3_dbm);
            figures.gain_db = vec![f64::NAN; top];
            figures.gain_db.push(gain);
        } else {
            for code in 0..top {
                figures.gain_db[code] = gain_at(&HalfCircuits::new(&half(code)?, &BENCH), crate::ac::REFERENCE_HZ)?;
            }
            let steps = figures.gain_db.windows(2).map(|pair| pair[1] - pair[0]).fold(f64::INFINITY, f64::min);
            figures.values.insert(Figure::Range, figures.gain_db[top] - figures.gain_db[0]);
            figures.values.insert(Figure::Step, steps);
            figures.values.insert(Figure::Bandwidth, bandwidth_ghz(&circuits)?);
        }
        if let Some((figure, _)) = figures.values.iter().find(|(_, value)| !value.is_finite()) {
            bail!("the model gives {figure:?} that is not finite");
        }
        Ok(())
    }
}

/// The stages of an evaluation: the dc solution, code 5's kernels on it, and the other codes' gain with
/// the bandwidth.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Stage {
    Dc,
    Top,
    Rest,
}

impl Stage {
    pub fn of(figure: Figure) -> Stage {
        match figure {
            Figure::Gain | Figure::Iip3 => Stage::Top,
            Figure::Range | Figure::Step | Figure::Bandwidth => Stage::Rest,
            _ => Stage::Dc,
        }
    }
}

/// The VCE range that both devices' tables hold.
fn shared_vce_range(input: &DeviceTable, cascode: &DeviceTable) -> (f64, f64) {
    let range = |device: &DeviceTable| (device.column[0].vce_v, device.column[device.column.len() - 1].vce_v);
    let (a, b) = (range(input), range(cascode));
    (a.0.max(b.0), a.1.min(b.1))
}

/// The transducer gain of the half circuits' first-order kernel at `hertz`, as the ac bench reads it.
pub fn gain_at(circuits: &HalfCircuits, hertz: f64) -> anyhow::Result<f64> {
    let s = volterra::laplace(hertz);
    let first = circuits.volterra().first(s).map_err(|error| anyhow!("{error}"))?;
    let output = circuits.output(s, &first).map_err(|error| anyhow!("{error}"))?;
    Ok(20.0 * (2.0 * output.norm()).log10())
}

/// The first frequency above 2.4 GHz where the gain falls 3 dB, on the ac bench's grid of 40 points a
/// decade to 100 GHz and read between two points as its post step reads it. A sweep that never falls gives
/// its last frequency.
///
/// The grid is bisected, which takes the gain to fall steadily above 2.4 GHz, as it does in a stage whose
/// poles all lie above the band.
pub fn bandwidth_ghz(circuits: &HalfCircuits) -> anyhow::Result<f64> {
    let points_per_decade = 40.0;
    let count = ((100e9 / crate::ac::REFERENCE_HZ).log10() * points_per_decade).floor() as usize;
    let point = |index: usize| -> anyhow::Result<crate::ac::Point> {
        let hertz = crate::ac::REFERENCE_HZ * 10f64.powf(index as f64 / points_per_decade);
        Ok(crate::ac::Point { line: index, pair: 0, hertz, gain_db: gain_at(circuits, hertz)? })
    };
    let first = point(0)?;
    let target = first.gain_db - crate::ac::DROP_DB;
    let last = point(count)?;
    if last.gain_db > target {
        return Ok(last.hertz / 1e9);
    }
    let (mut above, mut below) = (0, count);
    while below - above > 1 {
        let middle = (above + below) / 2;
        if point(middle)?.gain_db > target {
            above = middle;
        } else {
            below = middle;
        }
    }
    let mut points = vec![first];
    if above > 0 {
        points.push(point(above)?);
    }
    points.push(point(below)?);
    Ok(crate::ac::bandwidth(&points).hertz / 1e9)
}

/// The row's bound in words, for the report.
pub fn bound_word(row: &Row) -> &'static str {
    match row.bound {
        Bound::Min(_) => "at least",
        Bound::Max(_) => "at most",
    }
}
