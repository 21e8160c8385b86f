use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{bail, Context};
use lexopt::prelude::*;

use manvel::model::{op, predict, size, table, trust};
use manvel::{ac, dc, extremes, layout, netlist, ramp, record};

const USAGE: &str = "\
usage:
  manvel netlist [--design FILE] [--out DIR]
  manvel layout [--design FILE] [--cells DIR] [--out DIR]
  manvel dc [--folder DIR]
  manvel ac [--folder DIR]
  manvel ramp [--folder DIR]
  manvel op [--design FILE] [--netlist FILE] [--corner NAME]... [--out DIR]
  manvel op --table [--space FILE] [--corner NAME]... [--out DIR]
  manvel predict [--design FILE] [--op FILE]
  manvel trust [--design FILE] [--netlist FILE] [--header FILE] [--corner NAME] [--out DIR] [--jobs N]
               [--compare] [--figures]
  manvel size [--design FILE] [--limits FILE] [--space FILE] [--op DIR] [--table FILE] [--rounds N]
              [--confirm N] [--jobs N] [--out DIR] [--report FILE] [--write FILE]
  manvel extremes [--design FILE] [--space FILE] [--out DIR]
  manvel help

defaults:
  --design designs/vga.toml
  --out    build/spice (netlist), build/gds (layout)
  --cells  build/cells
  --folder $SIGNOFF_DIR, the run folder of the bench
  --netlist the schematic of the record (op), any netlist with .subckt vga otherwise
  --corner  every corner of signoff/vga.limits.toml (op)
  --out     build/op (op), which holds one file a corner, and table.toml (op --table)
  --space   designs/vga_search.toml, the sizing search's space (op --table, size)
  --op      build/op/typical.toml (predict)
  --header  the corner's model libraries as manvel writes them (trust), $SIGNOFF_HEADER under signoff
  --corner  typical (trust)
  --out     build/trust (trust)
  --jobs    1, the ngspice runs at a time (trust), and the threads and runs at a time (size)
  --design  designs/vga_hand.toml (size), the base record of the search
  --limits  signoff/vga.limits.toml (size)
  --op      build/op (size), the op files of the record at each corner, and table.toml unless --table
  --rounds  3, and --confirm 3, the candidates that each round runs on the schematic; 0 is the model alone
  --out     build/size (size), and --report, the report, and --write, the chosen point's record, none
            unless given
  --out     build/extremes (extremes)

trust --compare compares again from the op file and spectra that an earlier run left in --out. trust
--figures prints signoff's figures on stdout and the table on stderr, and leaves the count to the row.
size runs its schematic runs only with the corners of signoff/vga.limits.toml, and draws each candidate
with KLayout before it runs. extremes writes smallest.toml and largest.toml, the two extremes of the space,
and the records of the drawing test's sample under sample/.
";

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("manvel: {error:#}");
            ExitCode::FAILURE
        }
    }
}

fn run() -> anyhow::Result<()> {
    let mut parser = lexopt::Parser::from_env();
    let command = match parser.next()? {
        Some(Value(command)) => command.string()?,
        Some(Long("help")) | Some(Short('h')) => "help".to_string(),
        Some(other) => return Err(other.unexpected().into()),
        None => bail!("no command given\n{USAGE}"),
    };
    match command.as_str() {
        "netlist" => run_netlist(&mut parser),
        "layout" => run_layout(&mut parser),
        "dc" => run_dc(&mut parser),
        "ac" => run_ac(&mut parser),
        "ramp" => run_ramp(&mut parser),
        "op" => run_op(&mut parser),
        "predict" => run_predict(&mut parser),
        "trust" => run_trust(&mut parser),
        "size" => run_size(&mut parser),
        "extremes" => run_extremes(&mut parser),
        "help" => {
            print!("{USAGE}");
            Ok(())
        }
        other => bail!("unknown command `{other}`\n{USAGE}"),
    }
}

// COMMANDS

