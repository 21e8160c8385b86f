use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{bail, Context};
use lexopt::prelude::*;

use manvel::{ac, dc, layout, netlist, ramp, record};

const USAGE: &str = "\
usage:
  manvel netlist [--design FILE] [--out DIR]
  manvel layout [--design FILE] [--cells DIR] [--out DIR]
  manvel dc [--folder DIR]
  manvel ac [--folder DIR]
  manvel ramp [--folder DIR]
  manvel help

defaults:
  --design designs/vga.toml
  --out    build/spice (netlist), build/gds (layout)
  --cells  build/cells
  --folder $SIGNOFF_DIR, the run folder of the bench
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
