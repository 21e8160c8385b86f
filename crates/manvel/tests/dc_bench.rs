use std::path::{Path, PathBuf};
use std::process::Command;

use manvel::kit;
use manvel::record::{self, TAIL_MAX_MA};

// KIT CONSTANTS
// npn13G2 at hbt_typ (is, nf and re of npn13G2_NX_vbic, which scale with Nx/4)

const NPN_NF: f64 = 1.018;
const NPN_IS_PER_NX4_A: f64 = 4.81e-17;
const NPN_RE_PER_NX4_OHM: f64 = 7.13;
const BOLTZMANN_J_PER_K: f64 = 1.380649e-23;
const ELECTRON_CHARGE_C: f64 = 1.602176634e-19;

/// The cascode VCE at 22.6 mA by hand is 0.9696 V and the bench gives 0.9745 V on the schematic at
/// the typical corner, 4.9 mV apart. Twice the tail moves the hand figure by -531 mV and half of it
/// by +256 mV, twice RL by -565 mV and half of it by +283 mV, so a 20 mV band catches every one.
const AGREEMENT_V: f64 = 0.020;
const VCE_LIMIT_V: f64 = 1.5;

/// Two runs of one deck agree to the 5 digits that signoff prints.
const SAME_V: f64 = 5e-4;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
}

/// A fresh folder for one test in one process, so that two runs in one checkout never share files.
fn test_folder(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("{test}-{}", std::process::id()));
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Writes a copy of the dc bench into `folder` after `edit`, which must change it.
fn derived_deck(folder: &Path, name: &str, edit: impl Fn(&str) -> String) -> PathBuf {
    let text = read(&root().join("benches/vga/dc.sp"));
    let edited = edit(&text);
    assert_ne!(edited, text, "{name} is the dc bench unchanged");
    let path = folder.join(name);
    std::fs::write(&path, edited).unwrap();
    path
}

fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let (digits, scale) = match lower.chars().last()? {
        'k' => (&lower[..lower.len() - 1], 1e3),
        'm' => (&lower[..lower.len() - 1], 1e-3),
        'u' => (&lower[..lower.len() - 1], 1e-6),
        _ => (lower.as_str(), 1.0),
    };
    digits.parse::<f64>().ok().filter(|number| number.is_finite()).map(|number| number * scale)
}

// TAIL CURRENTS

const FOREACH: &str = "foreach tail_current";

fn deck_tail_currents_ma(deck: &Path) -> Result<Vec<f64>, String> {
    let text = read(deck);
    let line = text
        .lines()
        .map(str::trim)
        .find(|line| line.starts_with(FOREACH))
        .ok_or_else(|| format!("{} has no `{FOREACH}` line", deck.display()))?;
    let currents = line
        .split_whitespace()
        .skip(2)
        .map(|word| spice_number(word).map(|amps| (amps * 1e9).round() / 1e6).ok_or_else(|| format!("`{word}` in {}", deck.display())))
        .collect::<Result<Vec<_>, _>>()?;
    if currents.is_empty() {
        return Err(format!("{} steps no tail current", deck.display()));
    }
    Ok(currents)
}

/// The deck steps the record's smallest tail, its largest and the 22.6 mA budget, and nothing
/// below the first or above the last.
fn tail_agreement(record: &record::Record, deck: &Path) -> Result<(), String> {
    let currents = deck_tail_currents_ma(deck)?;
    let same = |a: f64, b: f64| (a - b).abs() <= 1e-6;
    let smallest = currents.iter().cloned().fold(f64::INFINITY, f64::min);
    let largest = currents.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    if !same(smallest, record.tail.min_ma) {
        return Err(format!("bench steps from {smallest} mA, record's smallest tail is {} mA", record.tail.min_ma));
    }
    if !currents.iter().any(|&current| same(current, record.tail.max_ma)) {
        return Err(format!("bench steps {currents:?} mA, without the record's largest tail of {} mA", record.tail.max_ma));
    }
    if !same(largest, TAIL_MAX_MA) {
        return Err(format!("bench steps up to {largest} mA, the tail budget is {TAIL_MAX_MA} mA"));
    }
    Ok(())
}

fn reversed_steps(text: &str) -> String {
    text.lines()
        .map(|line| match line.trim().strip_prefix(FOREACH) {
            Some(steps) => {
                let indent = &line[..line.len() - line.trim_start().len()];
                let reversed: Vec<&str> = steps.split_whitespace().rev().collect();
                format!("{indent}{FOREACH} {}\n", reversed.join(" "))
            }
            None => format!("{line}\n"),
        })
        .collect()
}

#[test]
fn bench_tail_currents_follow_record() {
    let root = root();
    let record = record::load(&root.join("designs/vga.toml")).unwrap();
    tail_agreement(&record, &root.join("benches/vga/dc.sp")).unwrap();
    assert_eq!(deck_tail_currents_ma(&root.join("benches/vga/dc.sp")).unwrap().len(), 3);

    let folder = test_folder("bench_tail_currents_follow_record");
    let reversed = derived_deck(&folder, "dc_reversed.sp", reversed_steps);
    tail_agreement(&record, &reversed).unwrap();
}

