use std::fmt::Write as _;

use anyhow::{anyhow, bail};
use volterra::taylor::{thermal_voltage, ZERO_CELSIUS_K};
use volterra::vga::{tones, HalfCircuits};

use super::confirm::Schematic;
use super::evaluate::{gain_at, Model};
use super::search::Outcome;
use super::spec::{Figure, Row, Specification};
use crate::kit;
use crate::model::op::{BENCH, CODES};
use crate::model::trust::{Comparison, GAIN_BAND_DB, IIP3_BAND_DB};
use crate::record::Record;

// BOUNDS

/// A catch by less than this is a thin catch, and signoff/pending lists it (design review, finding 5).
pub const MISS_DB: f64 = 1.0;

/// The cascode short is caught in volts, where 1 dB has no meaning. Its catch is thin under the vce rows'
/// guard band.
pub const MISS_V: f64 = super::spec::VCE_BAND_V;

/// The emitter wiring in series with the halved degeneration of a side, as a share of the drawn Re: the
/// wiring share of Re for each of the emitter path and the tail plate, to which the layout holds them. On the
/// record Magic adds 3.3 % of Re over the schematic, 0.145 ohm (README, Emitter and tail wiring). Under the
/// fault each Re has a path of its own and the two share the current, so the pair sees about half a path. We
/// put a whole path in series with the pair instead. More wiring lifts the predicted IIP3, so the catch
/// margin errs thin.
pub const WIRING_SHARE: f64 = 2.0 * kit::DEGENERATION_WIRING_SHARE;

/// Every output leg of the mirror at a quarter of its width, with the reference unit as drawn.
pub const TAIL_SHARE: f64 = 0.25;

/// make trust runs every code at 1.2/0 V. A schematic run of the twotone bench has code 5 at 1.08/0 V and
/// 1.32/0 V, which bracket it, and the mean of the two stands in for its transient there.
pub const BRACKET: [&str; 2] = ["1p08_0", "1p32_0"];

// FAULTS

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Fault {
    HalfDegeneration,
    UndersizedTail,
    Gm3Sign,
    CascodeShort,
}

impl Fault {
    pub const ALL: [Fault; 4] = [Fault::HalfDegeneration, Fault::UndersizedTail, Fault::Gm3Sign, Fault::CascodeShort];

    pub fn name(&self) -> &'static str {
        match self {
            Fault::HalfDegeneration => "half_degeneration",
            Fault::UndersizedTail => "undersized_tail",
            Fault::Gm3Sign => "gm3_sign",
            Fault::CascodeShort => "cascode_short",
        }
    }

    /// The row of signoff/pending that lists a thin catch of the fault.
    pub fn pending(&self) -> &'static str {
        match self {
            Fault::HalfDegeneration => "manvel:fault:half_degeneration_margin",
            Fault::UndersizedTail => "manvel:fault:undersized_tail_margin",
            Fault::Gm3Sign => "manvel:fault:gm3_margin",
            Fault::CascodeShort => "manvel:fault:cascode_short_margin",
        }
    }

    pub fn bound(&self) -> f64 {
        match self {
            Fault::CascodeShort => MISS_V,
            _ => MISS_DB,
        }
    }

    pub fn unit(&self) -> &'static str {
        match self {
            Fault::CascodeShort => "V",
            _ => "dB",
        }
    }
}

/// One fault's predicted figure at one corner against the row that must catch it. The margin is how far the
/// figure lies beyond the row, positive where the row catches the fault.
#[derive(Debug, Clone, PartialEq)]
pub struct Catch {
    pub fault: Fault,
    pub row: String,
    pub corner: String,
    pub value: f64,
    pub predicted: String,
    pub limit: String,
    pub margin: f64,
}

impl Catch {
    pub fn thin(&self) -> bool {
        !(self.margin >= self.fault.bound())
    }
}

/// The catch of least margin of one fault, the first of equals.
pub fn least(catches: &[Catch], fault: Fault) -> Option<&Catch> {
    catches
        .iter()
        .filter(|catch| catch.fault == fault)
        .fold(None, |least: Option<&Catch>, catch| match least {
            Some(seen) if !(catch.margin < seen.margin) => Some(seen),
            _ => Some(catch),
        })
}

/// How far a figure lies beyond its row's limit, on the side that fails the row.
pub fn beyond(row: &Row, value: f64) -> f64 {
    -row.margin(value, row.limit())
}

