use std::collections::{BTreeMap, HashMap};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, Context};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use volterra::vga::Bench;

use crate::record::Record;

// BENCH
// The twotone bench's drive, source and load, which the prediction repeats. The test
// the_model_takes_the_twotone_bench_as_written holds these to the deck.

pub const BENCH: Bench = Bench {
    source_ohm: 50.0,
    coupling_f: 10e-12,
    load_ohm: 50.0,
    load_coupling_f: 1e-9,
    lower_hz: 2.35e9,
    upper_hz: 2.45e9,
    emf_peak_v: 14.142e-3,
};

/// The twotone bench runs every code at the detector's 1.2/0 V.
pub const LEVELS: (f64, f64) = (1.2, 0.0);
pub const CODES: u32 = 6;

/// The output admittance is read at the centre of the two tones.
pub const OUTPUT_HZ: f64 = 2.4e9;

/// Each rppd of the record is read alone at the corner with this current.
const PROBE_A: f64 = 1e-3;

// CORNERS

#[derive(Debug, Clone, PartialEq, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    #[serde(default)]
    pub hbt: Option<String>,
    #[serde(default)]
    pub res: Option<String>,
    #[serde(default)]
    pub cap: Option<String>,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Deserialize)]
struct Limits {
    kit: String,
    corner: Vec<Corner>,
}

/// The corners of the locked limits file, which signoff reads too.
pub fn corners(limits: &Path) -> anyhow::Result<Vec<Corner>> {
    let text = std::fs::read_to_string(limits).with_context(|| format!("cannot read {}", limits.display()))?;
    let file: Limits = toml::from_str(&text).map_err(|error| anyhow!("{}: {}", limits.display(), error.message()))?;
    if file.kit != crate::record::KIT {
        bail!("{}: kit = \"{}\" is not {}, the only kit manvel knows", limits.display(), file.kit, crate::record::KIT);
    }
    if file.corner.is_empty() {
        bail!("{}: no [[corner]]", limits.display());
    }
    Ok(file.corner)
}

/// The model libraries of a corner, as signoff writes them for its decks. The kit's diode library has no
/// sf or fs section, so only tt, ss and ff are taken.
pub fn header(corner: &Corner, pdk_root: &Path) -> anyhow::Result<String> {
    let process = match corner.process.as_str() {
        "tt" | "ss" | "ff" => corner.process.as_str(),
        other => bail!("corner {}: process \"{other}\" is not tt, ss or ff", corner.name),
    };
    let variant = |key: &str, value: &Option<String>| -> anyhow::Result<String> {
        match value.as_deref() {
            None => Ok("typ".to_string()),
            Some(v @ ("wcs" | "bcs")) => Ok(v.to_string()),
            Some(other) => bail!("corner {}: {key} = \"{other}\" is not wcs or bcs", corner.name),
        }
    };
    let models = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/models");
    let mut text = String::new();
    for (file, section) in [
        ("cornerMOSlv.lib", format!("mos_{process}")),
        ("cornerMOShv.lib", format!("mos_{process}")),
        ("cornerRES.lib", format!("res_{}", variant("res", &corner.res)?)),
        ("cornerCAP.lib", format!("cap_{}", variant("cap", &corner.cap)?)),
        ("cornerHBT.lib", format!("hbt_{}", variant("hbt", &corner.hbt)?)),
        ("cornerDIO.lib", format!("dio_{process}")),
    ] {
        writeln!(text, ".lib {} {section}", models.join(file).display()).unwrap();
    }
    writeln!(text, ".temp {}", corner.temp).unwrap();
    writeln!(text, ".param vdd={}", corner.vdd).unwrap();
    Ok(text)
}

