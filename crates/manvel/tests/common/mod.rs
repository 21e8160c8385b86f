#![allow(dead_code)]

use std::path::{Path, PathBuf};

pub fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

pub fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
}

/// A fresh folder for one test in one process, so that two runs in one checkout never share files.
pub fn test_folder(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("{test}-{}", std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

// KIT CONSTANTS
// npn13G2_NX_vbic at hbt_typ for Nx = 4. is scales with Nx/4 and re with 4/Nx.

pub const NPN_NF: f64 = 1.018;
pub const NPN_IS_PER_NX4_A: f64 = 4.81e-17;
pub const NPN_RE_PER_NX4_OHM: f64 = 7.13;
pub const BOLTZMANN_J_PER_K: f64 = 1.380649e-23;
pub const ELECTRON_CHARGE_C: f64 = 1.602176634e-19;

// CORNERS

/// VDD and temperature of the typical corner of the locked limits.
pub fn typical_corner() -> (f64, f64) {
    let limits: toml::Table = read(&root().join("signoff/vga.limits.toml")).parse().unwrap();
    let typical = limits["corner"]
        .as_array()
        .unwrap()
        .iter()
        .find(|corner| corner["name"].as_str() == Some("typical"))
        .expect("no typical corner");
    (typical["vdd"].as_float().unwrap(), typical["temp"].as_integer().unwrap() as f64)
}

// POST STEPS

/// The figures and stderr of a post step that succeeded, or its stderr where it failed. A failed run must
/// print no figure, and a run that exits 0 must report no error.
pub fn post_output(run: &std::process::Output) -> Result<(Vec<(String, f64)>, String), String> {
    let stdout = String::from_utf8_lossy(&run.stdout).to_string();
    let stderr = String::from_utf8_lossy(&run.stderr).to_string();
    if !run.status.success() {
        assert!(stdout.is_empty(), "a failed run printed figures: {stdout}");
        return Err(stderr);
    }
    assert!(!stderr.contains("manvel:"), "an exit 0 with an error: {stderr}");
    let figures = spice::read_values(&stdout).unwrap_or_else(|error| panic!("`{stdout}`: {error}"));
    Ok((figures, stderr))
}

/// A case of tests/cases written to `path` with the hash of the design record in place of `{record_sha256}`.
pub fn case_of_this_record(name: &str, path: &Path) {
    let hash = manvel::model::op::record_sha256(&root().join("designs/vga.toml")).unwrap();
    std::fs::write(path, read(&root().join("tests/cases").join(name)).replace("{record_sha256}", &hash)).unwrap();
}

pub fn figure(figures: &[(String, f64)], name: &str) -> f64 {
    figures
        .iter()
        .find_map(|(seen, value)| (seen == name).then_some(*value))
        .unwrap_or_else(|| panic!("no {name} in {figures:?}"))
}

// DEVICE VIEWS

/// The terminal names of a placed device whose names begin with `kind` and a number: G1, S2, D3.
pub fn terminals_of(tile: &tiler::Tile, index: usize, kind: char) -> Vec<String> {
    tile.views[tile.instances[index].view]
        .terminals
        .keys()
        .filter(|name| name.len() > 1 && name.starts_with(kind) && name[1..].chars().all(|c| c.is_ascii_digit()))
        .cloned()
        .collect()
}

// SCHEMATIC RUNS

pub const BENCH_CONFIG: &str = "tests/cases/vga_bench.toml";

/// Writes every schematic of the record into `folder`.
pub fn write_schematics(folder: &Path) {
    let run = std::process::Command::new(env!("CARGO_BIN_EXE_manvel"))
        .args(["netlist", "--out"])
        .arg(folder)
        .current_dir(root())
        .output()
        .expect("cannot run manvel");
    assert!(run.status.success(), "manvel netlist failed: {}", String::from_utf8_lossy(&run.stderr));
}

/// Runs one bench of the tests' configuration on the schematics in `folder` at one corner through
/// `signoff sim`, on one core and without mismatch samples, with `defines` for the configuration's
/// variables, and returns the figures that signoff read. signoff's own run folder is `folder`/`run`.
pub fn simulate(folder: &Path, bench: &str, corner: &str, run: &str, defines: &[(&str, &Path)]) -> Vec<(String, f64)> {
    let mut command = std::process::Command::new("signoff");
    command.args(["sim", BENCH_CONFIG, bench, "--schematic", "--corner", corner, "--samples", "0", "-j", "1"]);
    command.arg("-D").arg(format!("folder={}", folder.display()));
    command.arg("-D").arg(format!("manvel={}", env!("CARGO_BIN_EXE_manvel")));
    for (name, value) in defines {
        command.arg("-D").arg(format!("{name}={}", value.display()));
    }
    let output = command.arg("--out").arg(folder.join(run)).current_dir(root()).output().expect("cannot run signoff");
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);

    // signoff sim exits 1 when a row fails, so only an error exit fails here. A missing figure fails
    // where it is asked for.
    assert!(matches!(output.status.code(), Some(0) | Some(1)), "signoff sim failed ({:?}):\n{stdout}\n{stderr}", output.status);
    let prefix = format!("{bench} {corner}:");
    let line = stdout
        .lines()
        .find_map(|line| line.strip_prefix(prefix.as_str()))
        .unwrap_or_else(|| panic!("no figures at {corner} in signoff's output:\n{stdout}\n{stderr}"));
    spice::read_values(&line.split(',').collect::<Vec<_>>().join("\n")).unwrap_or_else(|error| panic!("signoff's line `{line}`: {error}"))
}

// TAIL AT THE FAST CORNER
// The record's largest tail with the reference rppd 10 % low at res_bcs, and the excess of a word with several
// lines hot (0.71 mA at typical on the schematic, signoff/pending, manvel:test:word_levels), never above the
// 22.6 mA budget of the tail_budget row.

pub const WORD_EXCESS_MA: f64 = 0.8;
pub const TAIL_BUDGET_MA: f64 = 22.6;

pub fn fast_tail_ma(record: &manvel::record::Record) -> f64 {
    (record.tail.max_ma / 0.9 + WORD_EXCESS_MA).min(TAIL_BUDGET_MA)
}

// BIAS CURRENTS
// One side of vga_bias at the fast corner, from the schematic's rppd: 260 ohm a square and 35 ohm um at each
// end at res_typ, on a body 12 nm wider than drawn in the kit's model, all 10 % lower at res_bcs, with 3.3 V
// across. A base carries a fiftieth of its side's half of the record's tail at the fast corner.

pub struct BiasCurrents {
    pub input_ma: f64,
    pub cascode_ma: f64,
    pub base_ma: f64,
}

impl BiasCurrents {
    /// VDD into one side: both dividers and the bases they feed.
    pub fn supply_ma(&self) -> f64 {
        self.input_ma + self.cascode_ma + 2.0 * self.base_ma
    }

    /// VSS out of one side, since the bases return through the tail.
    pub fn ground_ma(&self) -> f64 {
        self.input_ma + self.cascode_ma
    }
}

pub fn bias_currents(record: &manvel::record::Record) -> BiasCurrents {
    let devices = manvel::netlist::vga_bias(record).devices;
    let lowest_ohm = |name: &str| -> f64 {
        let resistor = devices
            .iter()
            .find_map(|device| match device {
                spice::Device::Rppd(r) if r.name == name => Some(r),
                _ => None,
            })
            .unwrap_or_else(|| panic!("vga_bias has no {name}"));
        (260.0 * resistor.l_um / (resistor.w_um + 0.012) + 2.0 * 35.0 / resistor.w_um) * 0.9
    };
    let input_ohm = lowest_ohm("RIT1") + lowest_ohm("RIB1");
    let cascode_ohm = ["RCT1A", "RCT1B", "RCB1A", "RCB1B"].iter().map(|name| lowest_ohm(name)).sum::<f64>();
    BiasCurrents {
        input_ma: 3.3 / input_ohm * 1000.0,
        cascode_ma: 3.3 / cascode_ohm * 1000.0,
        base_ma: fast_tail_ma(record) / 2.0 / 50.0,
    }
}

// LAYOUTS

/// The record and one cell of it drawn by `draw`. The device cells come from `make cells`, and without
/// them the test fails and says so.
pub fn drawn(draw: fn(&manvel::record::Record, &Path) -> anyhow::Result<tiler::Tile>) -> (manvel::record::Record, tiler::Tile) {
    let record = manvel::record::load(&root().join("designs/vga.toml")).unwrap();
    let tile = draw(&record, &root().join("build/cells"))
        .unwrap_or_else(|error| panic!("{error:#}\n(the device cells in build/cells come from `make cells`)"));
    (record, tile)
}

pub fn instance(tile: &tiler::Tile, name: &str) -> usize {
    tile.instances.iter().position(|instance| instance.name == name).unwrap_or_else(|| panic!("no instance {name}"))
}

// SIZING FIXTURES
// The op files and table in tests/fixtures/size are those of the hand-written record, captured by
// make size-fixtures.

pub fn size_fixtures() -> PathBuf {
    root().join("tests/fixtures/size")
}

pub struct SizeInputs {
    pub spec: manvel::model::size::spec::Specification,
    pub table: manvel::model::table::TableFile,
    pub baseline: manvel::model::size::evaluate::Baseline,
    pub base: manvel::record::Record,
}

/// The model's inputs from the fixtures against the limits file `limits`, a path from the repository's root.
pub fn size_inputs(limits: &str) -> SizeInputs {
    use manvel::model::size::{evaluate, spec};
    use manvel::model::table;
    let spec = spec::load(&root().join(limits)).unwrap();
    let design = size_fixtures().join("vga.toml");
    let base = manvel::record::load(&design).unwrap();
    let table = table::load(&size_fixtures().join(table::FILE), &spec.corners).unwrap();
    let baseline = evaluate::baseline(&base, &evaluate::load_ops(&size_fixtures(), &design, &spec).unwrap()).unwrap();
    SizeInputs { spec, table, baseline, base }
}

impl SizeInputs {
    pub fn model(&self) -> manvel::model::size::evaluate::Model<'_> {
        manvel::model::size::evaluate::Model { spec: &self.spec, table: &self.table, baseline: &self.baseline, base: &self.base }
    }
}