fn row(spec: &Specification, figure: Figure) -> anyhow::Result<&Row> {
    let (bench, name) = figure.bench();
    spec.rows
        .iter()
        .find(|row| row.figure == figure)
        .ok_or_else(|| anyhow!("the limits have no row of {bench}.{name}, which a planted fault is judged by"))
}

// HALVED DEGENERATION

/// The wiring in series with the halved Re of a side, in ohm.
pub fn wiring_ohm(record: &Record) -> f64 {
    WIRING_SHARE * kit::rppd_ohm(record.degeneration.w_um, record.degeneration.l_um)
}

/// Code 5's IIP3 under two tones with each Re halved and the wiring of `wiring_ohm` in series, on the
/// model's dc solution at the corner. The model runs 1.2/0 V, and the iip3 row takes the worst of its pairs,
/// 0.9/0.3 V, where the tail is lowest, so the figure errs high and the margin thin.
pub fn half_degeneration_iip3(model: &Model, record: &Record, corner: &str) -> anyhow::Result<f64> {
    let (_, points) = model.dc_figures(record, corner)?;
    let top = CODES as usize - 1;
    let mut side = model.side(record, corner, &points[top], top)?;
    side.degeneration_ohm /= 2.0;
    side.wiring_ohm += wiring_ohm(record);
    let (lower, upper) = tones(&HalfCircuits::new(&side, &BENCH), &BENCH).map_err(|error| anyhow!("half_degeneration at {corner}: {error}"))?;
    Ok(volterra::figures::figures(&lower, &upper, BENCH.emf_peak_v).iip3_dbm)
}

// UNDERSIZED TAIL

/// Code 5's small-signal gain with the tail at a quarter of the model's at the corner, and a quarter of the
/// mirror's capacitance on TAIL. The quartered legs carry a quarter of the current through the same
/// switches, so they lose less to the switch drop than a quarter of the model's tail says.
pub fn undersized_tail_gain(model: &Model, record: &Record, corner: &str) -> anyhow::Result<f64> {
    let (_, points) = model.dc_figures(record, corner)?;
    let top = CODES as usize - 1;
    let dc = model.dc_at(record, corner, points[top].tail_ma * TAIL_SHARE)?;
    let mut side = model.side(record, corner, &dc, top)?;
    side.tail = side.tail.iter().map(|&(hertz, y)| (hertz, y * TAIL_SHARE)).collect();
    gain_at(&HalfCircuits::new(&side, &BENCH), crate::ac::REFERENCE_HZ)
}

// GM3 SIGN

/// The two-tone gain and IIP3 that make trust compares.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TwoTone {
    pub gain_db: f64,
    pub iip3_dbm: f64,
}

/// The sign of gm3 flipped in both half circuits, as tests/faults/gm3_sign.patch flips it in the Taylor
/// coefficients. The product's model stays as it is.
pub fn flip_gm3(circuits: &mut HalfCircuits) {
    for network in [&mut circuits.differential, &mut circuits.common] {
        for device in &mut network.devices {
            device.coefficients.gm[2] = -device.coefficients.gm[2];
        }
    }
}

fn two_tone(circuits: &HalfCircuits) -> anyhow::Result<TwoTone> {
    let (lower, upper) = tones(circuits, &BENCH).map_err(|error| anyhow!("{error}"))?;
    let figures = volterra::figures::figures(&lower, &upper, BENCH.emf_peak_v);
    Ok(TwoTone { gain_db: figures.two_tone_gain_db, iip3_dbm: figures.iip3_dbm })
}

/// The clean and the flipped model of every code at one corner, each as (clean, flipped).
pub fn gm3_flipped(model: &Model, record: &Record, corner: &str) -> anyhow::Result<Vec<(TwoTone, TwoTone)>> {
    let (_, points) = model.dc_figures(record, corner)?;
    (0..CODES as usize)
        .map(|code| {
            let side = model.side(record, corner, &points[code], code)?;
            let mut circuits = HalfCircuits::new(&side, &BENCH);
            let clean = two_tone(&circuits).map_err(|error| anyhow!("gm3_sign at {corner}, code {code}: {error}"))?;
            flip_gm3(&mut circuits);
            let flipped = two_tone(&circuits).map_err(|error| anyhow!("gm3_sign at {corner}, code {code}: {error}"))?;
            Ok((clean, flipped))
        })
        .collect()
}

