mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

use common::{case_of_this_record, read, root, simulate, test_folder, write_schematics};
use manvel::ac::read_gains;
use manvel::bench::level_pair;
use manvel::model::op;
use manvel::model::predict::Row;
use manvel::model::trust::{self, Comparison, Measured};
use volterra::figures::Figures;
use volterra::vga::Prediction;

fn manvel(arguments: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_manvel")).args(arguments).current_dir(root()).output().expect("cannot run manvel")
}

fn text(path: &Path) -> &str {
    path.to_str().unwrap()
}

// BANDS AND COUNT

fn comparison(code: u32, gain_error_db: f64, iip3_error_db: f64) -> Comparison {
    Comparison {
        code,
        model_gain_db: 10.0 + gain_error_db,
        bench_gain_db: 10.0,
        model_iip3_dbm: -8.0 + iip3_error_db,
        open_iip3_dbm: -8.1 + iip3_error_db,
        bench_iip3_dbm: -8.0,
    }
}

fn six(errors: [(f64, f64); 6]) -> Vec<Comparison> {
    errors.iter().enumerate().map(|(code, &(gain, iip3))| comparison(code as u32, gain, iip3)).collect()
}

#[test]
fn a_code_just_past_a_band_misses_and_one_just_inside_holds() {
    for sign in [1.0, -1.0] {
        assert!(!comparison(0, sign * 1.01, 0.0).within(), "a gain error of {} dB held", sign * 1.01);
        assert!(comparison(0, sign * 0.99, 0.0).within(), "a gain error of {} dB missed", sign * 0.99);
        assert!(!comparison(0, 0.0, sign * 2.01).within(), "an IIP3 error of {} dB held", sign * 2.01);
        assert!(comparison(0, 0.0, sign * 1.99).within(), "an IIP3 error of {} dB missed", sign * 1.99);
        assert!(comparison(0, sign * 0.99, sign * 1.99).within());
    }
}

#[test]
fn five_codes_hold_and_four_fail() {
    let five = six([(0.0, 0.0), (0.0, 2.01), (0.0, 0.0), (0.0, 0.0), (0.0, 0.0), (0.0, 1.99)]);
    assert_eq!(trust::count(&five), 5);
    assert_eq!(trust::shortfall(&five), None);

    let four = six([(1.01, 0.0), (0.0, 0.0), (0.0, 0.0), (0.0, 0.0), (0.0, 0.0), (0.0, -2.01)]);
    assert_eq!(trust::count(&four), 4);
    let line = trust::shortfall(&four).expect("four codes passed");
    assert_eq!(line, "4 of 6 codes within both bands, at least 5 are needed");
    let says = read(&root().join("signoff/vga.toml"));
    assert!(says.contains(&format!("says = \"{}\"", &line["4 of 6 ".len()..])), "the gm3_sign fault does not say `{line}`");
}

#[test]
fn the_larger_miss_sets_the_margin_in_either_order() {
    let gain_first = comparison(0, 1.5, 2.2);
    let iip3_first = comparison(0, 1.2, -2.5);
    assert!((gain_first.beyond_band_db() - 0.5).abs() < 1e-9, "{}", gain_first.beyond_band_db());
    assert!((iip3_first.beyond_band_db() - 0.5).abs() < 1e-9, "{}", iip3_first.beyond_band_db());
    assert!((comparison(0, 0.3, 1.2).beyond_band_db() + 0.7).abs() < 1e-9);
}

#[test]
fn every_miss_is_printed_in_code_order() {
    let early = six([(1.5, 0.0), (0.0, 2.5), (0.0, 0.0), (0.0, 0.0), (0.0, 0.0), (0.0, 0.0)]);
    let late = six([(0.0, 0.0), (0.0, 0.0), (0.0, 0.0), (0.0, 0.0), (0.0, -2.5), (-1.5, 0.0)]);
    for (comparisons, codes) in [(early, [0, 1]), (late, [4, 5])] {
        let lines = trust::misses(&comparisons);
        assert_eq!(lines.len(), 2, "{lines:?}");
        for (line, code) in lines.iter().zip(codes) {
            assert!(line.starts_with(&format!("code {code} is outside the bands by 0.50 dB")), "{line}");
        }
        assert_eq!(trust::count(&comparisons), 4);
    }
}

// COMPARISON

