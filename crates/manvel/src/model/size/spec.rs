use std::path::Path;

use anyhow::{anyhow, bail, Context};
use serde::Deserialize;

use crate::model::op::Corner;

// GUARD BANDS
// The plan's bands cover the difference between the schematic and the extracted layout. The model's own
// error is measured on the schematic and moves the targets instead.

pub const GAIN_BAND_DB: f64 = 0.5;
pub const IIP3_BAND_DB: f64 = 1.0;
pub const BANDWIDTH_BAND: f64 = 0.1;
pub const SUPPLY_BAND_MA: f64 = 0.5;
pub const VCE_BAND_V: f64 = 0.05;

// OWN ROWS
// The design rules that a bench measures, as signoff/vga.toml holds them. Extraction only lowers the tail,
// so neither takes a band.

pub const VBC_MAX_V: f64 = 0.0;

// FIGURES

/// What the sizing search can say of a row's figure.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Figure {
    Gain,
    Range,
    Step,
    Bandwidth,
    Iip3,
    Supply,
    Vce,
    RampVce,
    Mos,
    RampMos,
    Vbc,
    TailBudget,
}

/// Each figure with the bench and name that signoff judges it by.
const BENCH_FIGURES: [(Figure, &str, &str); 12] = [
    (Figure::Gain, "ac", "gain_db"),
    (Figure::Range, "ac", "range_db"),
    (Figure::Step, "ac", "step_db"),
    (Figure::Bandwidth, "ac", "bw_ghz"),
    (Figure::Iip3, "twotone", "iip3_dbm"),
    (Figure::Supply, "dc", "idd_ma"),
    (Figure::Vce, "dc", "vce_v"),
    (Figure::RampVce, "ramp", "vce_v"),
    (Figure::Mos, "dc", "mos_v"),
    (Figure::RampMos, "ramp", "mos_v"),
    (Figure::Vbc, "dc", "vbc_v"),
    (Figure::TailBudget, "dc", "tail_ma"),
];

impl Figure {
    /// The figure of a limits row, by the bench figure that signoff judges.
    pub fn of(figure: &str) -> Option<Figure> {
        BENCH_FIGURES.iter().find(|(_, bench, name)| figure == format!("{bench}.{name}")).map(|(figure, _, _)| *figure)
    }

    /// The bench figure that the schematic run prints for it.
    pub fn bench(&self) -> (&'static str, &'static str) {
        let (_, bench, name) = BENCH_FIGURES.iter().find(|(figure, _, _)| figure == self).expect("every figure has its bench");
        (bench, name)
    }

    /// The model predicts every figure but the MOS terminal voltages. The DAC of a candidate keeps the
    /// current density of the record's, so those stay at the logic level that sets them, and only the
    /// schematic run judges them.
    pub fn predicted(&self) -> bool {
        !matches!(self, Figure::Mos | Figure::RampMos)
    }
}

// ROWS

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Bound {
    Min(f64),
    Max(f64),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub figure: Figure,
    pub bound: Bound,
    pub unit: String,
}

impl Row {
    /// The band that the row's figure keeps from its limit.
    pub fn band(&self) -> f64 {
        match (self.figure, self.bound) {
            (Figure::Gain | Figure::Range | Figure::Step, _) => GAIN_BAND_DB,
            (Figure::Iip3, _) => IIP3_BAND_DB,
            (Figure::Bandwidth, Bound::Min(limit) | Bound::Max(limit)) => BANDWIDTH_BAND * limit.abs(),
            (Figure::Supply, _) => SUPPLY_BAND_MA,
            (Figure::Vce | Figure::RampVce, _) => VCE_BAND_V,
            (Figure::Mos | Figure::RampMos | Figure::Vbc | Figure::TailBudget, _) => 0.0,
        }
    }

    /// The value that the figure must reach with the band and a shift, where the shift is the model's
    /// figure less the schematic's at a confirmed point.
    pub fn target(&self, shift: f64) -> f64 {
        match self.bound {
            Bound::Min(limit) => limit + self.band() + shift,
            Bound::Max(limit) => limit - self.band() + shift,
        }
    }

