use std::process::Command;

use manvel::bench::TableError;
use manvel::ramp::{self, TABLE};

mod common;
use common::{figure, post_output, read, root, test_folder};

fn case(name: &str) -> String {
    read(&root().join("tests/cases").join(name))
}

// POST STEP

/// Runs `manvel ramp --folder` on a folder holding `table`, where given.
fn post(test: &str, table: Option<&str>) -> Result<(Vec<(String, f64)>, String), String> {
    let folder = test_folder(test);
    if let Some(table) = table {
        std::fs::write(folder.join(TABLE), table).unwrap();
    }
    let run = Command::new(env!("CARGO_BIN_EXE_manvel"))
        .arg("ramp")
        .arg("--folder")
        .arg(&folder)
        .current_dir(root())
        .output()
        .expect("cannot run manvel");
    post_output(&run)
}

fn failure(table: &str) -> TableError {
    match ramp::read_table(table) {
        Ok(rows) => panic!("a table of {} rows was read", rows.len()),
        Err(error) => error,
    }
}

const FIGURES: [&str; 4] = ["vce_v", "mos_v", "input_vce_small_v", "input_vce_large_v"];

/// The four figures of a case that must pass, in the order printed.
fn figures_of(name: &str) -> [f64; 4] {
    let test = name.trim_end_matches(".txt");
    let (figures, _) = post(test, Some(&case(name))).unwrap_or_else(|error| panic!("{name}: {error}"));
    let names: Vec<&str> = figures.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(names, FIGURES);
    FIGURES.map(|name| figure(&figures, name))
}

// CAPTURED RUN
// ramp.txt as benches/vga/ramp.sp wrote it under `signoff sim` with `--schematic` at the typical corner,
// on the schematics of `make netlist` with no layout for any cell, copied unchanged from the run folder

#[test]
fn captured_run_gives_its_figures() {
    let table = read(&root().join("tests/fixtures/ramp_table_schematic.txt"));
    let (figures, notes) = post("captured_run_gives_its_figures", Some(&table)).unwrap();
    assert_eq!(figure(&figures, "vce_v"), 1.39673);
    assert_eq!(figure(&figures, "mos_v"), 1.32);
    assert_eq!(figure(&figures, "input_vce_small_v"), 1.20216);
    assert_eq!(figure(&figures, "input_vce_large_v"), 1.34558);
    assert!(notes.contains("largest VCE at code 0 at VIH/VIL 1.32/0 V with 10 pF"), "{notes}");
    assert!(notes.contains("largest MOS terminal voltage at code 5 at VIH/VIL 1.32/0 V with 10 pF"), "{notes}");
    assert!(notes.contains("largest input pair VCE with 10 pF at code 0 at VIH/VIL 1.32/0 V"), "{notes}");
    assert!(notes.contains("largest input pair VCE with 22 pF at code 0 at VIH/VIL 1.32/0 V"), "{notes}");
}

// LARGEST IN EITHER ORDER
// Each pair of cases holds two close, unequal values of one figure, the larger first in one case and
// last in the other. Every other value in that figure's column differs from both.

#[test]
fn largest_vce_in_either_order() {
    assert_eq!(figures_of("ramp_vce_first.txt"), [1.4812, 1.32, 1.2022, 1.3456]);
    assert_eq!(figures_of("ramp_vce_last.txt"), [1.4812, 1.32, 1.2022, 1.3456]);
}

#[test]
fn largest_mos_voltage_in_either_order() {
    assert_eq!(figures_of("ramp_mos_first.txt"), [1.3968, 1.3305, 1.2022, 1.3456]);
    assert_eq!(figures_of("ramp_mos_last.txt"), [1.3968, 1.3305, 1.2022, 1.3456]);
}

/// The first and the last row are 10 pF runs with an input pair VCE of 1.4512 V and 1.4507 V. A 22 pF
/// row holds 1.4903 V, and a 10 pF row has a cascode VCE of 1.4706 V that the input pair figure must
/// not take.
#[test]
fn largest_input_vce_with_the_small_capacitor_in_either_order() {
    assert_eq!(figures_of("ramp_input_small_first.txt"), [1.4903, 1.32, 1.4512, 1.4903]);
    assert_eq!(figures_of("ramp_input_small_last.txt"), [1.4903, 1.32, 1.4512, 1.4903]);
}

/// The first and the last row are 22 pF runs with an input pair VCE of 1.4512 V and 1.4507 V. A 10 pF
/// row holds 1.4903 V, and a 22 pF row has a cascode VCE of 1.4706 V that the input pair figure must
/// not take.
#[test]
fn largest_input_vce_with_the_large_capacitor_in_either_order() {
    assert_eq!(figures_of("ramp_input_large_first.txt"), [1.4903, 1.32, 1.4903, 1.4512]);
    assert_eq!(figures_of("ramp_input_large_last.txt"), [1.4903, 1.32, 1.4903, 1.4512]);
}