/// How far the flipped model of a code lies beyond make trust's bands about the transient, as make trust
/// reads it.
pub fn gm3_margin(code: u32, flipped: TwoTone, transient: TwoTone) -> f64 {
    Comparison {
        code,
        model_gain_db: flipped.gain_db,
        bench_gain_db: transient.gain_db,
        model_iip3_dbm: flipped.iip3_dbm,
        open_iip3_dbm: f64::NAN,
        bench_iip3_dbm: transient.iip3_dbm,
    }
    .beyond_band_db()
}

/// Code 5's transient at 1.2/0 V from a schematic run, the mean of the twotone bench's runs that bracket it.
pub fn bracketed(schematic: &Schematic, corner: &str) -> anyhow::Result<TwoTone> {
    let mean = |figure: &str, unit: &str| -> anyhow::Result<f64> {
        let values = BRACKET
            .iter()
            .map(|pair| schematic.get(corner, &format!("twotone.{figure}_{pair}_{unit}")))
            .collect::<anyhow::Result<Vec<f64>>>()?;
        Ok(values.iter().sum::<f64>() / values.len() as f64)
    };
    Ok(TwoTone { gain_db: mean("gain", "db")?, iip3_dbm: mean("iip3", "dbm")? })
}

// CASCODE SHORT

/// The dc bench under the cascode short, by hand. VCAS and OUTN are one node, which RL holds near VDD and
/// the cascode network pulls towards its level. Q3 is diode-connected on it and passes Q1's current, and
/// Q1's collector sits a VBE below it, so Q1 takes the rest of the supply above its emitter.
///
/// - The node carries half the tail, Q3's base current and Q4's, less Q1's, which we take to cancel.
/// - Q1 and Q3 carry the same current, so their VBE differ by VT ln of their emitter areas, each Nx times
///   the devices a side.
/// - The input sits at its divider's level. Its base current lowers it by about 10 mV at code 0, which would
///   raise the VCE, so leaving it out errs thin.
/// - Code 0 has the least tail, the base leg alone, and so the highest node. The model's tail at 1.2/0 V is
///   the base leg's at every level pair with VIL = 0 V.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Short {
    pub vdd_v: f64,
    pub load_ohm: f64,
    pub cascode_level_v: f64,
    pub cascode_ohm: f64,
    pub input_v: f64,
    pub tail_ma: f64,
    pub input_area: f64,
    pub cascode_area: f64,
    pub thermal_v: f64,
}

impl Short {
    /// The hand calculation's terms at one corner: the corner's rppd, VDD and temperature, and code 0's tail
    /// from the model.
    pub fn of(model: &Model, record: &Record, corner: &str) -> anyhow::Result<Short> {
        let table = model.table.corner(corner)?;
        let (_, points) = model.dc_figures(record, corner)?;
        let bias = &record.bias;
        let top = table.rppd_ohm(bias.w_um, bias.cascode_top_l_um);
        let bottom = table.rppd_ohm(bias.w_um, bias.cascode_bottom_l_um);
        let (input_top, input_bottom) = (table.rppd_ohm(bias.w_um, bias.input_top_l_um), table.rppd_ohm(bias.w_um, bias.input_bottom_l_um));
        let area = |pair: &crate::record::Pair| (pair.nx * pair.parallel) as f64;
        Ok(Short {
            vdd_v: table.vdd_v,
            load_ohm: table.rppd_ohm(record.load.w_um, record.load.l_um),
            cascode_level_v: table.vdd_v * bottom / (top + bottom),
            cascode_ohm: top * bottom / (top + bottom),
            input_v: table.vdd_v * input_bottom / (input_top + input_bottom),
            tail_ma: points[0].tail_ma,
            input_area: area(&record.input_pair),
            cascode_area: area(&record.cascode),
            thermal_v: thermal_voltage(1.0, table.temperature_c + ZERO_CELSIUS_K),
        })
    }

    /// The node of VCAS and OUTN.
    pub fn joint_v(&self) -> f64 {
        let node_a = self.tail_ma * 1e-3 / 2.0;
        (self.vdd_v / self.load_ohm + self.cascode_level_v / self.cascode_ohm - node_a) / (1.0 / self.load_ohm + 1.0 / self.cascode_ohm)
    }

    /// Q1's VCE, the joint less Q3's VBE, against the input less Q1's VBE.
    pub fn vce_v(&self) -> f64 {
        self.joint_v() - self.input_v + self.thermal_v * (self.cascode_area / self.input_area).ln()
    }
}

// CATCHES

