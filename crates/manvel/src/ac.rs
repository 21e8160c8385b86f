use std::collections::HashMap;
use std::path::Path;

use anyhow::Context;

use crate::bench::{self, levels_name, TableError, LEVEL_PAIRS};

pub const GAIN: &str = "gain.txt";
pub const SWEEP: &str = "sweep.txt";
pub const GAIN_HEADER: [&str; 4] = ["vih_v", "vil_v", "code", "gain_db"];
pub const SWEEP_HEADER: [&str; 4] = ["vih_v", "vil_v", "frequency_hz", "gain_db"];

pub const CODES: usize = 6;
pub const REFERENCE_HZ: f64 = 2.4e9;
pub const DROP_DB: f64 = 3.0;

/// ngspice prints six digits, so the first point of the sweep reads back as 2.4 GHz to within this share.
pub const REFERENCE_TOLERANCE: f64 = 1e-5;

/// The sweep's first point and the code-5 row of its pair are one operating point at one frequency,
/// so they agree to the six digits printed. A larger difference means the sweep ran at another code.
pub const SAME_GAIN_DB: f64 = 1e-3;

// TABLES

#[derive(Debug, Clone, PartialEq)]
pub struct GainRow {
    pub line: usize,
    pub pair: usize,
    pub code: usize,
    pub gain_db: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub line: usize,
    pub pair: usize,
    pub hertz: f64,
    pub gain_db: f64,
}

/// Reads gain.txt: one row for each code at each level pair, in any order, and no other row.
pub fn read_gains(text: &str) -> Result<Vec<GainRow>, TableError> {
    let name = |pair: usize, code: usize| format!("code {code} at {}", levels_name(pair));
    let mut rows = Vec::new();
    let mut seen: HashMap<(usize, usize), usize> = HashMap::new();
    for line in bench::lines(text, &GAIN_HEADER)? {
        let pair = line.level_pair()?;
        let code = line.count(2, "the code", CODES as u32 - 1)? as usize;
        let gain_db = line.number(3, "gain_db")?;
        if let Some(&first) = seen.get(&(pair, code)) {
            return Err(TableError::Repeated { line: line.number, first, what: name(pair, code) });
        }
        seen.insert((pair, code), line.number);
        rows.push(GainRow { line: line.number, pair, code, gain_db });
    }

    let expected = LEVEL_PAIRS.len() * CODES;
    if rows.len() != expected {
        let missing = (0..LEVEL_PAIRS.len())
            .flat_map(|pair| (0..CODES).map(move |code| (pair, code)))
            .find(|key| !seen.contains_key(key))
            .map(|(pair, code)| name(pair, code));
        return Err(TableError::Count { rows: rows.len(), expected, missing });
    }
    Ok(rows)
}

/// Reads sweep.txt: for each level pair, at least two points in rising frequency from 2.4 GHz.
pub fn read_sweep(text: &str) -> Result<Vec<Point>, TableError> {
    let mut points: Vec<Point> = Vec::new();
    for line in bench::lines(text, &SWEEP_HEADER)? {
        let pair = line.level_pair()?;
        let hertz = line.number(2, "frequency_hz")?;
        let gain_db = line.number(3, "gain_db")?;
        let before = points.iter().rev().find(|point| point.pair == pair);
        match before {
            None if (hertz / REFERENCE_HZ - 1.0).abs() > REFERENCE_TOLERANCE => {
                return Err(TableError::Garbled {
                    line: line.number,
                    text: line.text.to_string(),
                    expected: format!("the sweep at {} to start at {REFERENCE_HZ} Hz", levels_name(pair)),
                });
            }
            Some(before) if hertz <= before.hertz => {
                return Err(TableError::Garbled {
                    line: line.number,
                    text: line.text.to_string(),
                    expected: format!("a frequency above {} Hz of line {}", before.hertz, before.line),
                });
            }
            _ => {}
        }
        points.push(Point { line: line.number, pair, hertz, gain_db });
    }

    for pair in 0..LEVEL_PAIRS.len() {
        let count = points.iter().filter(|point| point.pair == pair).count();
        if count < 2 {
            return Err(TableError::Disagrees {
                what: format!("the sweep at {} has {count} points, and at least two are needed", levels_name(pair)),
            });
        }
    }
    Ok(points)
}

// BANDWIDTH

#[derive(Debug, Clone, PartialEq)]
pub struct Bandwidth {
    pub hertz: f64,
    /// The sweep ended before the gain fell by 3 dB, and `hertz` is its last frequency.
    pub lower_bound: bool,
}

/// The first frequency where the gain is DROP_DB below that of the first point, linear in dB over the
/// logarithm of frequency between the two points that bracket it. `points` is one pair's sweep.
pub fn bandwidth(points: &[Point]) -> Bandwidth {
    let target = points[0].gain_db - DROP_DB;
    for window in points.windows(2) {
        let (before, after) = (&window[0], &window[1]);
        if after.gain_db <= target {
            let share = (before.gain_db - target) / (before.gain_db - after.gain_db);
            let hertz = (before.hertz.ln() + share * (after.hertz.ln() - before.hertz.ln())).exp();
            return Bandwidth { hertz, lower_bound: false };
        }
    }
    Bandwidth { hertz: points[points.len() - 1].hertz, lower_bound: true }
}

// FIGURES