#[test]
fn notes_name_the_run_of_each_worst() {
    let (_, notes) = post("notes_name_the_run_of_each_worst", Some(&case("ramp_input_small_last.txt"))).unwrap();
    assert!(notes.contains("largest VCE at code 5 at VIH/VIL 0.9/0.3 V with 22 pF"), "{notes}");
    assert!(notes.contains("largest input pair VCE with 10 pF at code 5 at VIH/VIL 1.32/0 V"), "{notes}");
    assert!(notes.contains("largest input pair VCE with 22 pF at code 5 at VIH/VIL 0.9/0.3 V"), "{notes}");
    assert!(notes.contains("largest MOS terminal voltage at code 5 at VIH/VIL 1.32/0 V with 10 pF"), "{notes}");
}

// FAILURES

#[test]
fn missing_file_fails() {
    let error = post("missing_file", None).unwrap_err();
    assert!(error.contains("cannot read") && error.contains(TABLE), "{error}");
}

#[test]
fn garbled_line_fails() {
    let table = case("ramp_garbled.txt");
    assert!(matches!(failure(&table), TableError::Garbled { line: 4, ref expected, .. } if expected == "a number for vce_v"));
    let error = post("garbled_line", Some(&table)).unwrap_err();
    assert!(error.contains("line 4: `1.32 0 0 10 1.39.67 1.2022 0.7631` where a number for vce_v was expected"), "{error}");

    let input = case("ramp_vce_first.txt").replacen(" 1.3453 ", " 1.34.53 ", 1);
    assert!(matches!(failure(&input), TableError::Garbled { line: 6, ref expected, .. } if expected == "a number for input_vce_v"));

    let header = case("ramp_vce_first.txt").replacen("coupling_pf", "coupling_f", 1);
    assert!(matches!(failure(&header), TableError::Header { .. }));
    let header = case("ramp_vce_first.txt").replacen(" input_vce_v", "", 1);
    assert!(matches!(failure(&header), TableError::Header { .. }));
    assert_eq!(failure(""), TableError::Empty);
}

#[test]
fn short_row_fails() {
    let table = case("ramp_short_row.txt");
    assert!(matches!(failure(&table), TableError::Garbled { line: 6, .. }));
    let error = post("short_row", Some(&table)).unwrap_err();
    assert!(error.contains("line 6: `0.9 0.3 0 22 1.3952 1.3453` where 7 fields"), "{error}");
}

#[test]
fn values_that_are_not_finite_fail() {
    let error = post("nan", Some(&case("ramp_nan.txt"))).unwrap_err();
    assert!(error.contains("line 7: mos_v is `nan`, which is not a finite number"), "{error}");
    let error = post("inf", Some(&case("ramp_inf.txt"))).unwrap_err();
    assert!(error.contains("line 3: vce_v is `inf`, which is not a finite number"), "{error}");

    for word in ["NaN", "-inf", "infinity"] {
        let table = case("ramp_inf.txt").replacen(" inf ", &format!(" {word} "), 1);
        assert!(matches!(failure(&table), TableError::NotFinite { line: 3, ref column, .. } if column == "vce_v"), "{word} was read");
    }
    for word in ["nan", "inf", "-inf"] {
        let table = case("ramp_vce_first.txt").replacen(" 1.3456 ", &format!(" {word} "), 1);
        assert!(
            matches!(failure(&table), TableError::NotFinite { line: 8, ref column, .. } if column == "input_vce_v"),
            "{word} was read"
        );
    }
}

#[test]
fn missing_run_fails() {
    let table = case("ramp_missing_run.txt");
    assert_eq!(
        failure(&table),
        TableError::Count { rows: 7, expected: 8, missing: Some("code 5 at VIH/VIL 1.32/0 V with 22 pF".to_string()) }
    );
    let error = post("missing_run", Some(&table)).unwrap_err();
    assert!(error.contains("7 rows where 8 were expected, and code 5 at VIH/VIL 1.32/0 V with 22 pF is missing"), "{error}");
}

#[test]
fn repeated_run_fails() {
    let error = post("repeated_run", Some(&case("ramp_repeated_run.txt"))).unwrap_err();
    assert!(error.contains("line 10: code 5 at VIH/VIL 1.32/0 V with 10 pF again, first on line 5"), "{error}");
}

#[test]
fn extra_run_fails() {
    let error = post("extra_code", Some(&case("ramp_extra_code.txt"))).unwrap_err();
    assert!(error.contains("line 10: code 3 is not a run of this bench, which runs codes 0 and 5"), "{error}");

    let error = post("extra_levels", Some(&case("ramp_extra_levels.txt"))).unwrap_err();
    assert!(
        error.contains("line 10: VIH/VIL 1.2/0 V is not a run of this bench, which runs VIH/VIL 0.9/0.3 V and VIH/VIL 1.32/0 V"),
        "{error}"
    );

    let error = post("extra_coupling", Some(&case("ramp_extra_coupling.txt"))).unwrap_err();
    assert!(error.contains("line 10: 33 pF of input coupling is not a run of this bench, which runs 10 pF and 22 pF"), "{error}");
}

/// A code past the DAC's last is garbled, not a run the bench lacks.
#[test]
fn code_past_the_last_is_garbled() {
    let table = case("ramp_extra_code.txt").replace("0.9 0.3 3 10", "0.9 0.3 6 10");
    assert!(matches!(failure(&table), TableError::Garbled { line: 10, ref expected, .. } if expected.contains("0 to 5")));
}
