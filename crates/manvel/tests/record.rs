use std::path::PathBuf;

use manvel::record;

fn case(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("../../tests/cases")
        .join(name)
}

fn failure(name: &str) -> String {
    match record::load(&case(name)) {
        Ok(record) => panic!("{name} loaded as {record:?}"),
        Err(error) => format!("{error:#}"),
    }
}

fn assert_fails_at(name: &str, line: usize, words: &str) {
    let message = failure(name);
    let place = format!("{}:{line}: ", case(name).display());
    assert!(
        message.starts_with(&place),
        "{name}: expected `{place}` in `{message}`"
    );
    assert!(
        message.contains(words),
        "{name}: expected `{words}` in `{message}`"
    );
}

// DESIGN RECORD

#[test]
fn vga_record_loads() {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../designs/vga.toml");
    let record = record::load(&path).unwrap();
    assert_eq!(record.kit, "ihp-sg13g2");
    assert_eq!(record.cell, "vga_core");
    assert!(record.tail.min_ma < record.tail.max_ma);
}

#[test]
fn limits_pass() {
    let record = record::load(&case("record_limits.toml")).unwrap();
    assert_eq!((record.input_pair.nx, record.input_pair.parallel), (10, 4));
    assert_eq!((record.cascode.nx, record.cascode.parallel), (9, 2));
    assert_eq!(
        (record.degeneration.w_um, record.degeneration.l_um),
        (9.42, 0.5)
    );
    assert_eq!(record.substrate.tap_um, 0.78);
    assert_eq!(record.tail.max_ma, 22.6);
}

// FILE ERRORS

#[test]
fn missing_file_fails_with_path() {
    let message = failure("record_absent.toml");
    assert!(
        message.contains(&case("record_absent.toml").display().to_string()),
        "{message}"
    );
}

#[test]
fn garbled_record_fails_at_line() {
    assert_fails_at("record_garbled.toml", 12, "expected `]`");
}

#[test]
fn missing_key_fails_at_table() {
    assert_fails_at("record_missing_key.toml", 12, "`parallel`");
}

#[test]
fn unknown_key_fails_at_line() {
    assert_fails_at("record_unknown_key.toml", 18, "`length_um`");
}

#[test]
fn wrong_type_fails_at_line() {
    assert_fails_at("record_wrong_type.toml", 21, "invalid type");
}

// VALUE ERRORS

#[test]
fn unknown_kit_fails() {
    assert_fails_at("record_nokit.toml", 1, "nokit");
}

#[test]
fn values_past_limits_fail() {
    assert_fails_at("record_nx_11.toml", 9, "input_pair.nx = 11");
    assert_fails_at("record_nx_0.toml", 13, "cascode.nx = 0");
    assert_fails_at("record_parallel_5.toml", 10, "input_pair.parallel = 5");
    assert_fails_at("record_w_0.49.toml", 17, "degeneration.w_um = 0.49");
    assert_fails_at("record_l_0.49.toml", 22, "load.l_um = 0.49");
    assert_fails_at("record_tap_0.77.toml", 25, "substrate.tap_um = 0.77");
    assert_fails_at("record_max_ma_22.7.toml", 6, "tail.max_ma = 22.7");
    assert_fails_at("record_min_ma_0.toml", 5, "tail.min_ma = 0");
    assert_fails_at("record_min_ma_max.toml", 5, "tail.min_ma = 22.6");
}

// DESIGN RULES

#[test]
fn rules_past_their_limits_fail() {
    // 5.65 mA on Nx = 8 is IC/IKF 0.314, where Nx = 9 in record_limits.toml gives 0.279
    assert_fails_at("record_ic_ikf_0.31.toml", 13, "IC/IKF 0.314");
    // 11.3 mA in 9.41 um is 1.2009 mA per um, where 9.42 um gives 1.1996
    assert_fails_at("record_density_9.41.toml", 21, "1.2009 mA per um");
}

#[test]
fn input_pair_past_ic_ikf_fails() {
    // the cascode stays at 0.279 in both, so only the input pair's check can refuse the first
    assert_fails_at("record_input_pair_ic_ikf_0.31.toml", 9, "input_pair: 5.650 mA a device on Nx = 8 is IC/IKF 0.314");
    let record = record::load(&case("record_input_pair_ic_ikf_0.28.toml")).unwrap();
    assert_eq!((record.input_pair.nx, record.input_pair.parallel), (9, 2));
}

#[test]
fn degeneration_past_density_fails() {
    // the load stays at 9.42 um, which passes in record_limits.toml
    assert_fails_at("record_degeneration_density_9.41.toml", 17, "degeneration: 11.30 mA a side in w = 9.41 um is 1.2009 mA per um");
}

#[test]
fn single_device_carries_the_whole_side() {
    // 11.3 mA on one Nx = 10 is IC/IKF 0.502, where half of it would pass at 0.251
    assert_fails_at("record_parallel_1.toml", 13, "cascode: 11.300 mA a device on Nx = 10 is IC/IKF 0.502");
}
