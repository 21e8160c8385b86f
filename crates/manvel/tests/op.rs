mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use common::{case_of_this_record, read, root, simulate, test_folder, write_schematics};
use manvel::bench::level_pair;
use manvel::dc;
use manvel::model::op;

// RUNS

fn manvel(arguments: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_manvel")).args(arguments).current_dir(root()).output().expect("cannot run manvel")
}

fn text(path: &Path) -> &str {
    path.to_str().unwrap()
}

/// `manvel op` at the typical corner into `folder`, on the schematic or on `netlist`.
fn op_at_typical(folder: &Path, netlist: Option<&Path>) -> PathBuf {
    let out = folder.join("op");
    let mut arguments = vec!["op", "--corner", "typical", "--out", text(&out)];
    if let Some(netlist) = netlist {
        arguments.extend(["--netlist", text(netlist)]);
    }
    let run = manvel(&arguments);
    assert!(run.status.success(), "manvel op failed: {}", String::from_utf8_lossy(&run.stderr));
    op::path(&out, "typical")
}

// CORNERS

#[test]
fn the_slow_corner_takes_the_worst_case_libraries() {
    let corners = op::corners(&root().join("signoff/vga.limits.toml")).unwrap();
    let slow = corners.iter().find(|corner| corner.name == "slow").unwrap();
    let header = op::header(slow, Path::new("/pdk")).unwrap();
    for line in [
        ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss",
        ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs",
        ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs",
        ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs",
        ".lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss",
        ".temp 27",
        ".param vdd=3.3",
    ] {
        assert!(header.lines().any(|seen| seen == line), "no `{line}` in\n{header}");
    }
}

#[test]
fn a_corner_off_the_kit_is_refused() {
    let corners = op::corners(&root().join("signoff/vga.limits.toml")).unwrap();
    let typical = corners.iter().find(|corner| corner.name == "typical").unwrap();
    let skewed = op::Corner { process: "sf".to_string(), ..typical.clone() };
    assert!(op::header(&skewed, Path::new("/pdk")).unwrap_err().to_string().contains("sf"));
    let strange = op::Corner { hbt: Some("nokit".to_string()), ..typical.clone() };
    assert!(op::header(&strange, Path::new("/pdk")).unwrap_err().to_string().contains("nokit"));

    let folder = test_folder("a_corner_off_the_kit_is_refused");
    let limits = folder.join("limits.toml");
    std::fs::write(&limits, read(&root().join("signoff/vga.limits.toml")).replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\"")).unwrap();
    assert!(op::corners(&limits).unwrap_err().to_string().contains("nokit"));
}

// THE SCHEMATIC

#[test]
fn predict_prints_every_code_of_the_schematic() {
    let folder = test_folder("predict_prints_every_code_of_the_schematic");
    let file = op_at_typical(&folder, None);
    let run = manvel(&["predict", "--op", text(&file)]);
    let stdout = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "manvel predict failed: {}", String::from_utf8_lossy(&run.stderr));
    println!("{stdout}");

    let rows: Vec<Vec<&str>> = stdout
        .lines()
        .filter(|line| line.starts_with("| ") && line.split('|').nth(1).is_some_and(|cell| cell.trim().parse::<u32>().is_ok()))
        .map(|line| line.split('|').map(str::trim).filter(|cell| !cell.is_empty()).collect())
        .collect();
    assert_eq!(rows.len(), 6, "{stdout}");
    for (code, row) in rows.iter().enumerate() {
        assert_eq!(row[0], code.to_string());
        assert_eq!(row.len(), 11, "{row:?}");
        assert!(row[1..].iter().all(|cell| cell.parse::<f64>().is_ok_and(f64::is_finite)), "{row:?}");
    }
}

// The dc bench's tail at D5 alone and 1.2/0 V, over the eight input devices, is the collector current of
// each less its base current. A device count wrong by one or a tail read at another code misses by an
// eighth or more.
const COLLECTOR_SHARE: f64 = 0.01;

