use std::path::{Path, PathBuf};

use manvel::show::{self, Largest, ShowError};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn text(path: &str) -> String {
    let path = root().join(path);
    std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
}

fn largest(path: &str) -> Largest {
    let steps = show::read(&text(path), "VBIC", "vbc").unwrap_or_else(|error| panic!("{path}: {error}"));
    show::largest(&steps).expect("no values")
}

fn failure(path: &str) -> ShowError {
    match show::read(&text(path), "VBIC", "vbc") {
        Ok(steps) => panic!("{path} read as {steps:?}"),
        Err(error) => error,
    }
}

// CAPTURED FROM NGSPICE
// The fixtures are vbc.txt of the dc bench under `signoff sim` on the schematic at the typical
// corner and on the extracted netlist at the slow corner, and of a deck with no npn13G2.

#[test]
fn schematic_fixture_gives_the_cascode_at_the_budget() {
    let steps = show::read(&text("tests/fixtures/show_vbc_schematic.txt"), "VBIC", "vbc").unwrap();
    let labels: Vec<&str> = steps.iter().map(|step| step.label.as_str()).collect();
    assert_eq!(labels, ["tail 2m", "tail 20m", "tail 22.6m"]);
    assert!(steps.iter().all(|step| step.values.len() == 8), "{steps:?}");
    assert_eq!(steps[0].values[0], ("q.xdut.xq4b.qnpn13g2".to_string(), -0.634956));

    let largest = show::largest(&steps).unwrap();
    assert_eq!(largest.value, -0.0681983);
    assert_eq!(largest.device, "q.xdut.xq4b.qnpn13g2");
    assert_eq!(largest.step, "tail 22.6m");
}

#[test]
fn extracted_fixture_reads_renamed_devices() {
    let steps = show::read(&text("tests/fixtures/show_vbc_extracted_slow.txt"), "VBIC", "vbc").unwrap();
    assert_eq!(steps.len(), 3);
    assert!(steps.iter().all(|step| step.values.len() == 8), "{steps:?}");
    let largest = show::largest(&steps).unwrap();
    assert_eq!(largest.value, -0.00585892);
    assert_eq!(largest.device, "q.xdut.x5.qnpn13g2");
    assert_eq!(largest.step, "tail 22.6m");
}

#[test]
fn deck_without_npn_fails() {
    assert_eq!(
        failure("tests/fixtures/show_vbc_no_npn.txt"),
        ShowError::NoDevices { step: "tail 2m".into() }
    );
}

// LARGEST IN EITHER ORDER

#[test]
fn largest_device_first_or_last() {
    let first = largest("tests/cases/show_vbc_first_device.txt");
    assert_eq!((first.value, first.device.as_str()), (1e-6, "q.xdut.x11.qnpn13g2"));
    let last = largest("tests/cases/show_vbc_last_device.txt");
    assert_eq!((last.value, last.device.as_str()), (1e-6, "q.xdut.x4.qnpn13g2"));
}

#[test]
fn largest_step_first_or_last() {
    let first = largest("tests/cases/show_vbc_first_step.txt");
    assert_eq!((first.value, first.step.as_str()), (-0.0123, "tail 2m"));
    let last = largest("tests/cases/show_vbc_last_step.txt");
    assert_eq!((last.value, last.step.as_str()), (-0.0123, "tail 22.6m"));
    assert_eq!(first.device, "q.xdut.x6.qnpn13g2");
    assert_eq!(last.device, "q.xdut.x6.qnpn13g2");
}

// REFUSED INPUT

#[test]
fn non_finite_values_fail() {
    for (path, device, word) in [
        ("tests/cases/show_vbc_nan.txt", "q.xdut.x7.qnpn13g2", "nan"),
        ("tests/cases/show_vbc_inf.txt", "q.xdut.x9.qnpn13g2", "inf"),
    ] {
        match failure(path) {
            ShowError::NotFinite { device: seen, text, .. } => assert_eq!((seen.as_str(), text.as_str()), (device, word)),
            other => panic!("{path}: {other}"),
        }
    }
}

#[test]
fn garbled_lines_fail() {
    for (path, line) in [
        ("tests/cases/show_vbc_word.txt", 6),
        ("tests/cases/show_vbc_short_row.txt", 11),
        ("tests/cases/show_vbc_error_line.txt", 18),
        ("tests/cases/show_vbc_no_step.txt", 2),
    ] {
        match failure(path) {
            ShowError::Garbled { line: seen, .. } => assert_eq!(seen, line, "{path}"),
            other => panic!("{path}: {other}"),
        }
    }
}

#[test]
fn cut_or_empty_tables_fail() {
    assert!(matches!(failure("tests/cases/show_vbc_unfinished.txt"), ShowError::Unfinished { .. }));
    assert_eq!(
        failure("tests/cases/show_vbc_empty_step.txt"),
        ShowError::NoDevices { step: "tail 20m".into() }
    );
    assert_eq!(failure("tests/cases/show_vbc_empty.txt"), ShowError::NoSteps);
}

// POST STEP
