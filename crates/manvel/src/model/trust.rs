use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, Context};

use crate::model::op::{self, Corner, CODES, LEVELS};
use crate::model::predict::Row;
use crate::record::Record;

// BANDS

pub const GAIN_BAND_DB: f64 = 1.0;
pub const IIP3_BAND_DB: f64 = 2.0;
pub const REQUIRED_CODES: usize = 5;

// FILES

/// The twotone bench, whose circuit, transient and read-out each trust run repeats at one code.
pub const TWOTONE_DECK: &str = "benches/vga/twotone.sp";
pub const SPECTRUM_SCRIPT: &str = "benches/spectrum.py";

pub const OP_FILE: &str = "op.toml";
pub const RECORD_FILE: &str = "twotone.txt";
pub const SPECTRUM_FILE: &str = "spectrum.txt";

pub fn code_folder(out: &Path, code: u32) -> PathBuf {
    out.join(format!("code{code}"))
}

// COMPARISON

/// The two-tone figures that benches/spectrum.py reads from one run.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Measured {
    pub gain_db: f64,
    pub iip3_dbm: f64,
    pub floor_margin_db: f64,
}

/// One code's prediction beside its two-tone transient. The model's figures are those under the bench's
/// two tones, and the C_BC = 0 IIP3 is printed beside them.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Comparison {
    pub code: u32,
    pub model_gain_db: f64,
    pub bench_gain_db: f64,
    pub model_iip3_dbm: f64,
    pub open_iip3_dbm: f64,
    pub bench_iip3_dbm: f64,
}

impl Comparison {
    pub fn gain_error_db(&self) -> f64 {
        self.model_gain_db - self.bench_gain_db
    }

    pub fn iip3_error_db(&self) -> f64 {
        self.model_iip3_dbm - self.bench_iip3_dbm
    }

    pub fn within(&self) -> bool {
        self.gain_error_db().abs() <= GAIN_BAND_DB && self.iip3_error_db().abs() <= IIP3_BAND_DB
    }

    /// How far the code's error lies beyond the band that it misses by more, negative when it is within
    /// both. Under a fault this is the fault's catch margin at the code.
    pub fn beyond_band_db(&self) -> f64 {
        (self.gain_error_db().abs() - GAIN_BAND_DB).max(self.iip3_error_db().abs() - IIP3_BAND_DB)
    }
}

/// Every code from 0 to 5 needs both a prediction and a measurement.
pub fn compare(rows: &[Row], measured: &BTreeMap<u32, Measured>) -> anyhow::Result<Vec<Comparison>> {
    (0..CODES)
        .map(|code| {
            let row = rows.iter().find(|row| row.code == code).ok_or_else(|| anyhow!("no prediction at code {code}"))?;
            let bench = measured.get(&code).ok_or_else(|| anyhow!("no two-tone measurement at code {code}"))?;
            Ok(Comparison {
                code,
                model_gain_db: row.prediction.full.two_tone_gain_db,
                bench_gain_db: bench.gain_db,
                model_iip3_dbm: row.prediction.full.iip3_dbm,
                open_iip3_dbm: row.prediction.without_feedback.iip3_dbm,
                bench_iip3_dbm: bench.iip3_dbm,
            })
        })
        .collect()
}

pub fn count(comparisons: &[Comparison]) -> usize {
    comparisons.iter().filter(|comparison| comparison.within()).count()
}

/// The line for each code outside a band, whatever the count.
pub fn misses(comparisons: &[Comparison]) -> Vec<String> {
    comparisons
        .iter()
        .filter(|comparison| !comparison.within())
        .map(|c| {
            format!(
                "code {} is outside the bands by {:.2} dB: gain {:+.2} dB against {GAIN_BAND_DB} dB, IIP3 {:+.2} dB against {IIP3_BAND_DB} dB",
                c.code,
                c.beyond_band_db(),
                c.gain_error_db(),
                c.iip3_error_db()
            )
        })
        .collect()
}