#[test]
fn tail_check_refuses_wrong_decks() {
    let root = root();
    let record = record::load(&root.join("designs/vga.toml")).unwrap();
    let failure = |case: &str| match tail_agreement(&record, &root.join("tests/cases").join(case)) {
        Ok(()) => panic!("{case} passed the tail check"),
        Err(error) => error,
    };

    for (case, words) in [
        ("dc_bench_no_tail.sp", "foreach tail_current"),
        ("dc_bench_tail_garbled.sp", "`20x`"),
        ("dc_bench_tail_4m.sp", "from 4 mA"),
        ("dc_bench_tail_smallest_2.1m.sp", "from 2.1 mA"),
        ("dc_bench_tail_largest_18m.sp", "[2.0, 18.0, 22.6] mA, without the record's largest tail of 20 mA"),
        ("dc_bench_tail_largest_20.1m.sp", "[2.0, 20.1, 22.6] mA, without the record's largest tail of 20 mA"),
        ("dc_bench_tail_no_budget.sp", "up to 20 mA"),
        ("dc_bench_tail_budget_22.7m.sp", "up to 22.7 mA"),
    ] {
        let error = failure(case);
        assert!(error.contains(words), "{case}: expected `{words}` in `{error}`");
    }
}

// BENCH RUNS

/// Writes the schematic into `folder`, with `extra` lines before `.ends`.
fn schematic(folder: &Path, extra: &str) -> PathBuf {
    let run = Command::new(env!("CARGO_BIN_EXE_manvel"))
        .args(["netlist", "--out"])
        .arg(folder)
        .current_dir(root())
        .output()
        .expect("cannot run manvel");
    assert!(run.status.success(), "manvel netlist failed: {}", String::from_utf8_lossy(&run.stderr));
    let path = folder.join("vga_core.spice");
    let text = read(&path).replace(".ends vga_core", &format!("{extra}.ends vga_core"));
    std::fs::write(&path, text).unwrap();
    path
}

/// Runs a dc deck on the schematic in `folder` at the typical corner through `signoff sim`, with
/// a configuration of the tests that takes the folder, the deck and the manvel of this build, and
/// returns every figure that signoff read. signoff's own run folder is `folder`/`run`.
fn bench_figures(config: &str, folder: &Path, deck: &Path, run: &str) -> Vec<(String, f64)> {
    let define = |name: &str, value: &Path| format!("{name}={}", value.display());
    let run = Command::new("signoff")
        .args(["sim", config, "dc", "--schematic", "--corner", "typical"])
        .arg("-D")
        .arg(define("folder", folder))
        .arg("-D")
        .arg(define("deck", deck))
        .arg("-D")
        .arg(define("manvel", Path::new(env!("CARGO_BIN_EXE_manvel"))))
        .arg("--out")
        .arg(folder.join(run))
        .current_dir(root())
        .output()
        .expect("cannot run signoff");
    let stdout = String::from_utf8_lossy(&run.stdout);
    let stderr = String::from_utf8_lossy(&run.stderr);

    // signoff sim exits 1 while the dc rows idd_ma and mos_v are not printed yet, so only an
    // error exit fails here. A missing figure fails where it is asked for.
    assert!(matches!(run.status.code(), Some(0) | Some(1)), "signoff sim failed ({:?}):\n{stdout}\n{stderr}", run.status);
    let line = stdout
        .lines()
        .find_map(|line| line.strip_prefix("dc typical:"))
        .unwrap_or_else(|| panic!("no figures at typical in signoff's output:\n{stdout}\n{stderr}"));
    spice::read_values(&line.split(',').collect::<Vec<_>>().join("\n"))
        .unwrap_or_else(|error| panic!("signoff's line `{line}`: {error}"))
}

fn figure(figures: &[(String, f64)], name: &str) -> f64 {
    figures
        .iter()
        .find_map(|(seen, value)| (seen == name).then_some(*value))
        .unwrap_or_else(|| panic!("no {name} in {figures:?}"))
}

// ORDER OF STEPS

/// vce_v and vbc_v are the worst over all steps, so the deck with its steps reversed gives the same.
#[test]
fn reversed_steps_give_the_same_worst() {
    let folder = test_folder("reversed_steps_give_the_same_worst");
    schematic(&folder, "");
    let reversed = derived_deck(&folder, "dc_reversed.sp", reversed_steps);

    let forward = bench_figures("tests/cases/dc_clean.toml", &folder, &root().join("benches/vga/dc.sp"), "forward");
    let backward = bench_figures("tests/cases/dc_clean.toml", &folder, &reversed, "reversed");
    for name in ["vce_v", "vbc_v", "cascode_vce_v", "top_tail_ma", "core_ma"] {
        let (a, b) = (figure(&forward, name), figure(&backward, name));
        println!("{name}: {a} forward, {b} reversed");
        assert!((a - b).abs() <= SAME_V, "{name} is {a} forward and {b} with the steps reversed");
    }
}