fn figures(two_tone_gain_db: f64, iip3_dbm: f64) -> Figures {
    Figures {
        pin_dbm: -30.0,
        gain_db: two_tone_gain_db + 0.9,
        two_tone_gain_db,
        imd3_lower_dbc: 0.0,
        imd3_upper_dbc: 0.0,
        iip3_dbm,
        small_signal_iip3_dbm: iip3_dbm + 0.4,
    }
}

fn rows() -> Vec<Row> {
    (0..op::CODES)
        .map(|code| Row {
            code,
            tail_ma: 1.0,
            collector_ma: 0.25,
            ngspice_ratio: 0.9,
            model_ratio: 0.9,
            prediction: Prediction { full: figures(code as f64, -10.0), without_feedback: figures(code as f64, -11.0) },
        })
        .collect()
}

fn measured() -> BTreeMap<u32, Measured> {
    (0..op::CODES).map(|code| (code, Measured { gain_db: code as f64 + 0.5, iip3_dbm: -9.0, floor_margin_db: 60.0 })).collect()
}

#[test]
fn the_comparison_takes_the_full_model_against_the_bench() {
    let comparisons = trust::compare(&rows(), &measured()).unwrap();
    assert_eq!(comparisons.len(), 6);
    let last = comparisons[5];
    assert_eq!((last.model_gain_db, last.bench_gain_db), (5.0, 5.5));
    assert_eq!((last.model_iip3_dbm, last.open_iip3_dbm, last.bench_iip3_dbm), (-10.0, -11.0, -9.0));
    assert_eq!(last.gain_error_db(), -0.5, "the error is model minus bench");
    let figures = trust::figures(&comparisons);
    let figure = |name: &str| figures.iter().find(|(seen, _)| seen == name).unwrap_or_else(|| panic!("no {name}")).1;
    assert_eq!(figure("codes"), 6.0);
    assert_eq!(figure("iip3_dbm"), -9.0);
    assert_eq!(figure("gain_db"), 5.5);
    assert_eq!(figure("code2_gain_error_db"), -0.5);
}

#[test]
fn a_code_without_a_measurement_or_a_prediction_fails() {
    let mut short = measured();
    short.remove(&3);
    let error = trust::compare(&rows(), &short).unwrap_err().to_string();
    assert!(error.contains("no two-tone measurement at code 3"), "{error}");

    let mut few = rows();
    few.remove(0);
    let error = trust::compare(&few, &measured()).unwrap_err().to_string();
    assert!(error.contains("no prediction at code 0"), "{error}");
}

// THE TWOTONE DECK

#[test]
fn each_run_repeats_the_twotone_bench() {
    let deck = read(&root().join(trust::TWOTONE_DECK));
    let cut = trust::twotone(&deck).unwrap();
    let circuit_end = deck.find(".control").unwrap();
    assert!(deck[..circuit_end].ends_with(&cut.circuit), "the circuit is not the deck's");
    let tran = deck.lines().map(str::trim).find(|line| line.starts_with("tran ")).unwrap();
    assert_eq!(cut.transient[0], tran);
    assert!(cut.transient.iter().any(|line| line == "linearize"));

    let run = trust::transient_deck(&cut, ".temp 27\n", 3);
    for line in 0..op::CODES {
        let level = if line == 3 { op::LEVELS.0 } else { op::LEVELS.1 };
        assert!(run.contains(&format!("alter vd{line} dc = {level}\n")), "vd{line} is not at {level} V in\n{run}");
    }
    assert!(run.contains(&format!("wrdata {} vout vemf", trust::RECORD_FILE)));
    assert!(run.find(".temp 27").unwrap() < run.find(".include cells.spice").unwrap());
}

#[test]
fn a_twotone_deck_that_cannot_be_cut_is_refused() {
    let deck = read(&root().join(trust::TWOTONE_DECK));
    let tran = deck.lines().find(|line| line.trim().starts_with("tran ")).unwrap().to_string();
    for (broken, words) in [
        (deck.replace(".control", "* control"), "no .control line"),
        (deck.replace(&tran, &format!("{tran}\n{tran}")), "2 tran lines"),
        (deck.replace("wrdata", "print"), "no wrdata line"),
        (deck.replace("let vemf", "let input"), "no `let vemf`"),
        (deck.replace("xdut ", "xother "), "no xdut line"),
    ] {
        let error = trust::twotone(&broken).err().unwrap_or_else(|| panic!("a deck with `{words}` was cut")).to_string();
        assert!(error.contains(words), "`{error}` does not say `{words}`");
    }
}

// THE HEADER