/// A worst value and the level pair, and for a step the lower code, where it sits.
#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub value: f64,
    pub pair: usize,
    pub code: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub gain_db: Worst,
    pub range_db: Worst,
    pub step_db: Worst,
    pub bw_ghz: Worst,
    pub bw_lower_bound: bool,
    /// The gain of each code at the pair of the worst gain_db.
    pub gains_db: Vec<f64>,
    pub bandwidths: Vec<Bandwidth>,
}

/// The smallest of `candidates`. On a tie the first is kept, and the callers go through the pairs in
/// the order of LEVEL_PAIRS, so the pick does not depend on the order of the table's rows.
pub fn smallest(candidates: impl IntoIterator<Item = Worst>) -> Option<Worst> {
    let mut best: Option<Worst> = None;
    for candidate in candidates {
        if best.as_ref().is_none_or(|best| candidate.value < best.value) {
            best = Some(candidate);
        }
    }
    best
}

pub fn figures(rows: &[GainRow], points: &[Point]) -> Result<Figures, TableError> {
    let pairs = LEVEL_PAIRS.len();
    let mut gains = vec![vec![f64::NAN; CODES]; pairs];
    for row in rows {
        gains[row.pair][row.code] = row.gain_db;
    }
    if let Some(pair) = gains.iter().position(|codes| codes.iter().any(|gain| gain.is_nan())) {
        return Err(TableError::Disagrees { what: format!("the gain table lacks a code at {}", levels_name(pair)) });
    }

    let mut bandwidths = Vec::new();
    for (pair, codes) in gains.iter().enumerate() {
        let sweep: Vec<Point> = points.iter().filter(|point| point.pair == pair).cloned().collect();
        if sweep.len() < 2 {
            return Err(TableError::Disagrees {
                what: format!("the sweep at {} has {} points, and at least two are needed", levels_name(pair), sweep.len()),
            });
        }
        if (sweep[0].gain_db - codes[CODES - 1]).abs() > SAME_GAIN_DB {
            return Err(TableError::Disagrees {
                what: format!(
                    "the sweep at {} starts at {} dB and code {} there is {} dB, so the sweep ran at another code",
                    levels_name(pair),
                    sweep[0].gain_db,
                    CODES - 1,
                    codes[CODES - 1]
                ),
            });
        }
        bandwidths.push(bandwidth(&sweep));
    }

    let top = CODES - 1;
    let gain_db = smallest((0..pairs).map(|pair| Worst { value: gains[pair][top], pair, code: top }));
    let range_db = smallest((0..pairs).map(|pair| Worst { value: gains[pair][top] - gains[pair][0], pair, code: 0 }));
    let step_db = smallest(
        (0..pairs).flat_map(|pair| (0..top).map(move |code| (pair, code))).map(|(pair, code)| Worst {
            value: gains[pair][code + 1] - gains[pair][code],
            pair,
            code,
        }),
    );
    let bw_ghz = smallest((0..pairs).map(|pair| Worst { value: bandwidths[pair].hertz / 1e9, pair, code: top }));
    let (Some(gain_db), Some(range_db), Some(step_db), Some(bw_ghz)) = (gain_db, range_db, step_db, bw_ghz) else {
        unreachable!("every figure has four level pairs to choose from");
    };

    Ok(Figures {
        gains_db: gains[gain_db.pair].clone(),
        bw_lower_bound: bandwidths[bw_ghz.pair].lower_bound,
        gain_db,
        range_db,
        step_db,
        bw_ghz,
        bandwidths,
    })
}

/// Reads gain.txt and sweep.txt from a run folder of the ac bench.
pub fn read_folder(folder: &Path) -> anyhow::Result<Figures> {
    let read = |name: &str| {
        let path = folder.join(name);
        std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))
    };
    let rows = read_gains(&read(GAIN)?).with_context(|| format!("{}", folder.join(GAIN).display()))?;
    let points = read_sweep(&read(SWEEP)?).with_context(|| format!("{}", folder.join(SWEEP).display()))?;
    Ok(figures(&rows, &points)?)
}

impl Figures {
    /// The figures as signoff reads them, in the order printed.
    pub fn printed(&self) -> Vec<(String, f64)> {
        let mut figures = vec![
            ("gain_db".to_string(), self.gain_db.value),
            ("range_db".to_string(), self.range_db.value),
            ("step_db".to_string(), self.step_db.value),
            ("bw_ghz".to_string(), self.bw_ghz.value),
        ];
        for (code, gain) in self.gains_db.iter().enumerate() {
            figures.push((format!("gain{code}_db"), *gain));
        }
        figures
    }

    /// Where each worst sits, and every sweep that ended too soon, for stderr.
    pub fn notes(&self) -> Vec<String> {
        let mut notes = vec![
            format!("smallest code-5 gain at {}, and gain0_db to gain5_db are there", levels_name(self.gain_db.pair)),
            format!("smallest range at {}", levels_name(self.range_db.pair)),
            format!(
                "smallest step from code {} to code {} at {}",
                self.step_db.code,
                self.step_db.code + 1,
                levels_name(self.step_db.pair)
            ),
            format!("smallest bandwidth at {}", levels_name(self.bw_ghz.pair)),
        ];
        for (pair, bandwidth) in self.bandwidths.iter().enumerate() {
            if bandwidth.lower_bound {
                notes.push(format!(
                    "the code-5 sweep at {} ends at {} GHz before the gain falls by {DROP_DB} dB, so that frequency is a lower bound of the bandwidth",
                    levels_name(pair),
                    bandwidth.hertz / 1e9
                ));
            }
        }
        notes
    }
}
