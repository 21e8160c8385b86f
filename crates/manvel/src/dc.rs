use std::collections::HashMap;
use std::path::Path;

use anyhow::Context;

use crate::bench::{self, levels_name, TableError, LEVEL_PAIRS};
use crate::show::{self, Largest, Step};

pub const TABLE: &str = "table.txt";
pub const SHOW: &str = "vbc.txt";
pub const HEADER: [&str; 7] = ["vih_v", "vil_v", "word", "idd_ma", "vce_v", "mos_v", "tail_ma"];

/// Words of D0 to D5, bit k driving Dk.
pub const WORDS: u32 = 64;
pub const CODES: usize = 6;

// TABLE

/// One operating point of the dc bench.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub line: usize,
    pub pair: usize,
    pub word: u32,
    pub idd_ma: f64,
    pub vce_v: f64,
    pub mos_v: f64,
    pub tail_ma: f64,
}

/// The word of code k, Dk alone hot.
pub fn one_hot(code: usize) -> u32 {
    1 << code
}

fn row_name(pair: usize, word: u32) -> String {
    format!("word {word} at {}", levels_name(pair))
}

/// Reads table.txt: one row for each word at each level pair, in any order, and no other row.
pub fn read_table(text: &str) -> Result<Vec<Row>, TableError> {
    let mut rows = Vec::new();
    let mut seen: HashMap<(usize, u32), usize> = HashMap::new();
    for line in bench::lines(text, &HEADER)? {
        let pair = line.level_pair()?;
        let word = line.count(2, "the word", WORDS - 1)?;
        let row = Row {
            line: line.number,
            pair,
            word,
            idd_ma: line.number(3, "idd_ma")?,
            vce_v: line.number(4, "vce_v")?,
            mos_v: line.number(5, "mos_v")?,
            tail_ma: line.number(6, "tail_ma")?,
        };
        if let Some(&first) = seen.get(&(pair, word)) {
            return Err(TableError::Repeated { line: line.number, first, what: row_name(pair, word) });
        }
        seen.insert((pair, word), line.number);
        rows.push(row);
    }

    let expected = LEVEL_PAIRS.len() * WORDS as usize;
    if rows.len() != expected {
        let missing = (0..LEVEL_PAIRS.len())
            .flat_map(|pair| (0..WORDS).map(move |word| (pair, word)))
            .find(|key| !seen.contains_key(key))
            .map(|(pair, word)| row_name(pair, word));
        return Err(TableError::Count { rows: rows.len(), expected, missing });
    }
    Ok(rows)
}

/// The steps of vbc.txt must be the rows of table.txt in the same order, each labelled
/// `word W vih H vil L`.
pub fn check_steps(rows: &[Row], steps: &[Step]) -> Result<(), TableError> {
    if steps.len() != rows.len() {
        return Err(TableError::Disagrees {
            what: format!("{SHOW} holds {} operating points and {TABLE} {} rows", steps.len(), rows.len()),
        });
    }
    for (row, step) in rows.iter().zip(steps) {
        let words: Vec<&str> = step.label.split_whitespace().collect();
        let same = match words.as_slice() {
            ["word", word, "vih", vih, "vil", vil] => {
                let levels = vih.parse::<f64>().ok().zip(vil.parse::<f64>().ok());
                word.parse::<u32>().ok() == Some(row.word)
                    && levels.and_then(|(vih, vil)| bench::level_pair(vih, vil)) == Some(row.pair)
            }
            _ => false,
        };
        if !same {
            return Err(TableError::Disagrees {
                what: format!(
                    "{SHOW} has the step `{}` where line {} of {TABLE} has {}",
                    step.label,
                    row.line,
                    row_name(row.pair, row.word)
                ),
            });
        }
    }
    Ok(())
}

// FIGURES

