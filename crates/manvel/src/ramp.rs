use std::collections::HashMap;
use std::path::Path;

use anyhow::Context;

use crate::bench::{self, levels_name, TableError};

pub const TABLE: &str = "ramp.txt";
pub const HEADER: [&str; 7] = ["vih_v", "vil_v", "code", "coupling_pf", "vce_v", "input_vce_v", "mos_v"];

// RUNS

/// The level pairs of the ramp, as indices in LEVEL_PAIRS: the port table's VIH/VIL, where off switches
/// leak most, and the detector's highest gate level.
pub const PAIRS: [usize; 2] = [0, 3];

/// Code 0 is no line high, code 5 is D5 alone high.
pub const CODES: [u32; 2] = [0, 5];

/// The smallest and the largest input coupling capacitor of the port table.
pub const COUPLINGS_PF: [f64; 2] = [10.0, 22.0];
pub const SMALL: usize = 0;
pub const LARGE: usize = 1;

/// The deck prints the capacitor as it sets it, so a value matches to well within the print's digits.
pub const COUPLING_TOLERANCE_PF: f64 = 1e-6;

/// The highest code of the DAC, past which a code is garbled rather than a run the bench lacks.
pub const LAST_CODE: u32 = 5;

pub fn runs() -> usize {
    PAIRS.len() * CODES.len() * COUPLINGS_PF.len()
}

pub fn run_name(pair: usize, code: u32, coupling: usize) -> String {
    format!("code {code} at {} with {} pF", levels_name(pair), COUPLINGS_PF[coupling])
}

// TABLE

/// One transient run of the ramp bench, with the largest values over the whole run.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub line: usize,
    pub pair: usize,
    pub code: u32,
    pub coupling: usize,
    pub vce_v: f64,
    pub input_vce_v: f64,
    pub mos_v: f64,
}

/// Reads ramp.txt: one row for each run of the bench, in any order, and no other row.
pub fn read_table(text: &str) -> Result<Vec<Row>, TableError> {
    let mut rows = Vec::new();
    let mut seen: HashMap<(usize, u32, usize), usize> = HashMap::new();
    for line in bench::lines(text, &HEADER)? {
        let vih = line.number(0, "VIH")?;
        let vil = line.number(1, "VIL")?;
        let pair = bench::level_pair(vih, vil).filter(|pair| PAIRS.contains(pair)).ok_or_else(|| {
            let pairs: Vec<String> = PAIRS.iter().map(|&pair| levels_name(pair)).collect();
            TableError::Outside { line: line.number, what: format!("VIH/VIL {vih}/{vil} V"), runs: pairs.join(" and ") }
        })?;

        let code = line.count(2, "the code", LAST_CODE)?;
        if !CODES.contains(&code) {
            return Err(TableError::Outside {
                line: line.number,
                what: format!("code {code}"),
                runs: format!("codes {} and {}", CODES[0], CODES[1]),
            });
        }

        let picofarad = line.number(3, "coupling_pf")?;
        let coupling = COUPLINGS_PF
            .iter()
            .position(|&value| (picofarad - value).abs() <= COUPLING_TOLERANCE_PF)
            .ok_or_else(|| TableError::Outside {
                line: line.number,
                what: format!("{picofarad} pF of input coupling"),
                runs: format!("{} pF and {} pF", COUPLINGS_PF[SMALL], COUPLINGS_PF[LARGE]),
            })?;

        let row = Row {
            line: line.number,
            pair,
            code,
            coupling,
            vce_v: line.number(4, "vce_v")?,
            input_vce_v: line.number(5, "input_vce_v")?,
            mos_v: line.number(6, "mos_v")?,
        };
        if let Some(&first) = seen.get(&(pair, code, coupling)) {
            return Err(TableError::Repeated { line: line.number, first, what: run_name(pair, code, coupling) });
        }
        seen.insert((pair, code, coupling), line.number);
        rows.push(row);
    }

    let expected = runs();
    if rows.len() != expected {
        let missing = PAIRS
            .iter()
            .flat_map(|&pair| CODES.iter().map(move |&code| (pair, code)))
            .flat_map(|(pair, code)| (0..COUPLINGS_PF.len()).map(move |coupling| (pair, code, coupling)))
            .find(|key| !seen.contains_key(key))
            .map(|(pair, code, coupling)| run_name(pair, code, coupling));
        return Err(TableError::Count { rows: rows.len(), expected, missing });
    }
    Ok(rows)
}

// FIGURES

/// A worst value of the table with the run it comes from.
#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub value: f64,
    pub pair: usize,
    pub code: u32,
    pub coupling: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub vce_v: Worst,
    pub mos_v: Worst,
    pub input_vce_small_v: Worst,
    pub input_vce_large_v: Worst,
}

/// The largest of `value` over `rows`. On a tie the first row read is kept.
pub fn largest<'a>(rows: impl IntoIterator<Item = &'a Row>, value: impl Fn(&Row) -> f64) -> Option<Worst> {
    let mut best: Option<Worst> = None;
    for row in rows {
        let candidate = value(row);
        if best.as_ref().is_none_or(|best| candidate > best.value) {
            best = Some(Worst { value: candidate, pair: row.pair, code: row.code, coupling: row.coupling });
        }
    }
    best
}

pub fn figures(rows: &[Row]) -> Result<Figures, TableError> {
    let lacking = |what: &str| TableError::Disagrees { what: format!("{TABLE} has no row {what}") };
    let with = |coupling: usize| {
        largest(rows.iter().filter(|row| row.coupling == coupling), |row| row.input_vce_v)
            .ok_or_else(|| lacking(&format!("with {} pF", COUPLINGS_PF[coupling])))
    };
    Ok(Figures {
        vce_v: largest(rows, |row| row.vce_v).ok_or_else(|| lacking("at all"))?,
        mos_v: largest(rows, |row| row.mos_v).ok_or_else(|| lacking("at all"))?,
        input_vce_small_v: with(SMALL)?,
        input_vce_large_v: with(LARGE)?,
    })
}

/// Reads ramp.txt from a run folder of the ramp bench.
pub fn read_folder(folder: &Path) -> anyhow::Result<Figures> {
    let path = folder.join(TABLE);
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let rows = read_table(&text).with_context(|| format!("{}", path.display()))?;
    Ok(figures(&rows)?)
}

impl Figures {
    /// The figures as signoff reads them, in the order printed.
    pub fn printed(&self) -> Vec<(String, f64)> {
        vec![
            ("vce_v".to_string(), self.vce_v.value),
            ("mos_v".to_string(), self.mos_v.value),
            ("input_vce_small_v".to_string(), self.input_vce_small_v.value),
            ("input_vce_large_v".to_string(), self.input_vce_large_v.value),
        ]
    }

    /// Where each worst sits, for stderr.
    pub fn notes(&self) -> Vec<String> {
        let at = |worst: &Worst| run_name(worst.pair, worst.code, worst.coupling);
        let with = |worst: &Worst| {
            format!(
                "largest input pair VCE with {} pF at code {} at {}",
                COUPLINGS_PF[worst.coupling],
                worst.code,
                levels_name(worst.pair)
            )
        };
        vec![
            format!("largest VCE at {}", at(&self.vce_v)),
            format!("largest MOS terminal voltage at {}", at(&self.mos_v)),
            with(&self.input_vce_small_v),
            with(&self.input_vce_large_v),
        ]
    }
}