// CASCODE VCE BY HAND

// At the 22.6 mA step the cascode's collector sits (I/2) x RL below VDD and its emitter one VBE
// below the cascode base, so VCE3 = VDD - (I/2) RL - VCAS + VBE3, and a wrong tail or RL moves it
// by hundreds of millivolts. VBE3 is the ideal law plus the drop across the kit's re. Self-heating
// and high injection are left out and move it by a few millivolts in opposite directions.
#[test]
fn cascode_vce_matches_hand_calculation() {
    let root = root();
    let record = record::load(&root.join("designs/vga.toml")).unwrap();
    let limits: toml::Table = read(&root.join("signoff/vga.limits.toml")).parse().unwrap();
    let typical = limits["corner"]
        .as_array()
        .unwrap()
        .iter()
        .find(|corner| corner["name"].as_str() == Some("typical"))
        .expect("no typical corner");
    let vdd = typical["vdd"].as_float().unwrap();
    let temp_c = typical["temp"].as_integer().unwrap() as f64;

    // cascode base as the deck states it, {vdd*V/VNOM}
    let deck = read(&root.join("benches/vga/dc.sp"));
    let source = deck
        .lines()
        .find_map(|line| line.strip_prefix("VCAS vcas 0 {vdd*"))
        .and_then(|rest| rest.strip_suffix('}'))
        .unwrap_or_else(|| panic!("the dc bench has no `VCAS vcas 0 {{vdd*V/VNOM}}` line"));
    let (volts, nominal) = source.split_once('/').expect("no ratio in the cascode source");
    let vcas = vdd * volts.parse::<f64>().unwrap() / nominal.parse::<f64>().unwrap();

    let load_ohm = kit::rppd_ohm(record.load.w_um, record.load.l_um);
    let tail_a = TAIL_MAX_MA * 1e-3;
    let load_drop_v = tail_a / 2.0 * load_ohm;

    let thermal_v = BOLTZMANN_J_PER_K * (temp_c + 273.15) / ELECTRON_CHARGE_C;
    let collector_a = tail_a / (2.0 * record.cascode.parallel as f64);
    let saturation_a = NPN_IS_PER_NX4_A * record.cascode.nx as f64 / 4.0;
    let emitter_ohm = NPN_RE_PER_NX4_OHM * 4.0 / record.cascode.nx as f64;
    let vbe3 = NPN_NF * thermal_v * (collector_a / saturation_a).ln() + collector_a * emitter_ohm;
    let hand_v = vdd - load_drop_v - vcas + vbe3;
    println!("RL {load_ohm:.3} ohm, drop {:.1} mV, VCAS {vcas:.4} V, VBE3 {vbe3:.4} V", load_drop_v * 1e3);
    println!("VCE3 at {TAIL_MAX_MA} mA by hand {hand_v:.4} V");

    let folder = test_folder("cascode_vce_matches_hand_calculation");
    schematic(&folder, "");
    let figures = bench_figures("tests/cases/dc_clean.toml", &folder, &root.join("benches/vga/dc.sp"), "signoff");
    assert_eq!(figure(&figures, "top_tail_ma"), TAIL_MAX_MA);
    let simulated_v = figure(&figures, "cascode_vce_v");
    println!("VCE3 from the bench {simulated_v:.4} V");
    assert!((simulated_v - hand_v).abs() <= AGREEMENT_V, "bench VCE3 {simulated_v} V against {hand_v} V by hand");
}

// CASCODE SHORT

/// Stands in for the cascode_short_vce fault, which signoff can't extract: the same short drawn
/// in the schematic must lift the dc bench's VCE over the row. The bench's ideal cascode base would
/// hold the shorted output at 2.61 V, so here the base is fed through 1 kohm. That is the old bench
/// divider's source resistance, and below the 1.36 kohm of a divider from 3.3 V to 2.61 V that
/// draws the whole 0.4 mA that the plan leaves to both bias networks.
#[test]
fn cascode_short_lifts_vce_over_the_row() {
    let folder = test_folder("cascode_short_lifts_vce_over_the_row");
    schematic(&folder, "VSHORT VCAS OUTN 0\n");
    let deck = derived_deck(&folder, "dc_cascode_1k.sp", |text| {
        text.replace("VCAS vcas 0 ", "RCAS vcas_source vcas 1k\nVCAS vcas_source 0 ")
    });
    let shorted_v = figure(&bench_figures("tests/cases/dc_short.toml", &folder, &deck, "signoff"), "vce_v");
    println!("VCE with VCAS shorted to OUTN {shorted_v:.4} V");
    assert!(shorted_v > VCE_LIMIT_V + 0.1, "the short gives only {shorted_v} V");
}