/// The line that a count below five fails with.
pub fn shortfall(comparisons: &[Comparison]) -> Option<String> {
    let within = count(comparisons);
    (within < REQUIRED_CODES).then(|| {
        format!("{within} of {} codes within both bands, at least {REQUIRED_CODES} are needed", comparisons.len())
    })
}

pub fn table(comparisons: &[Comparison]) -> String {
    let mut text = String::from(
        "| code | two-tone gain, model | bench | difference | IIP3, model | IIP3, C_BC = 0 | bench | difference | beyond band | within |\n",
    );
    text.push_str("|---|---|---|---|---|---|---|---|---|---|\n");
    for c in comparisons {
        writeln!(
            text,
            "| {} | {:.2} dB | {:.2} dB | {:+.2} dB | {:.2} dBm | {:.2} dBm | {:.2} dBm | {:+.2} dB | {:+.2} dB | {} |",
            c.code,
            c.model_gain_db,
            c.bench_gain_db,
            c.gain_error_db(),
            c.model_iip3_dbm,
            c.open_iip3_dbm,
            c.bench_iip3_dbm,
            c.iip3_error_db(),
            c.beyond_band_db(),
            if c.within() { "yes" } else { "no" }
        )
        .unwrap();
    }
    text
}

/// The figures for signoff's trust bench. iip3_dbm and gain_db are those of code 5, the run that the
/// trust bench takes over from the twotone bench.
pub fn figures(comparisons: &[Comparison]) -> Vec<(String, f64)> {
    let mut figures = vec![("codes".to_string(), count(comparisons) as f64)];
    for c in comparisons {
        figures.push((format!("code{}_gain_db", c.code), c.bench_gain_db));
        figures.push((format!("code{}_iip3_dbm", c.code), c.bench_iip3_dbm));
        figures.push((format!("code{}_gain_error_db", c.code), c.gain_error_db()));
        figures.push((format!("code{}_iip3_error_db", c.code), c.iip3_error_db()));
        figures.push((format!("code{}_beyond_band_db", c.code), c.beyond_band_db()));
    }
    if let Some(last) = comparisons.iter().find(|c| c.code == CODES - 1) {
        figures.push(("gain_db".to_string(), last.bench_gain_db));
        figures.push(("iip3_dbm".to_string(), last.bench_iip3_dbm));
    }
    figures
}

// TRANSIENT DECK

/// The twotone bench's deck cut into what each trust run repeats: the circuit above .control, and the
/// control lines from its tran line up to its wrdata line, which make the record's vectors.
pub struct Twotone {
    pub circuit: String,
    pub transient: Vec<String>,
}

pub fn twotone(deck: &str) -> anyhow::Result<Twotone> {
    let lines: Vec<&str> = deck.lines().collect();
    let control = lines
        .iter()
        .position(|line| line.trim().eq_ignore_ascii_case(".control"))
        .ok_or_else(|| anyhow!("the twotone deck has no .control line"))?;
    if control == 0 {
        bail!("the twotone deck has no title line");
    }
    let circuit = lines[1..control].iter().map(|line| format!("{line}\n")).collect::<String>();
    if !circuit.lines().any(|line| line.trim_start().to_lowercase().starts_with("xdut ")) {
        bail!("the twotone deck has no xdut line above .control");
    }

    let starts = |line: &&str, word: &str| line.trim_start().starts_with(word);
    let trans: Vec<usize> = (control..lines.len()).filter(|&index| starts(&lines[index], "tran ")).collect();
    let [tran] = trans[..] else {
        bail!("the twotone deck has {} tran lines, and one is expected", trans.len());
    };
    let wrdata = (tran..lines.len())
        .find(|&index| starts(&lines[index], "wrdata "))
        .ok_or_else(|| anyhow!("the twotone deck has no wrdata line after its tran line"))?;
    let transient: Vec<String> = lines[tran..wrdata]
        .iter()
        .map(|line| line.trim().to_string())
        .filter(|line| !line.is_empty() && !line.starts_with('*'))
        .collect();
    for vector in ["let vout", "let vemf"] {
        if !transient.iter().any(|line| line.starts_with(vector)) {
            bail!("the twotone deck makes no `{vector}` between its tran and wrdata lines");
        }
    }
    Ok(Twotone { circuit, transient })
}

