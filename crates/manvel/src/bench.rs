use std::fmt;

// LOGIC LEVELS

/// The pairs of VIH and VIL at which the ac and dc benches drive D0 to D5: the port table's levels,
/// then the detector's 1.2 V output and its slow and fast supplies.
pub const LEVEL_PAIRS: [(f64, f64); 4] = [(0.9, 0.3), (1.2, 0.0), (1.08, 0.0), (1.32, 0.0)];

/// The decks print the levels as written, so a pair matches to well within the print's digits.
pub const LEVEL_TOLERANCE_V: f64 = 1e-6;

/// The index in LEVEL_PAIRS of a row's levels.
pub fn level_pair(vih: f64, vil: f64) -> Option<usize> {
    LEVEL_PAIRS
        .iter()
        .position(|&(high, low)| (vih - high).abs() <= LEVEL_TOLERANCE_V && (vil - low).abs() <= LEVEL_TOLERANCE_V)
}

pub fn levels_name(pair: usize) -> String {
    let (high, low) = LEVEL_PAIRS[pair];
    format!("VIH/VIL {high}/{low} V")
}

// ERRORS

#[derive(Debug, Clone, PartialEq)]
pub enum TableError {
    Empty,
    Header { found: String, expected: String },
    Garbled { line: usize, text: String, expected: String },
    NotFinite { line: usize, column: String, text: String },
    Levels { line: usize, vih: f64, vil: f64 },
    Repeated { line: usize, first: usize, what: String },
    Outside { line: usize, what: String, runs: String },
    Count { rows: usize, expected: usize, missing: Option<String> },
    Disagrees { what: String },
}

impl fmt::Display for TableError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            TableError::Empty => write!(f, "the table is empty"),
            TableError::Header { found, expected } => {
                write!(f, "line 1: `{found}` where the header `{expected}` was expected")
            }
            TableError::Garbled { line, text, expected } => {
                write!(f, "line {line}: `{text}` where {expected} was expected")
            }
            TableError::NotFinite { line, column, text } => {
                write!(f, "line {line}: {column} is `{text}`, which is not a finite number")
            }
            TableError::Levels { line, vih, vil } => {
                write!(f, "line {line}: VIH/VIL {vih}/{vil} V is not one of the benches' level pairs")
            }
            TableError::Repeated { line, first, what } => {
                write!(f, "line {line}: {what} again, first on line {first}")
            }
            TableError::Outside { line, what, runs } => {
                write!(f, "line {line}: {what} is not a run of this bench, which runs {runs}")
            }
            TableError::Count { rows, expected, missing } => {
                write!(f, "{rows} rows where {expected} were expected")?;
                match missing {
                    Some(what) => write!(f, ", and {what} is missing"),
                    None => Ok(()),
                }
            }
            TableError::Disagrees { what } => write!(f, "{what}"),
        }
    }
}

impl std::error::Error for TableError {}

// READING

/// One line of a table after its header, split at white space.
#[derive(Debug, Clone, PartialEq)]
pub struct Line<'a> {
    pub number: usize,
    pub text: &'a str,
    pub fields: Vec<&'a str>,
}

/// The lines of a table whose first line is `header`. Every line must have one field for each column
/// of the header, and a blank line is garbled too.
pub fn lines<'a>(text: &'a str, header: &[&str]) -> Result<Vec<Line<'a>>, TableError> {
    let mut raw = text.lines().enumerate();
    let expected = header.join(" ");
    let Some((_, first)) = raw.next() else {
        return Err(TableError::Empty);
    };
    if first.split_whitespace().collect::<Vec<_>>() != header {
        return Err(TableError::Header { found: first.trim().to_string(), expected });
    }

    let mut lines = Vec::new();
    for (index, line) in raw {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != header.len() {
            return Err(TableError::Garbled {
                line: index + 1,
                text: line.trim().to_string(),
                expected: format!("{} fields, `{expected}`", header.len()),
            });
        }
        lines.push(Line { number: index + 1, text: line.trim(), fields });
    }
    Ok(lines)
}

impl Line<'_> {
    /// The finite number in `column`.
    pub fn number(&self, column: usize, name: &str) -> Result<f64, TableError> {
        let word = self.fields[column];
        let value = word.parse::<f64>().map_err(|_| TableError::Garbled {
            line: self.number,
            text: self.text.to_string(),
            expected: format!("a number for {name}"),
        })?;
        if !value.is_finite() {
            return Err(TableError::NotFinite {
                line: self.number,
                column: name.to_string(),
                text: word.to_string(),
            });
        }
        Ok(value)
    }

    /// The whole number in `column`, from 0 to `last`.
    pub fn count(&self, column: usize, name: &str, last: u32) -> Result<u32, TableError> {
        self.fields[column]
            .parse::<u32>()
            .ok()
            .filter(|&value| value <= last)
            .ok_or_else(|| TableError::Garbled {
                line: self.number,
                text: self.text.to_string(),
                expected: format!("a whole number from 0 to {last} for {name}"),
            })
    }

    /// The index in LEVEL_PAIRS of the levels in the first two columns.
    pub fn level_pair(&self) -> Result<usize, TableError> {
        let vih = self.number(0, "VIH")?;
        let vil = self.number(1, "VIL")?;
        level_pair(vih, vil).ok_or(TableError::Levels { line: self.number, vih, vil })
    }
}
