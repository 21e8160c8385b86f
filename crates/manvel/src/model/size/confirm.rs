use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, Context};

use super::spec::{Figure, Specification};
use crate::model::op::CODES;
use crate::record::Record;

/// The signoff configuration whose benches confirm a candidate on its schematic.
pub const CONFIG: &str = "benches/vga/sizing.toml";
pub const BENCHES: [&str; 4] = ["ac", "dc", "twotone", "ramp"];

/// What the schematic runs of one record printed, by corner and then by `bench.figure`.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Schematic {
    pub figures: BTreeMap<String, BTreeMap<String, f64>>,
}

impl Schematic {
    pub fn value(&self, corner: &str, figure: Figure) -> anyhow::Result<f64> {
        let (bench, name) = figure.bench();
        self.get(corner, &format!("{bench}.{name}"))
    }

    pub fn get(&self, corner: &str, key: &str) -> anyhow::Result<f64> {
        self.figures
            .get(corner)
            .and_then(|figures| figures.get(key))
            .copied()
            .ok_or_else(|| anyhow!("the schematic runs at {corner} printed no {key}"))
    }

    /// The small-signal gain of each code from the ac bench, at the level pair of the worst code-5 gain.
    pub fn gains(&self, corner: &str) -> anyhow::Result<Vec<f64>> {
        (0..CODES).map(|code| self.get(corner, &format!("ac.gain{code}_db"))).collect()
    }
}

/// The figures of the line that `signoff sim` prints for a bench at a corner, `BENCH CORNER: a=1, b=2`.
/// Every figure must read as a finite number, and the line must come once.
pub fn read_line(text: &str, bench: &str, corner: &str) -> anyhow::Result<BTreeMap<String, f64>> {
    let prefix = format!("{bench} {corner}: ");
    let lines: Vec<&str> = text.lines().filter(|line| line.starts_with(&prefix)).collect();
    let [line] = lines[..] else {
        bail!("signoff sim printed {} lines of `{prefix}` where one was expected", lines.len());
    };
    let mut figures = BTreeMap::new();
    for pair in line[prefix.len()..].split(", ") {
        let (name, value) = pair.split_once('=').ok_or_else(|| anyhow!("`{pair}` in `{line}` is not name=value"))?;
        let number: f64 = value.trim().parse().map_err(|_| anyhow!("`{pair}` in `{line}` holds no number"))?;
        if !number.is_finite() {
            bail!("`{pair}` in `{line}` is not finite");
        }
        if figures.insert(format!("{bench}.{}", name.trim()), number).is_some() {
            bail!("`{line}` prints {name} twice");
        }
    }
    Ok(figures)
}

/// A record's folder: the record as written, its netlists and the runs of each bench at each corner.
pub struct Job {
    pub folder: PathBuf,
    pub record: Record,
    pub heading: String,
}

/// Writes each record's netlists and runs every bench at every corner, `jobs` at a time, each with one
/// ngspice thread and its own folder. Every run goes to the end even where one fails, and the first failure
/// is returned.
pub fn run(records: &[Job], spec: &Specification, jobs: usize) -> anyhow::Result<Vec<Schematic>> {
    // The benches' post steps run this very binary. Where a build has replaced it since it started, the
    // path names a deleted file, and the runs would read their tables with another manvel.
    let manvel = std::env::current_exe().context("cannot find the manvel binary")?;
    if !manvel.is_file() {
        bail!("{} is gone, since a build replaced the running manvel; run manvel size again", manvel.display());
    }
    for job in records {
        prepare(job)?;
    }
    let runs: Vec<(usize, &str, &str)> = records
        .iter()
        .enumerate()
        .flat_map(|(index, _)| spec.corners.iter().flat_map(move |corner| BENCHES.iter().map(move |bench| (index, corner.name.as_str(), *bench))))
        .collect();

    let results = crate::jobs::each(&runs, jobs, |&(record, corner, bench)| simulate(&records[record].folder, &manvel, bench, corner));

    let mut schematics = vec![Schematic::default(); records.len()];
    for ((record, corner, bench), result) in runs.iter().zip(results) {
        let figures = result.with_context(|| format!("{} at {corner}, {bench} bench", records[*record].heading))?;
        schematics[*record].figures.entry(corner.to_string()).or_default().extend(figures);
    }
    Ok(schematics)
}