    /// How far `value` lies inside `target`, negative where it misses.
    pub fn margin(&self, value: f64, target: f64) -> f64 {
        match self.bound {
            Bound::Min(_) => value - target,
            Bound::Max(_) => target - value,
        }
    }

    pub fn limit(&self) -> f64 {
        match self.bound {
            Bound::Min(limit) | Bound::Max(limit) => limit,
        }
    }

    pub fn limit_text(&self) -> String {
        match self.bound {
            Bound::Min(limit) => format!("at least {limit} {}", self.unit),
            Bound::Max(limit) => format!("at most {limit} {}", self.unit),
        }
        .trim_end()
        .to_string()
    }
}

/// The binding rows of the limits file with the project's own vbc and tail_budget rows, and the corners.
#[derive(Debug, Clone, PartialEq)]
pub struct Specification {
    pub corners: Vec<Corner>,
    pub rows: Vec<Row>,
    pub stretch: Vec<String>,
}

#[derive(Deserialize)]
struct LimitsFile {
    kit: String,
    corner: Vec<Corner>,
    #[serde(default)]
    spec: Vec<SpecFile>,
}

#[derive(Deserialize)]
struct SpecFile {
    name: String,
    figure: String,
    #[serde(default)]
    min: Option<f64>,
    #[serde(default)]
    max: Option<f64>,
    #[serde(default)]
    unit: Option<String>,
    #[serde(default)]
    stretch: bool,
    #[serde(default)]
    samples: Option<u32>,
}

/// Reads the locked limits, which signoff reads too. A binding row whose figure the search cannot judge,
/// or with a bound it cannot read, is refused, since skipping it would size against less than the
/// specification.
pub fn load(path: &Path) -> anyhow::Result<Specification> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read limits {}", path.display()))?;
    let file: LimitsFile = toml::from_str(&text).map_err(|error| anyhow!("{}: {}", path.display(), error.message().trim()))?;
    if file.kit != crate::record::KIT {
        bail!("{}: kit = \"{}\" is not {}, the only kit manvel knows", path.display(), file.kit, crate::record::KIT);
    }
    if file.corner.is_empty() {
        bail!("{}: no [[corner]]", path.display());
    }
    for corner in &file.corner {
        crate::model::op::header(corner, Path::new("")).with_context(|| path.display().to_string())?;
        if !(corner.vdd > 0.0 && corner.vdd.is_finite() && corner.temp.is_finite()) {
            bail!("{}: corner {} has vdd = {} and temp = {}", path.display(), corner.name, corner.vdd, corner.temp);
        }
    }

    let mut rows = Vec::new();
    let mut stretch = Vec::new();
    for spec in &file.spec {
        if spec.stretch {
            stretch.push(spec.name.clone());
            continue;
        }
        let figure = Figure::of(&spec.figure)
            .ok_or_else(|| anyhow!("{}: row {} judges {}, which the sizing search cannot predict or run", path.display(), spec.name, spec.figure))?;
        if spec.samples.is_some() {
            bail!("{}: row {} is over mismatch samples, which the sizing search does not run", path.display(), spec.name);
        }
        let bound = match (spec.min, spec.max) {
            (Some(min), None) if min.is_finite() => Bound::Min(min),
            (None, Some(max)) if max.is_finite() => Bound::Max(max),
            _ => bail!("{}: row {} needs one finite min or max", path.display(), spec.name),
        };
        rows.push(Row { name: spec.name.clone(), figure, bound, unit: spec.unit.clone().unwrap_or_default() });
    }
    if rows.is_empty() {
        bail!("{}: no binding [[spec]] row", path.display());
    }

    // OWN ROWS
    rows.push(Row { name: "vbc".to_string(), figure: Figure::Vbc, bound: Bound::Max(VBC_MAX_V), unit: "V".to_string() });
    rows.push(Row {
        name: "tail_budget".to_string(),
        figure: Figure::TailBudget,
        bound: Bound::Max(crate::record::TAIL_MAX_MA),
        unit: "mA".to_string(),
    });
    Ok(Specification { corners: file.corner, rows, stretch })
}