// NETLIST

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Role {
    Input,
    Cascode,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Side {
    P,
    N,
}

/// An npn13G2 of the vga as ngspice names it inside the instance `xdut`.
#[derive(Debug, Clone, PartialEq)]
pub struct Found {
    pub path: String,
    pub role: Role,
    pub side: Side,
    pub nx: u32,
}

/// The nodes and devices that the op deck reads.
#[derive(Debug, Clone, PartialEq)]
pub struct Probes {
    pub transistors: Vec<Found>,
    pub tail: String,
    pub emitters: [String; 2],
}

struct Cell {
    ports: Vec<String>,
    lines: Vec<Vec<String>>,
}

struct Terminal {
    path: String,
    nets: Vec<String>,
    nx: u32,
}

/// Finds every npn13G2 under the subcircuit vga, its role and side, the emitter node of each side and
/// the TAIL node. A device is of the input pair where its base is INP or INN, and of the cascode where
/// its emitter is the collector of an input device.
pub fn probes(netlist: &str) -> anyhow::Result<Probes> {
    let cells = cells(netlist)?;
    let vga = cells.get("vga").ok_or_else(|| anyhow!("the netlist has no .subckt vga"))?;
    if vga.ports.len() != crate::netlist::VGA_PORTS.len() {
        bail!("the subcircuit vga has {} ports where {} were expected", vga.ports.len(), crate::netlist::VGA_PORTS.len());
    }
    let deck_nodes: HashMap<String, String> =
        vga.ports.iter().zip(crate::netlist::VGA_PORTS).map(|(port, deck)| (port.clone(), deck_node(deck))).collect();
    if !vga.lines.iter().any(|line| line[1..].iter().any(|word| word == "tail")) {
        bail!("the subcircuit vga has no net TAIL");
    }

    let mut terminals = Vec::new();
    walk(&cells, vga, "xdut.", &deck_nodes, &mut terminals, 0)?;

    // INPUT PAIR
    let mut found = Vec::new();
    let mut collectors: Vec<(&str, Side)> = Vec::new();
    let mut emitters: [Option<String>; 2] = [None, None];
    for terminal in &terminals {
        let side = match terminal.nets[1].as_str() {
            "inp" => Side::P,
            "inn" => Side::N,
            _ => continue,
        };
        let slot = &mut emitters[side as usize];
        match slot {
            Some(node) if node != &terminal.nets[2] => {
                bail!("the input devices of one side have emitters on {node} and {}", terminal.nets[2])
            }
            _ => *slot = Some(terminal.nets[2].clone()),
        }
        collectors.push((&terminal.nets[0], side));
        found.push(Found { path: terminal.path.clone(), role: Role::Input, side, nx: terminal.nx });
    }

    // CASCODES
    for terminal in &terminals {
        if matches!(terminal.nets[1].as_str(), "inp" | "inn") {
            continue;
        }
        let side = collectors
            .iter()
            .find_map(|&(collector, side)| (collector == terminal.nets[2]).then_some(side))
            .ok_or_else(|| anyhow!("the npn13G2 {} is neither of the input pair nor a cascode over it", terminal.path))?;
        found.push(Found { path: terminal.path.clone(), role: Role::Cascode, side, nx: terminal.nx });
    }

    for role in [Role::Input, Role::Cascode] {
        let count = |side| found.iter().filter(|f| f.role == role && f.side == side).count();
        if count(Side::P) == 0 || count(Side::P) != count(Side::N) {
            bail!("the netlist has {} {role:?} devices on INP's side and {} on INN's", count(Side::P), count(Side::N));
        }
    }
    let [Some(p), Some(n)] = emitters else { bail!("the netlist has no input device on one side") };
    Ok(Probes { transistors: found, tail: "xdut.tail".to_string(), emitters: [p, n] })
}

fn deck_node(port: &str) -> String {
    match port {
        "VSS" => "0".to_string(),
        other => other.to_lowercase(),
    }
}

fn walk(
    cells: &HashMap<String, Cell>,
    cell: &Cell,
    prefix: &str,
    outside: &HashMap<String, String>,
    found: &mut Vec<Terminal>,
    depth: usize,
) -> anyhow::Result<()> {
    if depth > 16 {
        bail!("the netlist's subcircuits nest deeper than 16, or call themselves");
    }
    let node = |net: &str| outside.get(net).cloned().unwrap_or_else(|| format!("{prefix}{net}"));
    for line in &cell.lines {
        let name = &line[0];
        if !name.starts_with('x') {
            continue;
        }
        let words: Vec<&String> = line[1..].iter().filter(|word| !word.contains('=')).collect();
        let Some((model, nets)) = words.split_last() else {
            bail!("the line of {name} names no subcircuit");
        };
        if model.as_str() == "npn13g2" {
            if nets.len() != 4 {
                bail!("the npn13G2 {prefix}{name} has {} terminals where 4 were expected", nets.len());
            }
            let nx = line
                .iter()
                .find_map(|word| word.strip_prefix("nx="))
                .map(|value| value.parse::<u32>().map_err(|_| anyhow!("the npn13G2 {prefix}{name} has Nx={value}")))
                .transpose()?
                .unwrap_or(1);
            found.push(Terminal { path: format!("{prefix}{name}"), nets: nets.iter().map(|net| node(net)).collect(), nx });
        } else if let Some(child) = cells.get(model.as_str()) {
            if child.ports.len() != nets.len() {
                bail!("{prefix}{name} gives {} nets to {model}, which has {} ports", nets.len(), child.ports.len());
            }
            let inside: HashMap<String, String> =
                child.ports.iter().cloned().zip(nets.iter().map(|net| node(net))).collect();
            walk(cells, child, &format!("{prefix}{name}."), &inside, found, depth + 1)?;
        }
    }
    Ok(())
}

/// A line with the spaces around each `=` taken out, so that `Nx = 10` reads as `Nx=10`.
fn tight_parameters(line: &str) -> String {
    let parts: Vec<&str> = line.split('=').collect();
    let last = parts.len() - 1;
    parts
        .iter()
        .enumerate()
        .map(|(index, part)| {
            let part = if index > 0 { part.trim_start() } else { part };
            if index < last {
                part.trim_end()
            } else {
                part
            }
        })
        .collect::<Vec<_>>()
        .join("=")
}

/// The subcircuits of a netlist in lower case, as ngspice reads it, with continuation lines joined.
fn cells(netlist: &str) -> anyhow::Result<HashMap<String, Cell>> {
    let mut joined: Vec<String> = Vec::new();
    for line in netlist.lines() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match line.strip_prefix('+') {
            Some(rest) => match joined.last_mut() {
                Some(last) => {
                    last.push(' ');
                    last.push_str(rest);
                }
                None => bail!("the netlist begins with a continuation line"),
            },
            None => joined.push(line.to_string()),
        }
    }

    let mut cells = HashMap::new();
    let mut open: Option<(String, Cell)> = None;
    for line in joined {
        let words: Vec<String> = tight_parameters(&line.to_lowercase()).split_whitespace().map(str::to_string).collect();
        match words[0].as_str() {
            ".subckt" => {
                if open.is_some() {
                    bail!("the netlist opens .subckt {} inside another", words.get(1).map_or("", |s| s));
                }
                let name = words.get(1).ok_or_else(|| anyhow!("a .subckt line has no name"))?.clone();
                let ports = words[2..].iter().filter(|word| !word.contains('=')).cloned().collect();
                open = Some((name, Cell { ports, lines: Vec::new() }));
            }
            ".ends" => {
                let (name, cell) = open.take().ok_or_else(|| anyhow!("the netlist has .ends outside a .subckt"))?;
                cells.insert(name, cell);
            }
            _ => {
                if let Some((_, cell)) = open.as_mut() {
                    cell.lines.push(words);
                }
            }
        }
    }
    if let Some((name, _)) = open {
        bail!("the netlist does not close .subckt {name}");
    }
    Ok(cells)
}