#[test]
fn a_header_of_another_temperature_or_supply_is_refused() {
    let corners = op::corners(&root().join("signoff/vga.limits.toml")).unwrap();
    let typical = corners.iter().find(|corner| corner.name == "typical").unwrap();
    let slow = corners.iter().find(|corner| corner.name == "slow").unwrap();
    let kit = Path::new("/opt/pdk");
    let header = op::header(typical, kit).unwrap();
    trust::check_header(&header, typical, kit).unwrap();
    trust::check_header(&format!("* typical\n.option seed=1 \n{header}"), typical, kit).unwrap();
    let error = trust::check_header(&op::header(slow, kit).unwrap(), typical, kit).unwrap_err().to_string();
    assert!(error.contains("lacks") && error.contains("mos_tt"), "{error}");

    let temperature = format!(".temp {}", typical.temp);
    let supply = format!(".param vdd={}", typical.vdd);
    for (broken, words) in [
        (header.replace(&temperature, ".temp 85"), "sets .temp to 85"),
        (header.replace(&supply, ".param vdd=3.0"), "sets vdd to 3"),
        (header.replace(&temperature, ""), "sets no .temp"),
        (header.replace(&supply, ""), "sets no vdd"),
        (header.replace(&temperature, ".temp hot"), "holds no number"),
    ] {
        let error = trust::check_header(&broken, typical, kit).err().unwrap_or_else(|| panic!("`{words}` was taken")).to_string();
        assert!(error.contains(words), "`{error}` does not say `{words}`");
    }
}

#[test]
fn trust_refuses_the_header_of_another_corner_before_it_runs() {
    let folder = test_folder("trust_refuses_the_header_of_another_corner_before_it_runs");
    let corners = op::corners(&root().join("signoff/vga.limits.toml")).unwrap();
    let slow = corners.iter().find(|corner| corner.name == "slow").unwrap();
    let header = folder.join("header.spice");
    std::fs::write(&header, op::header(slow, Path::new("/opt/pdk")).unwrap()).unwrap();
    let out = folder.join("trust");
    let run = manvel(&["trust", "--header", text(&header), "--corner", "typical", "--out", text(&out)]);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success() && run.stdout.is_empty(), "a slow header ran as typical");
    assert!(stderr.contains("the header lacks"), "{stderr}");
    assert!(!out.join("op").exists(), "ngspice ran before the header was checked");
}

// SPECTRA

#[test]
fn a_garbled_or_incomplete_spectrum_fails() {
    let folder = test_folder("a_garbled_or_incomplete_spectrum_fails");
    let good = read(&root().join("tests/cases/trust_spectrum.txt"));
    let path = folder.join(trust::SPECTRUM_FILE);
    std::fs::write(&path, &good).unwrap();
    let measured = trust::read_spectrum(&path).unwrap();
    assert_eq!((measured.gain_db, measured.iip3_dbm, measured.floor_margin_db), (14.42, -3.0, 81.8));

    for (name, words) in [
        ("trust_spectrum_garbled.txt", "line 3"),
        ("trust_spectrum_no_iip3.txt", "no iip3_dbm"),
        ("trust_spectrum_twice.txt", "gain_db 2 times"),
    ] {
        std::fs::copy(root().join("tests/cases").join(name), &path).unwrap();
        let error = format!("{:#}", trust::read_spectrum(&path).unwrap_err());
        assert!(error.contains(words), "{name}: `{error}` does not say `{words}`");
    }
}

#[test]
fn a_missing_record_fails_in_the_spectrum() {
    let folder = test_folder("a_missing_record_fails_in_the_spectrum");
    let error = format!("{:#}", trust::spectrum(&root().join(trust::SPECTRUM_SCRIPT), &folder.join(trust::RECORD_FILE)).unwrap_err());
    assert!(error.contains("cannot read"), "{error}");
    assert!(!folder.join(trust::SPECTRUM_FILE).exists(), "a failed read left a spectrum");
}

// COMPARING AN EARLIER RUN

/// The spectrum case was captured for the model of the record written by hand, so these tests run on it.
const HAND: &str = "designs/vga_hand.toml";

/// A trust folder with the op file of the schematic at typical and the same spectrum at every code.
fn earlier_run(test: &str) -> PathBuf {
    let folder = test_folder(test);
    let run = manvel(&["op", "--design", HAND, "--corner", "typical", "--out", text(&folder.join("op_run"))]);
    assert!(run.status.success(), "manvel op failed: {}", String::from_utf8_lossy(&run.stderr));
    std::fs::copy(op::path(&folder.join("op_run"), "typical"), folder.join(trust::OP_FILE)).unwrap();
    for code in 0..op::CODES {
        let code_folder = trust::code_folder(&folder, code);
        std::fs::create_dir_all(&code_folder).unwrap();
        std::fs::copy(root().join("tests/cases/trust_spectrum.txt"), code_folder.join(trust::SPECTRUM_FILE)).unwrap();
    }
    folder
}