fn run_netlist(parser: &mut lexopt::Parser) -> anyhow::Result<()> {
    let mut design = PathBuf::from("designs/vga.toml");
    let mut out = PathBuf::from("build/spice");
    while let Some(arg) = parser.next()? {
        match arg {
            Long("design") => design = parser.value()?.into(),
            Long("out") => out = parser.value()?.into(),
            _ => return Err(arg.unexpected().into()),
        }
    }

    let record = record::load(&design)?;
    std::fs::create_dir_all(&out).with_context(|| format!("cannot make {}", out.display()))?;
    for (cell, text) in netlist::files(&record, &design) {
        let path = out.join(format!("{cell}.spice"));
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn run_layout(parser: &mut lexopt::Parser) -> anyhow::Result<()> {
    let mut design = PathBuf::from("designs/vga.toml");
    let mut cells = PathBuf::from("build/cells");
    let mut out = PathBuf::from("build/gds");
    while let Some(arg) = parser.next()? {
        match arg {
            Long("design") => design = parser.value()?.into(),
            Long("cells") => cells = parser.value()?.into(),
            Long("out") => out = parser.value()?.into(),
            _ => return Err(arg.unexpected().into()),
        }
    }

    let record = record::load(&design)?;
    std::fs::create_dir_all(&out).with_context(|| format!("cannot make {}", out.display()))?;
    for gds in layout::write_all(&record, &cells, &out)? {
        println!("wrote {}", gds.display());
    }
    Ok(())
}

/// The post step of the dc bench: the worst of table.txt and vbc.txt over all 64 words at every level
/// pair, and the tail of each one-hot code.
fn run_dc(parser: &mut lexopt::Parser) -> anyhow::Result<()> {
    let folder = run_folder(parser)?;
    let figures = dc::read_folder(&folder)?;
    print_figures(&figures.notes(), &figures.printed());
    Ok(())
}

/// The post step of the ac bench: gain, range, step and bandwidth from gain.txt and sweep.txt, each the
/// worst over the level pairs.
fn run_ac(parser: &mut lexopt::Parser) -> anyhow::Result<()> {
    let folder = run_folder(parser)?;
    let figures = ac::read_folder(&folder)?;
    print_figures(&figures.notes(), &figures.printed());
    Ok(())
}

/// The post step of the ramp bench: the largest VCE and MOS terminal voltage of ramp.txt over its eight runs,
/// and the largest VCE of the input pair with each coupling capacitor.
fn run_ramp(parser: &mut lexopt::Parser) -> anyhow::Result<()> {
    let folder = run_folder(parser)?;
    let figures = ramp::read_folder(&folder)?;
    print_figures(&figures.notes(), &figures.printed());
    Ok(())
}

/// The operating points of every code at each corner, one file a corner. The corners run side by side, each
/// ngspice on one thread in a folder of its own.
fn run_op(parser: &mut lexopt::Parser) -> anyhow::Result<()> {
    let mut design = PathBuf::from("designs/vga.toml");
    let mut netlist: Option<PathBuf> = None;
    let mut chosen: Vec<String> = Vec::new();
    let mut out = PathBuf::from("build/op");
    let mut table = false;
    let mut space = PathBuf::from(size::SPACE);
    while let Some(arg) = parser.next()? {
        match arg {
            Long("design") => design = parser.value()?.into(),
            Long("netlist") => netlist = Some(parser.value()?.into()),
            Long("corner") => chosen.push(parser.value()?.string()?),
            Long("out") => out = parser.value()?.into(),
            Long("table") => table = true,
            Long("space") => space = parser.value()?.into(),
            _ => return Err(arg.unexpected().into()),
        }
    }

    let pdk_root = pdk_root()?;
    let mut corners = op::corners(std::path::Path::new("signoff/vga.limits.toml"))?;
    if !chosen.is_empty() {
        for name in &chosen {
            if !corners.iter().any(|corner| &corner.name == name) {
                bail!("no corner {name} in signoff/vga.limits.toml");
            }
        }
        corners.retain(|corner| chosen.contains(&corner.name));
    }
    std::fs::create_dir_all(&out).with_context(|| format!("cannot make {}", out.display()))?;
    if table {
        return run_op_table(&space, &corners, &pdk_root, &out);
    }

    let record = record::load(&design)?;
    let (cells, source) = vga_netlist(&record, &design, netlist.as_deref())?;
    let probes = op::probes(&cells).with_context(|| format!("netlist {source}"))?;

    let results: Vec<anyhow::Result<PathBuf>> = std::thread::scope(|scope| {
        let jobs: Vec<_> = corners
            .iter()
            .map(|corner| {
                let (record, probes, cells, pdk_root, out, design, source) =
                    (&record, &probes, &cells, &pdk_root, &out, &design, &source);
                scope.spawn(move || -> anyhow::Result<PathBuf> {
                    let deck = op::deck(&op::header(corner, pdk_root)?, record, probes);
                    let text = op::run(&out.join("run").join(&corner.name), &deck, cells, pdk_root)?;
                    let file = op::collect(&op::values(&text)?, probes, corner, design, source)?;
                    let path = op::path(out, &corner.name);
                    op::write(&path, &file, design)?;
                    Ok(path)
                })
            })
            .collect();
        jobs.into_iter().map(|job| job.join().unwrap_or_else(|_| Err(anyhow::anyhow!("a corner's run panicked")))).collect()
    });
    for result in results {
        println!("wrote {}", result?.display());
    }
    Ok(())
}

/// The sweeps of one npn13G2 of each Nx of the search space at each corner, into one table beside the op
/// files. The corners run side by side, each ngspice on one thread in a folder of its own.
fn run_op_table(space: &std::path::Path, corners: &[op::Corner], pdk_root: &std::path::Path, out: &std::path::Path) -> anyhow::Result<()> {
    let grid = table::grid(&size::space::load(space)?.nx());
    let results: Vec<anyhow::Result<table::CornerTable>> = std::thread::scope(|scope| {
        let jobs: Vec<_> = corners
            .iter()
            .map(|corner| {
                let grid = &grid;
                scope.spawn(move || -> anyhow::Result<table::CornerTable> {
                    let header = op::header(corner, pdk_root)?;
                    table::run(&out.join("run").join(format!("table_{}", corner.name)), &header, grid, corner, pdk_root)
                })
            })
            .collect();
        jobs.into_iter().map(|job| job.join().unwrap_or_else(|_| Err(anyhow::anyhow!("a corner's run panicked")))).collect()
    });
    let corner = results.into_iter().collect::<anyhow::Result<Vec<_>>>()?;
    let path = out.join(table::FILE);
    table::write(&path, &table::TableFile { base_v: table::BASE_V, corner })?;
    println!("wrote {}", path.display());
    Ok(())
}

/// The model's gain and IIP3 of every code from one op file.
fn run_predict(parser: &mut lexopt::Parser) -> anyhow::Result<()> {
    let mut design = PathBuf::from("designs/vga.toml");
    let mut file = PathBuf::from("build/op/typical.toml");
    while let Some(arg) = parser.next()? {
        match arg {
            Long("design") => design = parser.value()?.into(),
            Long("op") => file = parser.value()?.into(),
            _ => return Err(arg.unexpected().into()),
        }
    }

    let point = op::load(&file, &design)?;
    let rows = predict::rows(&point)?;
    println!("{}\n", heading(&point));
    print!("{}", predict::table(&rows));
    Ok(())
}

/// The model against the two-tone transient at each code, on one netlist at one corner.
fn run_trust(parser: &mut lexopt::Parser) -> anyhow::Result<()> {
    let mut design = PathBuf::from("designs/vga.toml");
    let mut netlist: Option<PathBuf> = None;
    let mut header: Option<PathBuf> = None;
    let mut corner_name = "typical".to_string();
    let mut out = PathBuf::from("build/trust");
    let mut jobs = 1;
    let mut compare_only = false;
    let mut for_signoff = false;
    while let Some(arg) = parser.next()? {
        match arg {
            Long("design") => design = parser.value()?.into(),
            Long("netlist") => netlist = Some(parser.value()?.into()),
            Long("header") => header = Some(parser.value()?.into()),
            Long("corner") => corner_name = parser.value()?.string()?,
            Long("out") => out = parser.value()?.into(),
            Long("jobs") => jobs = parser.value()?.parse()?,
            Long("compare") => compare_only = true,
            Long("figures") => for_signoff = true,
            _ => return Err(arg.unexpected().into()),
        }
    }
    if jobs == 0 {
        bail!("--jobs 0 runs nothing");
    }

    if !compare_only {
        let pdk_root = pdk_root()?;
        let record = record::load(&design)?;
        let (cells, source) = vga_netlist(&record, &design, netlist.as_deref())?;
        let corners = op::corners(std::path::Path::new("signoff/vga.limits.toml"))?;
        let corner = corners
            .iter()
            .find(|corner| corner.name == corner_name)
            .with_context(|| format!("no corner {corner_name} in signoff/vga.limits.toml"))?;
        let header = match &header {
            Some(path) => std::fs::read_to_string(path).with_context(|| format!("cannot read header {}", path.display()))?,
            None => op::header(corner, &pdk_root)?,
        };
        let setup = trust::Setup {
            design: &design,
            record: &record,
            cells: &cells,
            source: &source,
            header: &header,
            corner,
            pdk_root: &pdk_root,
            out: &out,
            jobs,
        };
        trust::simulate(&setup)?;
    }

    let (point, comparisons) = trust::evaluate(&out, &design)?;
    let mut report = format!("{}\n\n", heading(&point));
    report.push_str(&trust::table(&comparisons));
    report.push('\n');
    for line in trust::misses(&comparisons) {
        report.push_str(&line);
        report.push('\n');
    }
    report.push_str(&format!(
        "codes within both bands: {} of {}, at least {}\n",
        trust::count(&comparisons),
        comparisons.len(),
        trust::REQUIRED_CODES
    ));

    if for_signoff {
        eprint!("{report}");
        for (name, value) in trust::figures(&comparisons) {
            println!("{name} = {value}");
        }
        return Ok(());
    }
    print!("{report}");
    match trust::shortfall(&comparisons) {
        Some(line) => bail!("trust: {line}"),
        None => Ok(()),
    }
}

/// The sizing search against the limits file, with its report.
fn run_size(parser: &mut lexopt::Parser) -> anyhow::Result<()> {
    let mut design = PathBuf::from("designs/vga_hand.toml");
    let mut limits = PathBuf::from("signoff/vga.limits.toml");
    let mut space = PathBuf::from(size::SPACE);
    let mut op_folder = PathBuf::from("build/op");
    let mut table_file: Option<PathBuf> = None;
    let mut out = PathBuf::from("build/size");
    let mut report: Option<PathBuf> = None;
    let mut write: Option<PathBuf> = None;
    let mut rounds = 3;
    let mut confirm = 3;
    let mut jobs = 1;
    while let Some(arg) = parser.next()? {
        match arg {
            Long("design") => design = parser.value()?.into(),
            Long("limits") => limits = parser.value()?.into(),
            Long("space") => space = parser.value()?.into(),
            Long("op") => op_folder = parser.value()?.into(),
            Long("table") => table_file = Some(parser.value()?.into()),
            Long("out") => out = parser.value()?.into(),
            Long("report") => report = Some(parser.value()?.into()),
            Long("write") => write = Some(parser.value()?.into()),
            Long("rounds") => rounds = parser.value()?.parse()?,
            Long("confirm") => confirm = parser.value()?.parse()?,
            Long("jobs") => jobs = parser.value()?.parse()?,
            _ => return Err(arg.unexpected().into()),
        }
    }
    if jobs == 0 || rounds == 0 {
        bail!("--jobs 0 and --rounds 0 run nothing");
    }
    if confirm > 0 && limits != std::path::Path::new("signoff/vga.limits.toml") {
        bail!("the schematic runs take their corners from signoff/vga.limits.toml, so --limits {} needs --confirm 0", limits.display());
    }

    if write.as_deref() == Some(design.as_path()) {
        bail!("--write {} would replace the base record that the search starts from", design.display());
    }

    let spec = size::spec::load(&limits)?;
    let space_file = size::space::load(&space)?;
    let base = record::load(&design)?;
    let table = table::load(&table_file.unwrap_or_else(|| op_folder.join(table::FILE)), &spec.corners)?;
    table.check_nx(&space_file.nx())?;
    let baseline = size::evaluate::baseline(&base, &size::evaluate::load_ops(&op_folder, &design, &spec)?)?;
    let model = size::evaluate::Model { spec: &spec, table: &table, baseline: &baseline, base: &base };
    let candidates = space_file.candidates();
    std::fs::create_dir_all(&out).with_context(|| format!("cannot make {}", out.display()))?;

    let settings = size::search::Settings { rounds, confirm, jobs, out: out.clone() };
    let outcome = size::search::search(&model, &candidates, &settings, &mut |line| println!("{line}"))?;
    let command = format!("manvel {}", std::env::args().skip(1).collect::<Vec<_>>().join(" "));
    let choice = match (confirm, outcome.chosen, &outcome.model_choice) {
        (0, _, Some(choice)) => Some(choice),
        (0, _, None) => None,
        (_, index, _) => index.map(|index| &outcome.confirmed[index].evaluation),
    };

    // RECORD
    // The record is written before the report, which carries its hash. The search has none to write where no
    // point meets every row, and then the record is left as it was.
    if let (Some(path), Some(choice)) = (&write, choice) {
        let record = choice.record.as_ref().context("the chosen point has no record")?;
        let text = size::space::text(record, &format!("manvel size wrote this record: {command}"));
        record::parse(&text, path).context("the written record does not load")?;
        std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))?;
        println!("wrote {}", path.display());
    }
    if let Some(path) = report {
        let text = size::report::report(&size::report::Context {
            command: &command,
            design: &design,
            limits: &limits,
            space_path: &space,
            space: &space_file,
            spec: &spec,
            candidates: candidates.len(),
            written: write.as_deref().filter(|_| choice.is_some()),
        }, &outcome)?;
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
        println!("wrote {}", path.display());
    }
    match (confirm, outcome.chosen, &outcome.model_choice) {
        (0, _, Some(choice)) => println!("chosen on the model alone: {}", choice.candidate.label()),
        (_, Some(index), _) => println!("chosen: {}", outcome.confirmed[index].evaluation.candidate.label()),
        _ => bail!("no confirmed candidate meets every row on the schematic"),
    }
    Ok(())
}