#[test]
fn collector_current_at_code_5_matches_the_dc_bench() {
    let folder = test_folder("collector_current_at_code_5_matches_the_dc_bench");
    let file = op_at_typical(&folder, None);
    let point = op::load(&file, &root().join("designs/vga.toml")).unwrap();
    let record = manvel::record::load(&root().join("designs/vga.toml")).unwrap();
    let inputs: Vec<&op::DevicePoint> = point.code[5].device.iter().filter(|d| d.role == op::Role::Input).collect();
    assert_eq!(inputs.len() as u32, 2 * record.input_pair.parallel);
    let collector_ma = inputs.iter().map(|d| d.ic_a).sum::<f64>() / inputs.len() as f64 * 1e3;

    write_schematics(&folder);
    simulate(&folder, "dc", "typical", "dc", &[]);
    let rows = dc::read_table(&read(&folder.join("dc/spec/dc/typical").join(dc::TABLE))).unwrap();
    let pair = level_pair(1.2, 0.0).unwrap();
    let tail_ma = rows.iter().find(|row| row.pair == pair && row.word == 32).expect("no row of D5 alone at 1.2/0 V").tail_ma;
    let devices = inputs.len() as f64;
    println!("IC a device {collector_ma:.4} mA from manvel op, dc bench tail {tail_ma:.4} mA over {devices} is {:.4} mA", tail_ma / devices);
    assert!((collector_ma / (tail_ma / devices) - 1.0).abs() <= COLLECTOR_SHARE, "{collector_ma} mA against {tail_ma} mA / {devices}");
}

// THE TAIL ADMITTANCE

// An ideal 10 mA tail with 2 pF on TAIL in place of the DAC: the rest of the node is j w 2 pF, 60.3 mS at
// 4.8 GHz. Re's own capacitance to the substrate adds a few tenths of a percent.
const TAIL_SHARE: f64 = 0.03;

#[test]
fn tail_admittance_of_2_pf_matches_hand_calculation() {
    let folder = test_folder("tail_admittance_of_2_pf_matches_hand_calculation");
    write_schematics(&folder);
    let netlist = folder.join("vga_ideal_tail.spice");
    let cells: Vec<String> = ["vga_core", "vga_bias", "vga"].iter().map(|cell| read(&folder.join(format!("{cell}.spice")))).collect();
    std::fs::write(&netlist, cells.join("\n") + &read(&root().join("tests/cases/ideal_tail_dac.spice"))).unwrap();

    let file = op_at_typical(&folder, Some(&netlist));
    let point = op::load(&file, &root().join("designs/vga.toml")).unwrap();
    for code in [0, 5] {
        for tail in &point.code[code].tail {
            let hand = 2.0 * std::f64::consts::PI * tail.hertz * 2e-12;
            let [real, imaginary] = tail.admittance_s;
            println!("code {code} at {:.2} GHz: {real:.4e} + j {imaginary:.4e} S, j {hand:.4e} S by hand", tail.hertz / 1e9);
            assert!(real.abs() <= TAIL_SHARE * hand.max(1e-3), "code {code}: a real part of {real} S at {} Hz", tail.hertz);
            assert!((imaginary - hand).abs() <= TAIL_SHARE * hand.max(1e-3), "code {code}: j {imaginary} S against j {hand} S at {} Hz", tail.hertz);
        }
    }
}

// THE BENCH THAT THE MODEL REPEATS