fn compare(folder: &Path) -> std::process::Output {
    manvel(&["trust", "--design", HAND, "--compare", "--out", text(folder)])
}

/// Every code reads 14.42 dB and -3.00 dBm, so only code 5 lies within the bands.
#[test]
fn an_earlier_run_is_compared_again_and_fails_on_its_count() {
    let folder = earlier_run("an_earlier_run_is_compared_again_and_fails_on_its_count");
    let run = compare(&folder);
    let stdout = String::from_utf8_lossy(&run.stdout);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success(), "one code in six passed:\n{stdout}");
    assert!(stderr.contains("1 of 6 codes within both bands, at least 5 are needed"), "{stderr}");
    assert_eq!(stdout.lines().filter(|line| line.contains("is outside the bands")).count(), 5, "{stdout}");
    assert!(stdout.contains("| 5 | 14.34 dB | 14.42 dB |"), "{stdout}");

    let run = manvel(&["trust", "--design", HAND, "--compare", "--figures", "--out", text(&folder)]);
    assert!(run.status.success(), "--figures failed on a low count: {}", String::from_utf8_lossy(&run.stderr));
    let figures = spice::read_values(&String::from_utf8_lossy(&run.stdout)).expect("stdout holds more than figures");
    assert!(figures.contains(&("codes".to_string(), 1.0)), "{figures:?}");
}

#[test]
fn a_missing_spectrum_fails_the_comparison() {
    let folder = earlier_run("a_missing_spectrum_fails_the_comparison");
    std::fs::remove_file(trust::code_folder(&folder, 4).join(trust::SPECTRUM_FILE)).unwrap();
    let run = compare(&folder);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success() && run.stdout.is_empty(), "{}", String::from_utf8_lossy(&run.stdout));
    assert!(stderr.contains("code 4") && stderr.contains("cannot read spectrum"), "{stderr}");
}

fn refused_op(case: &str, words: &[&str]) {
    let folder = test_folder(&format!("trust_refused_{case}"));
    case_of_this_record(case, &folder.join(trust::OP_FILE));
    let run = compare(&folder);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success() && run.stdout.is_empty(), "{case} was compared");
    for word in words {
        assert!(stderr.contains(word), "the refusal of {case} does not say `{word}`: {stderr}");
    }
}

#[test]
fn a_garbled_op_file_fails_the_comparison() {
    refused_op("op_garbled.toml", &["op.toml", "line 6"]);
}

#[test]
fn an_op_file_of_another_record_fails_the_comparison() {
    refused_op("op_other_record.toml", &["op.toml", "another design record"]);
}

// A SECOND SIMULATION

/// Two tones at -30 dBm compress the code-5 fundamental by about 0.05 dB, and both benches see the same
/// schematic. A factor of 2 in either reference is 6 dB.
const GAIN_BAND_DB: f64 = 0.5;

#[test]
fn two_tone_gain_of_code_5_matches_the_ac_bench() {
    let folder = test_folder("two_tone_gain_of_code_5_matches_the_ac_bench");
    write_schematics(&folder);
    let out = folder.join("trust");
    let run = manvel(&["trust", "--out", text(&out), "--jobs", "2"]);
    let stdout = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "manvel trust failed:\n{stdout}\n{}", String::from_utf8_lossy(&run.stderr));
    println!("{stdout}");
    let two_tone_db = trust::read_spectrum(&trust::code_folder(&out, 5).join(trust::SPECTRUM_FILE)).unwrap().gain_db;

    simulate(&folder, "ac", "typical", "ac", &[]);
    let rows = read_gains(&read(&folder.join("ac/spec/ac/typical/gain.txt"))).unwrap();
    let pair = level_pair(op::LEVELS.0, op::LEVELS.1).unwrap();
    let ac_db = rows.iter().find(|row| row.pair == pair && row.code == 5).expect("no code 5 at 1.2/0 V in gain.txt").gain_db;
    println!("code-5 gain at 1.2/0 V: {two_tone_db:.3} dB under two tones, {ac_db:.3} dB from ac");
    assert!((two_tone_db - ac_db).abs() <= GAIN_BAND_DB, "two-tone gain {two_tone_db} dB against {ac_db} dB from ac");
}