/// The smallest and the largest record of the search space, and the sample that the drawing test draws.
fn run_extremes(parser: &mut lexopt::Parser) -> anyhow::Result<()> {
    let mut design = PathBuf::from("designs/vga.toml");
    let mut space = PathBuf::from(size::SPACE);
    let mut out = PathBuf::from("build/extremes");
    while let Some(arg) = parser.next()? {
        match arg {
            Long("design") => design = parser.value()?.into(),
            Long("space") => space = parser.value()?.into(),
            Long("out") => out = parser.value()?.into(),
            _ => return Err(arg.unexpected().into()),
        }
    }

    let base = record::load(&design)?;
    let space_file = size::space::load(&space)?;
    let (smallest, largest) = extremes::extremes(&base, &space_file)?;
    let source = format!("{} over {}", design.display(), space.display());
    for (name, record) in [("smallest", &smallest), ("largest", &largest)] {
        let path = out.join(format!("{name}.toml"));
        extremes::write(record, &format!("manvel extremes: the {name} record of {source}"), &path)?;
        println!("wrote {}", path.display());
    }
    let sample = out.join("sample");
    if sample.exists() {
        std::fs::remove_dir_all(&sample).with_context(|| format!("cannot empty {}", sample.display()))?;
    }
    let records = extremes::sample(&base, &space_file)?;
    for (index, record) in records.iter().enumerate() {
        extremes::write(record, &format!("manvel extremes: point {index} of the drawing test's sample of {source}"), &sample.join(format!("{index:02}.toml")))?;
    }
    println!("wrote {} records of the sample in {}", records.len(), sample.display());
    Ok(())
}