#[test]
fn the_model_takes_the_twotone_bench_as_written() {
    let deck = read(&root().join("benches/vga/twotone.sp"));
    let bench = op::BENCH;
    for line in [
        format!(".param tone = {:.3}m", bench.emf_peak_v * 1e3),
        format!(".param coupling = {:.0}p", bench.coupling_f * 1e12),
        format!("RSOURCEP emfp sourcep {}", bench.source_ohm),
        format!("COUTP outp loadp {:.0}n", bench.load_coupling_f * 1e9),
        format!("RLOADP loadp 0 {}", bench.load_ohm),
        format!("sin(0 {{tone}} {:.2}g)", bench.lower_hz / 1e9),
        format!("sin(0 {{tone}} {:.2}g)", bench.upper_hz / 1e9),
    ] {
        assert!(deck.contains(&line), "the twotone bench has no `{line}`");
    }
}

// REFUSALS

fn refused(name: &str, words: &[&str]) {
    let folder = test_folder(&format!("refused_{name}"));
    let path = folder.join(name);
    case_of_this_record(name, &path);
    let run = manvel(&["predict", "--op", text(&path)]);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success(), "manvel predict took {name}");
    assert!(run.stdout.is_empty(), "a refused op file printed {}", String::from_utf8_lossy(&run.stdout));
    assert!(stderr.contains(name), "the refusal does not name the file: {stderr}");
    for word in words {
        assert!(stderr.contains(word), "the refusal does not say `{word}`: {stderr}");
    }
}

#[test]
fn an_op_file_of_another_record_is_refused() {
    refused("op_other_record.toml", &["record_sha256", "another design record"]);
}

#[test]
fn an_op_file_missing_a_field_is_refused() {
    refused("op_missing_field.toml", &["load_ohm", "missing"]);
}

#[test]
fn a_garbled_op_file_is_refused() {
    refused("op_garbled.toml", &["line 6"]);
}

#[test]
fn an_op_file_with_a_value_that_is_not_finite_is_refused() {
    refused("op_not_finite.toml", &["code[0].device[0].gm_s", "not a finite number"]);
}

#[test]
fn an_op_file_without_every_code_is_refused() {
    refused("op_one_code.toml", &["code holds [0]", "codes 0 to 5"]);
}

#[test]
fn a_missing_op_file_is_refused() {
    let run = manvel(&["predict", "--op", "build/tests/no_such_op.toml"]);
    assert!(!run.status.success() && run.stdout.is_empty());
    assert!(String::from_utf8_lossy(&run.stderr).contains("no_such_op.toml"));
}

// NETLISTS

fn schematic_text(folder: &Path) -> String {
    write_schematics(folder);
    ["vga_core", "vga_dac", "vga_bias", "vga"].iter().map(|cell| read(&folder.join(format!("{cell}.spice")))).collect::<Vec<_>>().join("\n")
}

#[test]
fn the_schematic_holds_four_input_and_four_cascode_devices() {
    let folder = test_folder("the_schematic_holds_four_input_and_four_cascode_devices");
    let probes = op::probes(&schematic_text(&folder)).unwrap();
    let record = manvel::record::load(&root().join("designs/vga.toml")).unwrap();
    let count = |role, side| probes.transistors.iter().filter(|t| t.role == role && t.side == side).count() as u32;
    for (role, parallel) in [(op::Role::Input, record.input_pair.parallel), (op::Role::Cascode, record.cascode.parallel)] {
        for side in [op::Side::P, op::Side::N] {
            assert_eq!(count(role, side), parallel, "{role:?} on {side:?}: {:?}", probes.transistors);
        }
    }
    let q1 = probes.transistors.iter().find(|t| t.path == "xdut.xcore.xq1a").unwrap();
    assert_eq!((q1.role, q1.side, q1.nx), (op::Role::Input, op::Side::P, record.input_pair.nx));
    let q3 = probes.transistors.iter().find(|t| t.path == "xdut.xcore.xq3a").unwrap();
    assert_eq!((q3.role, q3.side), (op::Role::Cascode, op::Side::P), "Q3 sits over Q1");
    assert_eq!(probes.emitters, ["xdut.xcore.e1".to_string(), "xdut.xcore.e2".to_string()]);
}