// DECK

/// What ngspice reads of each npn13G2 after the operating point, and the key it is written under.
pub(crate) const DEVICE_VALUES: [(&str, &str); 11] = [
    ("ic", "ic"),
    ("ib", "ib"),
    ("gm", "gm"),
    ("gpi", "gpi"),
    ("gx", "gx"),
    ("cbe", "cbe"),
    ("cbc", "cbc"),
    ("cbep", "cbep"),
    ("cbcp", "cbcp"),
    ("vbe", "vbe"),
    ("vbc", "vbc"),
];

/// What ngspice reads of each npn13G2's model card.
pub(crate) const CARD_VALUES: [&str; 11] = ["re", "rbx", "rbi", "rcx", "ikf", "tf", "nf", "xre", "xrbx", "xrcx", "tnom"];

/// The resistors of the record that the deck reads alone at the corner.
fn probed_resistors(record: &Record) -> [(&'static str, crate::record::Resistor); 4] {
    [
        ("degeneration", record.degeneration.clone()),
        ("load", record.load.clone()),
        ("input_top", record.bias.input_top()),
        ("input_bottom", record.bias.input_bottom()),
    ]
}

/// The op deck of one corner: the vga between the twotone bench's sources, with no load, at every code.
/// After each operating point it writes `code key value` lines to op.txt.
pub fn deck(header: &str, record: &Record, probes: &Probes) -> String {
    let mut deck = String::from("manvel op\n");
    deck.push_str(header);
    deck.push_str(".include cells.spice\n\n");

    deck.push_str("* SUPPLY AND SOURCES\nVDD vdd 0 {vdd}\n");
    writeln!(deck, "VEMFP emfp 0 dc 0\nVEMFN emfn 0 dc 0").unwrap();
    writeln!(deck, "RSOURCEP emfp sourcep {}\nRSOURCEN emfn sourcen {}", BENCH.source_ohm, BENCH.source_ohm).unwrap();
    writeln!(deck, "CINP sourcep inp {:e}\nCINN sourcen inn {:e}", BENCH.coupling_f, BENCH.coupling_f).unwrap();
    for line in 0..CODES {
        writeln!(deck, "VD{line} d{line} 0 0").unwrap();
    }
    writeln!(deck, "\n* PROBE CURRENTS\nITAIL 0 {} dc 0 ac 0", probes.tail).unwrap();
    deck.push_str("IOUTP 0 outp dc 0 ac 0\nIOUTN 0 outn dc 0 ac 0 180\n");
    deck.push_str("xdut vdd 0 inp inn outp outn d0 d1 d2 d3 d4 d5 vga\n\n* RESISTORS OF THE RECORD\n");
    for (name, resistor) in probed_resistors(record) {
        writeln!(deck, "XR{name} r{name} 0 0 rppd w={}u l={}u", resistor.w_um, resistor.l_um).unwrap();
        writeln!(deck, "I{name} 0 r{name} dc {PROBE_A:e}").unwrap();
    }

    deck.push_str("\n.control\n* ngspice runs two OpenMP threads unless told.\nset num_threads=1\n");
    deck.push_str("echo \"code key value\" > op.txt\n");
    let (high, low) = LEVELS;
    let echo = |deck: &mut String, key: &str, expression: &str| deck.push_str(&echo_line(key, expression));
    writeln!(deck, "foreach code {}", (0..CODES).map(|c| c.to_string()).collect::<Vec<_>>().join(" ")).unwrap();
    for line in 0..CODES {
        writeln!(deck, "  if $code = {line}\n    alter vd{line} dc = {high}\n  else\n    alter vd{line} dc = {low}\n  end").unwrap();
    }

    deck.push_str("\n* OPERATING POINT\nop\n");
    for found in &probes.transistors {
        deck.push_str(&device_probes(&found.path));
    }
    for (index, emitter) in probes.emitters.iter().enumerate() {
        echo(&mut deck, &format!("emitter{index}:drop"), &format!("v({emitter}) - v({})", probes.tail));
    }
    for (name, _) in probed_resistors(record) {
        echo(&mut deck, &format!("{name}:volts"), &format!("v(r{name})"));
    }

    deck.push_str("\n* TAIL ADMITTANCE\nalter itail acmag = 1\n");
    for hertz in volterra::vga::tail_frequencies(&BENCH) {
        writeln!(deck, "ac lin 1 {hertz:e} {hertz:e}").unwrap();
        let at = format!("tail@{hertz:e}");
        echo(&mut deck, &format!("{at}:re"), &format!("real(v({}))", probes.tail));
        echo(&mut deck, &format!("{at}:im"), &format!("imag(v({}))", probes.tail));
        for (index, emitter) in probes.emitters.iter().enumerate() {
            let drop = format!("v({}) - v({emitter})", probes.tail);
            echo(&mut deck, &format!("{at}:drop{index}:re"), &format!("real({drop})"));
            echo(&mut deck, &format!("{at}:drop{index}:im"), &format!("imag({drop})"));
        }
        deck.push_str("destroy all\n");
    }
    deck.push_str("alter itail acmag = 0\n\n* OUTPUT ADMITTANCE\nalter ioutp acmag = 1\nalter ioutn acmag = 1\n");
    writeln!(deck, "ac lin 1 {OUTPUT_HZ:e} {OUTPUT_HZ:e}").unwrap();
    echo(&mut deck, "output:re", "real(2 / (v(outp) - v(outn)))");
    echo(&mut deck, "output:im", "imag(2 / (v(outp) - v(outn)))");
    deck.push_str("destroy all\nalter ioutp acmag = 0\nalter ioutn acmag = 0\nend\n.endc\n\n.end\n");
    deck
}

/// The lines of a control block that write one npn13G2's values, its thermal node and its model card to
/// op.txt after an operating point, under `$code`. `path` is its instance as ngspice names it.
pub fn device_probes(path: &str) -> String {
    let mut lines = String::new();
    let mut echo = |key: &str, expression: &str| lines.push_str(&echo_line(&format!("{path}:{key}"), expression));
    for (quantity, key) in DEVICE_VALUES {
        echo(key, &format!("@q.{path}.qnpn13g2[{quantity}]"));
    }
    echo("rise", &format!("v({path}.t)"));
    for parameter in CARD_VALUES {
        echo(parameter, &format!("@{path}:npn13g2_nx_vbic[{parameter}]"));
    }
    lines
}

/// The control lines that write the value of `expression` to op.txt under `$code` and `key`.
fn echo_line(key: &str, expression: &str) -> String {
    format!("let value = {expression}\necho \"$code {key} $&value\" >> op.txt\n")
}

// RUN

/// Runs the op deck of one corner in `folder` and returns what ngspice wrote to op.txt.
pub fn run(folder: &Path, deck: &str, cells: &str, pdk_root: &Path) -> anyhow::Result<String> {
    ngspice(folder, "op", deck, cells, pdk_root)?;
    std::fs::read_to_string(folder.join("op.txt")).with_context(|| format!("ngspice wrote no op.txt in {}", folder.display()))
}

/// Runs `deck` as NAME.sp in `folder`, which it empties first, with one ngspice thread, the kit's
/// .spiceinit and the netlist as cells.spice beside it. The log is NAME.log, and an error word in it
/// fails the run even where ngspice exits 0.
pub fn ngspice(folder: &Path, name: &str, deck: &str, cells: &str, pdk_root: &Path) -> anyhow::Result<()> {
    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("cannot empty {}", folder.display()))?;
    }
    std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    let spiceinit = pdk_root.join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    std::fs::copy(&spiceinit, folder.join(".spiceinit")).with_context(|| format!("cannot copy {}", spiceinit.display()))?;
    std::fs::write(folder.join("cells.spice"), cells)?;
    std::fs::write(folder.join(format!("{name}.sp")), deck)?;

    let output = Command::new("ngspice")
        .args(["-b", &format!("{name}.sp")])
        .current_dir(folder)
        .env("PDK_ROOT", pdk_root)
        .env("PDK", "ihp-sg13g2")
        .env("OMP_NUM_THREADS", "1")
        .output()
        .context("cannot run ngspice")?;
    let log = folder.join(format!("{name}.log"));
    std::fs::write(&log, [&output.stdout[..], &output.stderr[..]].concat())?;
    if !output.status.success() {
        bail!("ngspice failed in {} ({}), see {}", folder.display(), output.status, log.display());
    }
    let text = String::from_utf8_lossy(&output.stdout).to_lowercase() + &String::from_utf8_lossy(&output.stderr).to_lowercase();
    for word in ["error", "no such vector", "not found"] {
        if let Some(line) = text.lines().find(|line| line.contains(word) && !line.contains("osdi")) {
            bail!("ngspice in {}: `{}`, see {}", folder.display(), line.trim(), log.display());
        }
    }
    Ok(())
}