/// Every fault at every corner of the model's specification. Where the point ran on the schematic, the
/// figures of half_degeneration and undersized_tail are the model's less its error at code 5 on the clean
/// point, as the search moves its targets, and code 5's transient for the gm3 fault comes from the twotone
/// bench. The model alone stands in where nothing ran, and the clean model at the gm3 fault's other codes.
pub fn catches(model: &Model, record: &Record, schematic: &Schematic) -> anyhow::Result<Vec<Catch>> {
    let spec = model.spec;
    let (iip3, gain, vce) = (row(spec, Figure::Iip3)?, row(spec, Figure::Gain)?, row(spec, Figure::Vce)?);
    let measured = !schematic.figures.is_empty();
    let top = CODES as usize - 1;
    let mut catches = Vec::new();
    for corner in &spec.corners {
        let name = corner.name.as_str();
        let clean = if measured { Some(model.corner(record, name)?) } else { None };
        let judged = |fault: Fault, row: &Row, model_value: f64, unit: &str| -> anyhow::Result<Catch> {
            let (value, predicted) = match &clean {
                Some(clean) => {
                    let error = clean.values[&row.figure] - schematic.value(name, row.figure)?;
                    let value = model_value - error;
                    (value, format!("{value:.2} {unit}, the model's {model_value:.2} less its error of {error:+.2} dB"))
                }
                None => (model_value, format!("{model_value:.2} {unit}, the model alone")),
            };
            Ok(Catch {
                fault,
                row: row.name.clone(),
                corner: name.to_string(),
                value,
                predicted,
                limit: row.limit_text(),
                margin: beyond(row, value),
            })
        };

        catches.push(judged(Fault::HalfDegeneration, iip3, half_degeneration_iip3(model, record, name)?, "dBm")?);
        catches.push(judged(Fault::UndersizedTail, gain, undersized_tail_gain(model, record, name)?, "dB")?);

        for (code, (clean, flipped)) in gm3_flipped(model, record, name)?.into_iter().enumerate() {
            let (transient, against) = if code == top && !schematic.figures.is_empty() {
                (bracketed(schematic, name)?, "schematic")
            } else {
                (clean, "clean model")
            };
            catches.push(Catch {
                fault: Fault::Gm3Sign,
                row: format!("trust, code {code}"),
                corner: name.to_string(),
                value: flipped.iip3_dbm,
                predicted: format!("{:.2} dBm, {:.2} dB", flipped.iip3_dbm, flipped.gain_db),
                limit: format!(
                    "{IIP3_BAND_DB} dB of {:.2} dBm, {GAIN_BAND_DB} dB of {:.2} dB ({against})",
                    transient.iip3_dbm, transient.gain_db
                ),
                margin: gm3_margin(code as u32, flipped, transient),
            });
        }

        let short = Short::of(model, record, name)?.vce_v();
        catches.push(Catch {
            fault: Fault::CascodeShort,
            row: vce.name.clone(),
            corner: name.to_string(),
            value: short,
            predicted: format!("{short:.3} V, by hand"),
            limit: vce.limit_text(),
            margin: beyond(vce, short),
        });
    }
    if let Some(catch) = catches.iter().find(|catch| !catch.margin.is_finite()) {
        bail!("{} at {}: the catch margin is not finite", catch.fault.name(), catch.corner);
    }
    Ok(catches)
}

/// The catches of one point of the report.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub name: String,
    pub measured: bool,
    pub catches: Vec<Catch>,
}

/// The catches of the chosen point, where there is one, and of the base record.
pub fn points(model: &Model, outcome: &Outcome) -> anyhow::Result<Vec<Point>> {
    let none = Schematic::default();
    let chosen = match outcome.chosen {
        Some(index) => Some((&outcome.confirmed[index].evaluation, &outcome.confirmed[index].schematic)),
        None => outcome.model_choice.as_ref().map(|choice| (choice, &none)),
    };
    let mut points = Vec::new();
    if let Some((evaluation, schematic)) = chosen {
        let record = evaluation.record.as_ref().ok_or_else(|| anyhow!("the chosen point has no record"))?;
        points.push(point("chosen point", model, record, schematic)?);
    }
    points.push(point("base record", model, model.base, &outcome.record.schematic)?);
    Ok(points)
}

fn point(name: &str, model: &Model, record: &Record, schematic: &Schematic) -> anyhow::Result<Point> {
    let catches = catches(model, record, schematic).map_err(|error| anyhow!("the faults of the {name}: {error:#}"))?;
    Ok(Point { name: name.to_string(), measured: !schematic.figures.is_empty(), catches })
}

// REPORT