// HAND GAIN

/// The code-5 gain by hand with `side_a` a side at `temp_c`: gm with nf and high injection, the drawn Re and
/// the device's re in series, RL in parallel with `load_ohm`, and the input divider's share of the source.
pub fn hand_gain_db(record: &manvel::record::Record, side_a: f64, temp_c: f64, load_ohm: f64) -> f64 {
    use manvel::kit;
    let thermal_v = BOLTZMANN_J_PER_K * (temp_c + 273.15) / ELECTRON_CHARGE_C;
    let injection =
        side_a / record.input_pair.parallel as f64 / (manvel::record::IKF_PER_NX_MA * 1e-3 * record.input_pair.nx as f64);
    let gm = side_a / (NPN_NF * thermal_v) * (1.0 + injection) / (1.0 + 2.0 * injection);
    let device_re_ohm = NPN_RE_PER_NX4_OHM * 4.0 / record.input_pair.nx as f64 / record.input_pair.parallel as f64;
    let degeneration_ohm = kit::rppd_ohm(record.degeneration.w_um, record.degeneration.l_um);
    let transconductance = 1.0 / (1.0 / gm + degeneration_ohm + device_re_ohm);
    let rl = kit::rppd_ohm(record.load.w_um, record.load.l_um);
    let output_ohm = rl * load_ohm / (rl + load_ohm);
    let input_share = record.bias.input_ohm() / (record.bias.input_ohm() + load_ohm);
    20.0 * (2.0 * input_share * transconductance * output_ohm).log10()
}