/// What an op file rests on, above the tables of predict and trust.
fn heading(point: &op::OpFile) -> String {
    format!(
        "{} at {}, {} netlist, VIH/VIL {}/{} V, two tones of {:.1} dBm at {} and {} GHz",
        point.record,
        point.corner,
        point.netlist,
        point.vih_v,
        point.vil_v,
        volterra::figures::available_dbm(2.0 * op::BENCH.emf_peak_v),
        op::BENCH.lower_hz / 1e9,
        op::BENCH.upper_hz / 1e9
    )
}

// INPUTS

fn pdk_root() -> anyhow::Result<PathBuf> {
    Ok(PathBuf::from(std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set")?))
}

/// The text of a netlist with .subckt vga and the name it goes by: the schematic of the record, or a file.
fn vga_netlist(record: &record::Record, design: &std::path::Path, netlist: Option<&std::path::Path>) -> anyhow::Result<(String, String)> {
    Ok(match netlist {
        Some(path) => (
            std::fs::read_to_string(path).with_context(|| format!("cannot read netlist {}", path.display()))?,
            path.display().to_string(),
        ),
        None => (
            netlist::files(record, design).into_iter().map(|(_, text)| text).collect::<Vec<_>>().join("\n"),
            "schematic".to_string(),
        ),
    })
}

fn run_folder(parser: &mut lexopt::Parser) -> anyhow::Result<PathBuf> {
    let mut folder: Option<PathBuf> = None;
    while let Some(arg) = parser.next()? {
        match arg {
            Long("folder") => folder = Some(parser.value()?.into()),
            _ => return Err(arg.unexpected().into()),
        }
    }
    match folder.or_else(|| std::env::var_os("SIGNOFF_DIR").map(PathBuf::from)) {
        Some(folder) => Ok(folder),
        None => bail!("no --folder DIR given and SIGNOFF_DIR is not set"),
    }
}

fn print_figures(notes: &[String], figures: &[(String, f64)]) {
    for note in notes {
        eprintln!("{note}");
    }
    for (name, value) in figures {
        println!("{name} = {value}");
    }
}