/// One code at the detector's levels, Dk alone high, through the twotone bench's circuit and transient.
pub fn transient_deck(twotone: &Twotone, header: &str, code: u32) -> String {
    let (high, low) = LEVELS;
    let mut deck = format!("manvel trust, code {code} at {high}/{low} V\n");
    deck.push_str(header);
    deck.push_str(".include cells.spice\n");
    deck.push_str(&twotone.circuit);
    deck.push_str(".control\n* ngspice runs two OpenMP threads unless told.\nset num_threads=1\n");
    for line in 0..CODES {
        writeln!(deck, "alter vd{line} dc = {}", if line == code { high } else { low }).unwrap();
    }
    for line in &twotone.transient {
        writeln!(deck, "{line}").unwrap();
    }
    writeln!(deck, "set wr_singlescale\nset wr_vecnames\noption numdgt=12\nwrdata {RECORD_FILE} vout vemf").unwrap();
    deck.push_str(".endc\n\n.end\n");
    deck
}

// SPECTRUM

/// benches/spectrum.py on one record, whose output is kept beside it. A failed read fails with the
/// script's own reason.
pub fn spectrum(script: &Path, record: &Path) -> anyhow::Result<Measured> {
    let output = Command::new("python3").arg(script).arg(record).output().context("cannot run python3")?;
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    if !output.status.success() {
        let reason = stdout.lines().last().unwrap_or("").trim().to_string();
        let stderr = String::from_utf8_lossy(&output.stderr);
        bail!("{} on {} failed ({}): {reason}{}", script.display(), record.display(), output.status, stderr.trim());
    }
    let path = record.with_file_name(SPECTRUM_FILE);
    std::fs::write(&path, &stdout).with_context(|| format!("cannot write {}", path.display()))?;
    read_spectrum(&path)
}

pub fn read_spectrum(path: &Path) -> anyhow::Result<Measured> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read spectrum {}", path.display()))?;
    let values = spice::read_values(&text).map_err(|error| anyhow!("{}: {error}", path.display()))?;
    let value = |name: &str| -> anyhow::Result<f64> {
        let found: Vec<f64> = values.iter().filter(|(seen, _)| seen == name).map(|(_, value)| *value).collect();
        match found[..] {
            [value] => Ok(value),
            [] => bail!("{}: no {name}", path.display()),
            _ => bail!("{}: {name} {} times", path.display(), found.len()),
        }
    };
    Ok(Measured { gain_db: value("gain_db")?, iip3_dbm: value("iip3_dbm")?, floor_margin_db: value("floor_margin_db")? })
}

// RUNS

pub struct Setup<'a> {
    pub design: &'a Path,
    pub record: &'a Record,
    pub cells: &'a str,
    pub source: &'a str,
    pub header: &'a str,
    pub corner: &'a Corner,
    pub pdk_root: &'a Path,
    pub out: &'a Path,
    pub jobs: usize,
}

