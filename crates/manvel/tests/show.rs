use std::path::{Path, PathBuf};
use std::process::Command;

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

/// Runs `manvel vbc` as signoff's post step does and reads what it prints.
fn post(arguments: &[&str], signoff_dir: Option<&Path>) -> Result<Vec<(String, f64)>, String> {
    let mut command = Command::new(env!("CARGO_BIN_EXE_manvel"));
    command.arg("vbc").args(arguments).current_dir(root()).env_remove("SIGNOFF_DIR");
    if let Some(folder) = signoff_dir {
        command.env("SIGNOFF_DIR", folder);
    }
    let run = command.output().expect("cannot run manvel");
    let stderr = String::from_utf8_lossy(&run.stderr).to_string();
    if !run.status.success() {
        return Err(stderr);
    }
    assert!(!stderr.contains("manvel:"), "an exit 0 with an error: {stderr}");
    spice::read_values(&String::from_utf8_lossy(&run.stdout)).map_err(|error| error.to_string())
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

#[test]
fn post_prints_the_largest() {
    let figures = post(&["--show", "tests/cases/show_vbc_last_step.txt"], None).unwrap();
    assert_eq!(figures, vec![("vbc_v".to_string(), -0.0123)]);
    let figures = post(&["--show", "tests/fixtures/show_vbc_schematic.txt"], None).unwrap();
    assert_eq!(figures, vec![("vbc_v".to_string(), -0.0681983)]);
}

#[test]
fn post_reads_the_run_folder() {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("post_reads_the_run_folder-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(root().join("tests/cases/show_vbc_first_device.txt"), folder.join("vbc.txt")).unwrap();
    let figures = post(&[], Some(&folder)).unwrap();
    assert_eq!(figures, vec![("vbc_v".to_string(), 1e-6)]);
}

#[test]
fn post_fails_without_input() {
    let error = post(&["--show", "tests/cases/no_such_file.txt"], None).unwrap_err();
    assert!(error.contains("cannot read") && error.contains("no_such_file.txt"), "{error}");
    let error = post(&[], None).unwrap_err();
    assert!(error.contains("SIGNOFF_DIR"), "{error}");
    let error = post(&["--show", "tests/cases/show_vbc_nan.txt"], None).unwrap_err();
    assert!(error.contains("not a finite number"), "{error}");
    let error = post(&["--show", "tests/cases/show_vbc_error_line.txt"], None).unwrap_err();
    assert!(error.contains("Error: no such vector vbc"), "{error}");
    let error = post(&["--show", "tests/fixtures/show_vbc_no_npn.txt"], None).unwrap_err();
    assert!(error.contains("lists no devices"), "{error}");
}