fn prepare(job: &Job) -> anyhow::Result<()> {
    for folder in ["spice", "sim"] {
        let folder = job.folder.join(folder);
        if folder.exists() {
            std::fs::remove_dir_all(&folder).with_context(|| format!("cannot empty {}", folder.display()))?;
        }
    }
    let spice = job.folder.join("spice");
    std::fs::create_dir_all(&spice).with_context(|| format!("cannot make {}", spice.display()))?;
    let design = write_record(job)?;
    for (cell, text) in crate::netlist::files(&job.record, &design) {
        std::fs::write(spice.join(format!("{cell}.spice")), text)?;
    }
    Ok(())
}

fn write_record(job: &Job) -> anyhow::Result<PathBuf> {
    std::fs::create_dir_all(&job.folder).with_context(|| format!("cannot make {}", job.folder.display()))?;
    let design = job.folder.join("record.toml");
    std::fs::write(&design, super::space::text(&job.record, &job.heading))?;
    crate::record::load(&design)?;
    Ok(design)
}

// DRAWING

/// The KLayout script that writes the device cells of a record.
pub const CELLS_SCRIPT: &str = "pcells/devices.py";

/// Draws a record's cells and layouts in its folder, under `draw`: the device cells of its sizes from the
/// kit's PCells, then every layout of the record. An error says why the generators cannot draw it. No
/// DRC runs here.
pub fn draw(job: &Job) -> anyhow::Result<()> {
    let design = write_record(job)?;
    let folder = job.folder.join("draw");
    if folder.exists() {
        std::fs::remove_dir_all(&folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    let (cells, gds) = (folder.join("cells"), folder.join("gds"));
    std::fs::create_dir_all(&gds).with_context(|| format!("cannot make {}", gds.display()))?;

    let pdk_root = PathBuf::from(std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set")?);
    let klayout_path = std::env::var_os("KLAYOUT_PATH").map(PathBuf::from).unwrap_or_else(|| pdk_root.join("ihp-sg13g2/libs.tech/klayout"));
    // The kit's PCell library writes a module under a fixed name in the temporary folder and deletes it,
    // so two KLayout runs that share that folder break each other. Each drawing has its own.
    let temporary = folder.join("tmp");
    std::fs::create_dir_all(&temporary).with_context(|| format!("cannot make {}", temporary.display()))?;
    let output = Command::new("klayout")
        .args(["-zz", "-r", CELLS_SCRIPT])
        .env("RECORD", &design)
        .env("OUT", &cells)
        .env("KLAYOUT_PATH", klayout_path)
        .env("TMPDIR", std::env::current_dir()?.join(&temporary))
        .output()
        .context("cannot run klayout")?;
    let log = folder.join("cells.txt");
    let text = [&output.stdout[..], &output.stderr[..]].concat();
    std::fs::write(&log, &text)?;
    if !output.status.success() || String::from_utf8_lossy(&text).contains("ERROR") {
        bail!("klayout could not write the device cells ({}), see {}", output.status, log.display());
    }
    crate::layout::write_all(&job.record, &cells, &gds)?;
    Ok(())
}

/// One bench at one corner on the schematic of the record in `folder`. signoff sim exits 1 where a row
/// misses, which is a result here, and 2 or more where it cannot run.
fn simulate(folder: &Path, manvel: &Path, bench: &str, corner: &str) -> anyhow::Result<BTreeMap<String, f64>> {
    let root = std::env::current_dir()?;
    let out = folder.join("sim").join(format!("{bench}_{corner}"));
    let output = Command::new("signoff")
        .args(["sim", CONFIG, bench, "--schematic", "--corner", corner, "--samples", "0", "-j", "1"])
        .arg("-D")
        .arg(format!("folder={}", root.join(folder).join("spice").display()))
        .arg("-D")
        .arg(format!("manvel={}", manvel.display()))
        .arg("--out")
        .arg(&out)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("cannot run signoff sim")?;
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    let log = folder.join("sim").join(format!("{bench}_{corner}.txt"));
    std::fs::write(&log, &text)?;
    if !matches!(output.status.code(), Some(0 | 1)) {
        bail!("signoff sim failed ({}), see {}", output.status, log.display());
    }
    read_line(&text, bench, corner).with_context(|| log.display().to_string())
}
