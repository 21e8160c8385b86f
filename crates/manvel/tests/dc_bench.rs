use std::path::{Path, PathBuf};
use std::process::Command;

use manvel::record;

// KIT CONSTANTS
// rppd and npn13G2 at res_typ and hbt_typ, from the kit's model cards

const RPPD_SHEET_OHM: f64 = 260.0;
const RPPD_END_OHM_UM: f64 = 35.0;
const NPN_NF: f64 = 1.018;
const NPN_IS_PER_NX4_A: f64 = 4.81e-17;
const BOLTZMANN_J_PER_K: f64 = 1.380649e-23;
const ELECTRON_CHARGE_C: f64 = 1.602176634e-19;

/// Twice the tail current moves VCE3 by 26 mV and half of it by 14 mV, so the band sits below both.
const AGREEMENT_V: f64 = 0.012;
const VCE_LIMIT_V: f64 = 1.5;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
}

fn spice_number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let (digits, scale) = match lower.chars().last()? {
        'k' => (&lower[..lower.len() - 1], 1e3),
        'm' => (&lower[..lower.len() - 1], 1e-3),
        'u' => (&lower[..lower.len() - 1], 1e-6),
        _ => (lower.as_str(), 1.0),
    };
    digits.parse::<f64>().ok().map(|number| number * scale)
}

// TAIL CURRENTS

fn deck_tail_currents_ma(deck: &Path) -> Result<Vec<f64>, String> {
    let text = read(deck);
    let line = text
        .lines()
        .map(str::trim)
        .find(|line| line.starts_with("foreach tail_current"))
        .ok_or_else(|| format!("{} has no `foreach tail_current` line", deck.display()))?;
    let currents = line
        .split_whitespace()
        .skip(2)
        .map(|word| spice_number(word).map(|amps| amps * 1e3).ok_or_else(|| format!("`{word}` in {}", deck.display())))
        .collect::<Result<Vec<_>, _>>()?;
    if currents.is_empty() {
        return Err(format!("{} steps no tail current", deck.display()));
    }
    Ok(currents)
}

fn tail_agreement(record: &record::Record, deck: &Path) -> Result<(), String> {
    let currents = deck_tail_currents_ma(deck)?;
    let smallest = currents.iter().cloned().fold(f64::INFINITY, f64::min);
    let largest = currents.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    if (smallest - record.tail.min_ma).abs() > 1e-9 || (largest - record.tail.max_ma).abs() > 1e-9 {
        return Err(format!(
            "bench steps {smallest} to {largest} mA, record asks {} to {} mA",
            record.tail.min_ma, record.tail.max_ma
        ));
    }
    Ok(())
}

#[test]
fn bench_tail_currents_follow_record() {
    let root = root();
    let record = record::load(&root.join("designs/vga.toml")).unwrap();
    tail_agreement(&record, &root.join("benches/vga/dc.sp")).unwrap();
}

#[test]
fn tail_check_refuses_wrong_decks() {
    let root = root();
    let record = record::load(&root.join("designs/vga.toml")).unwrap();
    let error = tail_agreement(&record, &root.join("tests/cases/dc_bench_no_tail.sp")).unwrap_err();
    assert!(error.contains("foreach tail_current"), "{error}");
    let error = tail_agreement(&record, &root.join("tests/cases/dc_bench_tail_4m.sp")).unwrap_err();
    assert!(error.contains("4 to 20 mA"), "{error}");
}

// BENCH RUNS

/// Writes the schematic into build/tests under `name`, with `extra` lines before `.ends`.
fn schematic(name: &str, extra: &str) -> PathBuf {
    let root = root();
    let folder = root.join("build/tests").join(name);
    let run = Command::new(env!("CARGO_BIN_EXE_manvel"))
        .args(["netlist", "--out"])
        .arg(&folder)
        .current_dir(&root)
        .output()
        .expect("cannot run manvel");
    assert!(run.status.success(), "manvel netlist failed: {}", String::from_utf8_lossy(&run.stderr));
    let path = folder.join("vga_core.spice");
    let text = read(&path).replace(".ends vga_core", &format!("{extra}.ends vga_core"));
    std::fs::write(&path, text).unwrap();
    path
}