#[test]
fn a_flat_netlist_with_labelled_nets_is_read() {
    let netlist = "\
.subckt vga VDD VSS INP INN OUTP OUTN D0 D1 D2 D3 D4 D5
X4 xcore_c1 INP xcore_e1 VSS npn13G2 Nx=10
X5 xcore_c2 INN xcore_e2 VSS npn13G2
+ Nx = 10
X6 OUTN VCAS xcore_c1 VSS npn13G2 Nx=10
X7 OUTP VCAS xcore_c2 VSS npn13G2 Nx=10
R1 xcore_e1 TAIL 4.4
R2 xcore_e2 TAIL 4.4
.ends vga
";
    let probes = op::probes(netlist).unwrap();
    assert_eq!(probes.transistors.len(), 4);
    assert!(probes.transistors.iter().all(|t| t.nx == 10), "{:?}", probes.transistors);
    let x6 = probes.transistors.iter().find(|t| t.path == "xdut.x6").unwrap();
    assert_eq!((x6.role, x6.side), (op::Role::Cascode, op::Side::P));
    assert_eq!(probes.emitters, ["xdut.xcore_e1".to_string(), "xdut.xcore_e2".to_string()]);
}

#[test]
fn a_netlist_without_tail_or_with_a_stray_device_is_refused() {
    let folder = test_folder("a_netlist_without_tail_or_with_a_stray_device_is_refused");
    let text = schematic_text(&folder);

    let renamed = text.replace(" TAIL", " TAILX");
    let error = op::probes(&renamed).unwrap_err().to_string();
    assert!(error.contains("TAIL"), "{error}");

    let stray = text.replace(".ends vga_core", "XQ9 VDD VCAS OUTP VSS npn13G2 Nx=10\n.ends vga_core");
    let error = op::probes(&stray).unwrap_err().to_string();
    assert!(error.contains("xq9"), "{error}");

    let record = manvel::record::load(&root().join("designs/vga.toml")).unwrap();
    let lopsided = text.replace(&format!("XQ2B C2 INN E2 VSS npn13G2 Nx={}\n", record.input_pair.nx), "");
    assert_ne!(lopsided, text);
    let error = op::probes(&lopsided).unwrap_err().to_string();
    assert!(error.contains("INN"), "{error}");

    assert!(op::probes("XQ1 C B E VSS npn13G2\n").is_err());
}

// NGSPICE OUTPUT

#[test]
fn op_values_refuse_a_repeated_key_a_code_off_the_plan_and_a_garbled_line() {
    let good = "code key value\n0 xdut.xcore.xq1a:ic 5.2e-4\n5 xdut.xcore.xq1a:ic 4.7e-3\n";
    assert_eq!(op::values(good).unwrap().len(), 2);
    for (text, words) in [
        ("code key value\n0 xdut.xcore.xq1a:ic 5.2e-4\n0 xdut.xcore.xq1a:ic 5.3e-4\n", "again at code 0"),
        ("code key value\n6 xdut.xcore.xq1a:ic 5.2e-4\n", "0 to 5"),
        ("code key value\n0 xdut.xcore.xq1a:ic\n", "3 fields"),
        ("code key value\n0 xdut.xcore.xq1a:ic nan\n", "not a finite number"),
        ("", "empty"),
    ] {
        let error = op::values(text).unwrap_err().to_string();
        assert!(error.contains(words), "`{text}` gave `{error}`");
    }
}

#[test]
fn an_ngspice_error_fails_the_run() {
    let folder = test_folder("an_ngspice_error_fails_the_run");
    let pdk_root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set"));
    let deck = "a deck that asks for a vector it has not got\nR1 a 0 1k\nI1 0 a 1m\n.control\nop\nlet value = v(nosuch)\necho \"0 key $&value\" > op.txt\n.endc\n.end\n";
    let error = op::run(&folder, deck, "", &pdk_root).unwrap_err().to_string();
    println!("{error}");
    assert!(error.contains("v(nosuch)"), "{error}");
}