/// The report's section on the planted faults.
pub fn section(text: &mut String, points: &[Point]) {
    text.push_str("## Planted faults\n\n");
    text.push_str(
        "The model predicts the figure of each planted fault at every corner and its catch margin, how far \
the figure lies beyond the row that must catch it. A positive margin is a catch. A margin under 1 dB, or \
under 50 mV for the cascode short, is a thin catch, and signoff/pending lists it as a known miss. The design \
is never made weaker to widen a catch.\n\n",
    );
    writeln!(
        text,
        "- half_degeneration halves each Re and adds {:.0} % of the drawn Re of emitter wiring in series, what \
the layout allows the emitter path and the tail plate together. Code 5's IIP3 on the model's dc solution \
at the corner is judged against the iip3 row's limit.",
        100.0 * WIRING_SHARE
    )
    .unwrap();
    text.push_str(
        "- undersized_tail takes code 5's tail at a quarter of the model's at the corner. Its gain is judged \
against the gain row's limit.\n",
    );
    text.push_str(
        "- gm3_sign flips gm3 in the model's Taylor coefficients at every code, and make trust judges it at \
1.2/0 V against the transient with bands of 2 dB of IIP3 and 1 dB of gain. Where the schematic ran, the mean \
of the twotone bench's runs at 1.08/0 V and 1.32/0 V stands in for code 5's transient. At codes 0 to 4, and \
wherever nothing ran, the clean model stands in, which leaves out the model's own error at that code as \
make trust measures it (the model note, The gm3 sign fault).\n",
    );
    text.push_str(
        "- cascode_short joins VCAS to OUTN. By hand, the joint sits where RL and the cascode network carry half \
the code-0 tail, and Q1's VCE is the joint less the input's level, with the VBE difference of Q1 and Q3 from \
their areas. It is judged against the vce_dc row's limit.\n\n",
    );
    text.push_str(
        "Where a point ran on the schematic, the figures of half_degeneration and undersized_tail are the \
model's less its error at code 5 on the clean point, the error that moves the search's targets. That error \
holds the level pair too, since the gain and iip3 rows take their worst pair, 0.9/0.3 V, and the model runs \
1.2/0 V. The extracted DAC gives less tail than the schematic, which would lower both figures, so leaving it \
out errs thin. Where nothing ran, the model alone stands in. It reads IIP3 above the schematic (Model error \
of each code), so its margins err thinner still.\n\n",
    );
    if points.iter().all(|point| !point.measured) {
        text.push_str(
            "This run has no schematic run. It leaves out the model's error and the schematic's transient, and \
the clean model stands in for the transient of the gm3 fault at every code.\n\n",
        );
    }

    for point in points {
        let mut heading = point.name.clone();
        heading[..1].make_ascii_uppercase();
        writeln!(text, "### {heading}\n").unwrap();
        text.push_str("| fault | row | corner | predicted | limit | catch margin |\n|---|---|---|---|---|---|\n");
        for catch in &point.catches {
            writeln!(
                text,
                "| {} | {} | {} | {} | {} | {:+.3} {} |",
                catch.fault.name(),
                catch.row,
                catch.corner,
                catch.predicted,
                catch.limit,
                catch.margin,
                catch.fault.unit()
            )
            .unwrap();
        }
        text.push('\n');
        for fault in Fault::ALL {
            if let Some(least) = least(&point.catches, fault) {
                writeln!(
                    text,
                    "- {}: the least margin is {:+.3} {} ({}, {}).",
                    fault.name(),
                    least.margin,
                    fault.unit(),
                    least.corner,
                    least.row
                )
                .unwrap();
            }
        }
        text.push('\n');
        let thin: Vec<&Catch> = point.catches.iter().filter(|catch| catch.thin()).collect();
        if thin.is_empty() {
            writeln!(text, "Every catch of the {} is at least 1 dB, or 50 mV for the cascode short.\n", point.name).unwrap();
            continue;
        }
        writeln!(text, "These catches of the {} are thin, each a listed miss under its row of signoff/pending.\n", point.name).unwrap();
        for fault in Fault::ALL {
            let found: Vec<String> = thin
                .iter()
                .filter(|catch| catch.fault == fault)
                .map(|catch| format!("{} at {} by {:.2} {}", catch.row, catch.corner, catch.margin, fault.unit()))
                .collect();
            if !found.is_empty() {
                writeln!(text, "- `{}`: {}.", fault.pending(), found.join(", ")).unwrap();
            }
        }
        text.push('\n');
    }
}