/// The op file takes its corner, temperature and supply from the limits file, so a header that simulates
/// other libraries, another `.temp` or another `vdd`, such as one of signoff's `at` points, is refused
/// rather than predicted under the wrong name.
pub fn check_header(header: &str, corner: &Corner, pdk_root: &Path) -> anyhow::Result<()> {
    let lines: Vec<&str> = header.lines().map(str::trim).collect();
    for library in op::header(corner, pdk_root)?.lines().filter(|line| line.starts_with(".lib ")) {
        if !lines.contains(&library) {
            bail!("the header lacks `{library}` of corner {}", corner.name);
        }
    }

    let mut temperature = None;
    let mut supply = None;
    for line in &lines {
        let words: Vec<String> = line.to_lowercase().split_whitespace().map(str::to_string).collect();
        match words.first().map(String::as_str) {
            Some(".temp") => temperature = Some(number(&words[1..].join(" "), line)?),
            Some(".param") => {
                if let Some(value) = words[1..].join("").strip_prefix("vdd=") {
                    supply = Some(number(value, line)?);
                }
            }
            _ => {}
        }
    }
    for (name, found, expected) in [(".temp", temperature, corner.temp), ("vdd", supply, corner.vdd)] {
        match found {
            Some(value) if (value - expected).abs() <= 1e-9 => {}
            Some(value) => bail!("the header sets {name} to {value}, and corner {} has {expected}", corner.name),
            None => bail!("the header sets no {name}"),
        }
    }
    Ok(())
}

fn number(text: &str, line: &str) -> anyhow::Result<f64> {
    text.trim().parse().map_err(|_| anyhow!("the header line `{line}` holds no number"))
}

enum Job {
    Op,
    Code(u32),
}

/// The op run and the six transients, each in its own folder under `out`, on `jobs` workers. Every job
/// runs even after one fails, and the first failure in job order is returned.
pub fn simulate(setup: &Setup) -> anyhow::Result<()> {
    check_header(setup.header, setup.corner, setup.pdk_root)?;
    let twotone = twotone(&read(Path::new(TWOTONE_DECK))?).with_context(|| TWOTONE_DECK.to_string())?;
    let probes = op::probes(setup.cells).with_context(|| format!("netlist {}", setup.source))?;
    std::fs::create_dir_all(setup.out).with_context(|| format!("cannot make {}", setup.out.display()))?;

    let jobs: Vec<Job> = std::iter::once(Job::Op).chain((0..CODES).map(Job::Code)).collect();
    let results = crate::jobs::each(&jobs, setup.jobs, |job| match job {
        Job::Op => run_op(setup, &probes),
        Job::Code(code) => run_code(setup, &twotone, *code),
    });
    for result in results {
        result?;
    }
    Ok(())
}

fn run_op(setup: &Setup, probes: &op::Probes) -> anyhow::Result<()> {
    let deck = op::deck(setup.header, setup.record, probes);
    let text = op::run(&setup.out.join("op"), &deck, setup.cells, setup.pdk_root)?;
    let file = op::collect(&op::values(&text)?, probes, setup.corner, setup.design, setup.source)?;
    op::write(&setup.out.join(OP_FILE), &file, setup.design)
}

fn run_code(setup: &Setup, twotone: &Twotone, code: u32) -> anyhow::Result<()> {
    let folder = code_folder(setup.out, code);
    let deck = transient_deck(twotone, setup.header, code);
    op::ngspice(&folder, "twotone", &deck, setup.cells, setup.pdk_root).with_context(|| format!("code {code}"))?;
    spectrum(Path::new(SPECTRUM_SCRIPT), &folder.join(RECORD_FILE)).with_context(|| format!("code {code}"))?;
    Ok(())
}

/// The comparison from what a run left under `out`: its op file, which must be of `design`, and the
/// spectrum of each code.
pub fn evaluate(out: &Path, design: &Path) -> anyhow::Result<(op::OpFile, Vec<Comparison>)> {
    let point = op::load(&out.join(OP_FILE), design)?;
    let rows = crate::model::predict::rows(&point)?;
    let mut measured = BTreeMap::new();
    for code in 0..CODES {
        measured.insert(code, read_spectrum(&code_folder(out, code).join(SPECTRUM_FILE)).with_context(|| format!("code {code}"))?);
    }
    let comparisons = compare(&rows, &measured)?;
    Ok((point, comparisons))
}

fn read(path: &Path) -> anyhow::Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))
}