// READING

/// The values of op.txt by code and key. Every line must read, and no key may come twice in a code.
pub fn values(text: &str) -> anyhow::Result<BTreeMap<(u32, String), f64>> {
    let lines = crate::bench::lines(text, &["code", "key", "value"]).map_err(|error| anyhow!("op.txt: {error}"))?;
    let mut values = BTreeMap::new();
    for line in &lines {
        let code = line.count(0, "code", CODES - 1).map_err(|error| anyhow!("op.txt: {error}"))?;
        let value = line.number(2, "value").map_err(|error| anyhow!("op.txt: {error}"))?;
        if values.insert((code, line.fields[1].to_string()), value).is_some() {
            bail!("op.txt: line {}: {} again at code {code}", line.number, line.fields[1]);
        }
    }
    Ok(values)
}

// FILE

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OpFile {
    pub record: String,
    pub record_sha256: String,
    pub netlist: String,
    pub corner: String,
    pub vdd_v: f64,
    pub temperature_c: f64,
    pub vih_v: f64,
    pub vil_v: f64,
    pub code: Vec<CodePoint>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CodePoint {
    pub code: u32,
    pub degeneration_ohm: f64,
    pub load_ohm: f64,
    pub input_top_ohm: f64,
    pub input_bottom_ohm: f64,
    pub emitter_path_ohm: [f64; 2],
    pub output_admittance_s: [f64; 2],
    pub tail: Vec<TailPoint>,
    pub device: Vec<DevicePoint>,
}

/// The admittance of everything on TAIL but the pair, as [real, imaginary] in siemens.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TailPoint {
    pub hertz: f64,
    pub admittance_s: [f64; 2],
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DevicePoint {
    pub name: String,
    pub role: Role,
    pub side: Side,
    pub nx: u32,
    pub ic_a: f64,
    pub ib_a: f64,
    pub gm_s: f64,
    pub gpi_s: f64,
    pub gx_s: f64,
    pub cbe_f: f64,
    pub cbc_f: f64,
    pub cbep_f: f64,
    pub cbcp_f: f64,
    pub vbe_v: f64,
    pub vbc_v: f64,
    pub rise_k: f64,
    pub re_ohm: f64,
    pub rbx_ohm: f64,
    pub rbi_ohm: f64,
    pub rcx_ohm: f64,
    pub ikf_a: f64,
    pub tf_s: f64,
    pub nf: f64,
    pub xre: f64,
    pub xrbx: f64,
    pub xrcx: f64,
    pub tnom_c: f64,
}

pub fn record_sha256(design: &Path) -> anyhow::Result<String> {
    let bytes = std::fs::read(design).with_context(|| format!("cannot read design record {}", design.display()))?;
    Ok(Sha256::digest(&bytes).iter().map(|byte| format!("{byte:02x}")).collect())
}

/// The op file of one corner from what ngspice wrote.
pub fn collect(
    values: &BTreeMap<(u32, String), f64>,
    probes: &Probes,
    corner: &Corner,
    design: &Path,
    netlist: &str,
) -> anyhow::Result<OpFile> {
    let mut points = Vec::new();
    for code in 0..CODES {
        let get = |key: &str| lookup(values, code, key);
        let resistor = |name: &str| -> anyhow::Result<f64> { Ok(get(&format!("{name}:volts"))? / PROBE_A) };

        let devices = probes
            .transistors
            .iter()
            .map(|found| device_point(values, code, found))
            .collect::<anyhow::Result<Vec<_>>>()?;

        // EMITTER PATHS
        // Each side's emitter current, over the dc drop from its emitters to TAIL, is Re with any wiring.
        let mut paths = [0.0; 2];
        for (index, side) in [Side::P, Side::N].into_iter().enumerate() {
            let current: f64 = devices
                .iter()
                .filter(|d| d.role == Role::Input && d.side == side)
                .map(|d| d.ic_a + d.ib_a)
                .sum();
            paths[index] = get(&format!("emitter{index}:drop"))? / current;
        }

        // TAIL
        // A current of 1 A into TAIL returns through the pair's emitter paths and through the rest of the
        // node, so the rest is (1 - the paths' share)/V(TAIL).
        let mut tail = Vec::new();
        for hertz in volterra::vga::tail_frequencies(&BENCH) {
            let at = format!("tail@{hertz:e}");
            let node = volterra::Complex64::new(get(&format!("{at}:re"))?, get(&format!("{at}:im"))?);
            let mut pair = volterra::Complex64::new(0.0, 0.0);
            for (index, path) in paths.iter().enumerate() {
                let drop = volterra::Complex64::new(get(&format!("{at}:drop{index}:re"))?, get(&format!("{at}:drop{index}:im"))?);
                pair += drop / *path;
            }
            let rest = (1.0 - pair) / node;
            tail.push(TailPoint { hertz, admittance_s: [rest.re, rest.im] });
        }

        points.push(CodePoint {
            code,
            degeneration_ohm: resistor("degeneration")?,
            load_ohm: resistor("load")?,
            input_top_ohm: resistor("input_top")?,
            input_bottom_ohm: resistor("input_bottom")?,
            emitter_path_ohm: paths,
            output_admittance_s: [get("output:re")?, get("output:im")?],
            tail,
            device: devices,
        });
    }
    Ok(OpFile {
        record: design.display().to_string(),
        record_sha256: record_sha256(design)?,
        netlist: netlist.to_string(),
        corner: corner.name.clone(),
        vdd_v: corner.vdd,
        temperature_c: corner.temp,
        vih_v: LEVELS.0,
        vil_v: LEVELS.1,
        code: points,
    })
}

fn lookup(values: &BTreeMap<(u32, String), f64>, code: u32, key: &str) -> anyhow::Result<f64> {
    values.get(&(code, key.to_string())).copied().ok_or_else(|| anyhow!("op.txt has no {key} at code {code}"))
}

/// One npn13G2 at one code from what `device_probes` wrote.
pub fn device_point(values: &BTreeMap<(u32, String), f64>, code: u32, found: &Found) -> anyhow::Result<DevicePoint> {
    let value = |key: &str| lookup(values, code, &format!("{}:{key}", found.path));
    Ok(DevicePoint {
        name: found.path.clone(),
        role: found.role,
        side: found.side,
        nx: found.nx,
        ic_a: value("ic")?,
        ib_a: value("ib")?,
        gm_s: value("gm")?,
        gpi_s: value("gpi")?,
        gx_s: value("gx")?,
        cbe_f: value("cbe")?,
        cbc_f: value("cbc")?,
        cbep_f: value("cbep")?,
        cbcp_f: value("cbcp")?,
        vbe_v: value("vbe")?,
        vbc_v: value("vbc")?,
        rise_k: value("rise")?,
        re_ohm: value("re")?,
        rbx_ohm: value("rbx")?,
        rbi_ohm: value("rbi")?,
        rcx_ohm: value("rcx")?,
        ikf_a: value("ikf")?,
        tf_s: value("tf")?,
        nf: value("nf")?,
        xre: value("xre")?,
        xrbx: value("xrbx")?,
        xrcx: value("xrcx")?,
        tnom_c: value("tnom")?,
    })
}

pub fn write(path: &Path, op: &OpFile, design: &Path) -> anyhow::Result<()> {
    let text = toml::to_string(op)?;
    let text = format!("# manvel op wrote this file from {} and ngspice\n{text}", design.display());
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

/// Reads an op file and refuses one of another design record, a missing field, a garbled line and a
/// value that is not finite, naming the file and the field.
pub fn load(path: &Path, design: &Path) -> anyhow::Result<OpFile> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read op file {}", path.display()))?;
    let table: toml::Table =
        text.parse().map_err(|error: toml::de::Error| anyhow!("{}: {}", path.display(), located(&text, &error)))?;
    if let Some(field) = not_finite(&toml::Value::Table(table.clone()), "") {
        bail!("{}: {field} is not a finite number", path.display());
    }
    let hash = record_sha256(design)?;
    match table.get("record_sha256").and_then(toml::Value::as_str) {
        Some(found) if found == hash => {}
        Some(found) => bail!(
            "{}: record_sha256 is {found}, made from another design record than {} ({hash})",
            path.display(),
            design.display()
        ),
        None => bail!("{}: no record_sha256 string, so its design record is unknown", path.display()),
    }
    let op: OpFile = toml::from_str(&text).map_err(|error| anyhow!("{}: {}", path.display(), located(&text, &error)))?;
    let codes: Vec<u32> = op.code.iter().map(|point| point.code).collect();
    if codes != (0..CODES).collect::<Vec<_>>() {
        bail!("{}: code holds {codes:?} where codes 0 to {} were expected", path.display(), CODES - 1);
    }
    Ok(op)
}

fn located(text: &str, error: &toml::de::Error) -> String {
    match error.span() {
        Some(span) => {
            let line = text[..span.start].matches('\n').count() + 1;
            format!("line {line}: {}", error.message().trim())
        }
        None => error.message().trim().to_string(),
    }
}

/// The first float that is not finite, by its path such as `code[2].device[3].gm_s`.
pub(crate) fn not_finite(value: &toml::Value, path: &str) -> Option<String> {
    match value {
        toml::Value::Float(number) if !number.is_finite() => Some(path.to_string()),
        toml::Value::Table(table) => table.iter().find_map(|(key, inner)| {
            let inner_path = if path.is_empty() { key.clone() } else { format!("{path}.{key}") };
            not_finite(inner, &inner_path)
        }),
        toml::Value::Array(items) => {
            items.iter().enumerate().find_map(|(index, inner)| not_finite(inner, &format!("{path}[{index}]")))
        }
        _ => None,
    }
}

/// The op files of the corners under `out`, one a corner.
pub fn path(out: &Path, corner: &str) -> PathBuf {
    out.join(format!("{corner}.toml"))
}