/// A worst value of the table with the row it comes from.
#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub value: f64,
    pub pair: usize,
    pub word: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub idd_ma: Worst,
    pub vce_v: Worst,
    pub mos_v: Worst,
    pub vbc_v: Largest,
    pub tail_ma: Worst,
    pub tails_ma: Vec<Worst>,
}

/// The largest of `value` over `rows`. On a tie the first row read is kept.
pub fn largest<'a>(rows: impl IntoIterator<Item = &'a Row>, value: impl Fn(&Row) -> f64) -> Option<Worst> {
    let mut best: Option<Worst> = None;
    for row in rows {
        let candidate = value(row);
        if best.as_ref().is_none_or(|best| candidate > best.value) {
            best = Some(Worst { value: candidate, pair: row.pair, word: row.word });
        }
    }
    best
}

pub fn figures(rows: &[Row], steps: &[Step]) -> Result<Figures, TableError> {
    check_steps(rows, steps)?;
    let lacking = |what: String| TableError::Disagrees { what: format!("{TABLE} has no row for {what}") };
    let vbc_v = show::largest(steps).ok_or_else(|| TableError::Disagrees {
        what: format!("{SHOW} holds no device values"),
    })?;

    let mut tails_ma = Vec::new();
    for code in 0..CODES {
        let word = one_hot(code);
        let tail = largest(rows.iter().filter(|row| row.word == word), |row| row.tail_ma);
        tails_ma.push(tail.ok_or_else(|| lacking(format!("word {word}")))?);
    }

    Ok(Figures {
        idd_ma: largest(rows, |row| row.idd_ma).ok_or_else(|| lacking("any word".to_string()))?,
        vce_v: largest(rows, |row| row.vce_v).ok_or_else(|| lacking("any word".to_string()))?,
        mos_v: largest(rows, |row| row.mos_v).ok_or_else(|| lacking("any word".to_string()))?,
        vbc_v,
        tail_ma: largest(rows, |row| row.tail_ma).ok_or_else(|| lacking("any word".to_string()))?,
        tails_ma,
    })
}

/// Reads table.txt and vbc.txt from a run folder of the dc bench.
pub fn read_folder(folder: &Path) -> anyhow::Result<Figures> {
    let read = |name: &str| {
        let path = folder.join(name);
        std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))
    };
    let table = read(TABLE)?;
    let rows = read_table(&table).with_context(|| format!("{}", folder.join(TABLE).display()))?;
    let steps = show::read(&read(SHOW)?, "VBIC", "vbc").with_context(|| format!("{}", folder.join(SHOW).display()))?;
    Ok(figures(&rows, &steps)?)
}

impl Figures {
    /// The figures as signoff reads them, in the order printed.
    pub fn printed(&self) -> Vec<(String, f64)> {
        let mut figures = vec![
            ("idd_ma".to_string(), self.idd_ma.value),
            ("vce_v".to_string(), self.vce_v.value),
            ("vbc_v".to_string(), self.vbc_v.value),
            ("mos_v".to_string(), self.mos_v.value),
            ("tail_ma".to_string(), self.tail_ma.value),
        ];
        for (code, tail) in self.tails_ma.iter().enumerate() {
            figures.push((format!("tail{code}_ma"), tail.value));
        }
        figures
    }

    /// Where each worst sits, for stderr.
    pub fn notes(&self) -> Vec<String> {
        let at = |worst: &Worst| row_name(worst.pair, worst.word);
        let mut notes = vec![
            format!("largest supply current at {}", at(&self.idd_ma)),
            format!("largest VCE at {}", at(&self.vce_v)),
            format!("largest vbc in {} at step {}", self.vbc_v.device, self.vbc_v.step),
            format!("largest MOS terminal voltage at {}", at(&self.mos_v)),
            format!("largest tail at {}", at(&self.tail_ma)),
        ];
        for (code, tail) in self.tails_ma.iter().enumerate() {
            notes.push(format!("largest tail of code {code} at {}", levels_name(tail.pair)));
        }
        notes
    }
}