/// Runs the dc bench on the schematic at the typical corner through `signoff sim`, with a
/// configuration of the test's own that names the schematic, and returns vce_v.
fn bench_vce(config: &str) -> f64 {
    let root = root();
    let run = Command::new("signoff")
        .args(["sim", config, "dc", "--schematic", "--corner", "typical"])
        .current_dir(&root)
        .output()
        .expect("cannot run signoff");
    let stdout = String::from_utf8_lossy(&run.stdout);
    let stderr = String::from_utf8_lossy(&run.stderr);

    // signoff sim exits 1 while the dc rows idd_ma and mos_v are not printed yet, so only an
    // error exit fails here; a missing vce_v fails below
    assert!(matches!(run.status.code(), Some(0) | Some(1)), "signoff sim failed ({:?}):\n{stdout}\n{stderr}", run.status);
    stdout
        .lines()
        .find_map(|line| line.strip_prefix("dc typical:"))
        .and_then(|figures| {
            figures.split(',').find_map(|figure| {
                let (name, number) = figure.split_once('=')?;
                (name.trim() == "vce_v").then(|| number.trim().parse::<f64>().ok()).flatten()
            })
        })
        .unwrap_or_else(|| panic!("no vce_v at typical in signoff's output:\n{stdout}\n{stderr}"))
}

// CASCODE VCE BY HAND

// Q3 and Q4 carry the largest VCE at the smallest tail current. Their emitters sit one VBE below
// the fixed cascode base while their collectors drop only (Imin/2) x RL below VDD, so the least
// current gives the highest output and the smallest VBE at once. Q1 and Q2 sit near 1.14 V at
// both currents, since their collector and emitter both follow a VBE.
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

    let load_ohm = (RPPD_SHEET_OHM * record.load.l_um + 2.0 * RPPD_END_OHM_UM) / record.load.w_um;
    let min_a = record.tail.min_ma * 1e-3;
    let load_drop_v = min_a / 2.0 * load_ohm;

    // VCAS is the unloaded divider; the base current through its 1 kohm raises the simulated VCE3 by
    // about 5 mV
    let deck = read(&root.join("benches/vga/dc.sp"));
    let resistor = |name: &str| -> f64 {
        deck.lines()
            .map(|line| line.split_whitespace().collect::<Vec<_>>())
            .find(|words| words.first() == Some(&name))
            .and_then(|words| spice_number(words.get(3)?))
            .unwrap_or_else(|| panic!("the dc bench has no resistor {name}"))
    };
    let vcas = vdd * resistor("RCASBOTTOM") / (resistor("RCASTOP") + resistor("RCASBOTTOM"));

    let thermal_v = BOLTZMANN_J_PER_K * (temp_c + 273.15) / ELECTRON_CHARGE_C;
    let collector_a = min_a / (2.0 * record.cascode.parallel as f64);
    let saturation_a = NPN_IS_PER_NX4_A * record.cascode.nx as f64 / 4.0;
    let vbe3 = NPN_NF * thermal_v * (collector_a / saturation_a).ln();
    let hand_v = vdd - load_drop_v - (vcas - vbe3);
    println!("RL {load_ohm:.3} ohm, drop {:.2} mV, VCAS {vcas:.4} V, VBE3 {vbe3:.4} V", load_drop_v * 1e3);
    println!("VCE3 by hand {hand_v:.4} V");

    schematic("clean", "");
    let simulated_v = bench_vce("tests/cases/dc_clean.toml");
    println!("VCE from the bench {simulated_v:.4} V");
    assert!((simulated_v - hand_v).abs() <= AGREEMENT_V, "bench VCE {simulated_v} V against {hand_v} V by hand");
}

// CASCODE SHORT

/// Stands in for the cascode_short_vce fault, which signoff can't extract: the same short drawn
/// in the schematic must lift the dc bench's VCE over the row.
#[test]
fn cascode_short_lifts_vce_over_the_row() {
    schematic("short", "VSHORT VCAS OUTN 0\n");
    let shorted_v = bench_vce("tests/cases/dc_short.toml");
    println!("VCE with VCAS shorted to OUTN {shorted_v:.4} V");
    assert!(shorted_v > VCE_LIMIT_V + 0.1, "the short gives only {shorted_v} V");
}
