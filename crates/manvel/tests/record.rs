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
    for path in ["designs/vga.toml", "designs/vga_hand.toml"] {
        let record = record::load(&root_case(path)).unwrap();
        assert_eq!(record.kit, "ihp-sg13g2");
        assert_eq!(record.cell, "vga_core");
        assert!(record.tail.min_ma < record.tail.max_ma);
    }
}

#[test]
fn a_cell_name_with_a_dash_fails() {
    assert_fails_at("record_cell_dash.toml", 2, "cell = \"vga-core\" is not a name of letters, digits and underscores");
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

// BIAS DAC

#[test]
fn dac_past_its_limits_fails() {
    assert_fails_at("record_dac_units_0.toml", 28, "dac.units_per_step = 0 is outside 1 to 16");
    assert_fails_at("record_dac_switch_l_0.12.toml", 36, "dac.switch_l_um = 0.12 is below 0.13");
    // 7.5 um in 51 fingers is 0.147 um a finger, where 50 fingers give 0.15 um
    assert_fails_at("record_dac_unit_ng_51.toml", 32, "fingers of 0.147 um");
    record::load(&case("record_dac_unit_ng_50.toml")).unwrap();
    assert_fails_at("record_dac_switch_finger_0.148.toml", 37, "fingers of 0.148 um");
}

#[test]
fn dac_counts_and_sizes_just_past_their_limits_fail() {
    assert_fails_at("record_dac_units_17.toml", 28, "dac.units_per_step = 17 is outside 1 to 16");
    let record = record::load(&case("record_dac_units_16.toml")).unwrap();
    assert_eq!(record.dac.units_per_step, 16);
    assert_fails_at("record_dac_reference_units_17.toml", 29, "dac.reference_units = 17 is outside 1 to 16");
    assert_fails_at("record_dac_unit_w_0.14.toml", 30, "dac.unit_w_um = 0.14 is below 0.15");
    assert_fails_at("record_dac_unit_l_0.12.toml", 31, "dac.unit_l_um = 0.12 is below 0.13");
    assert_fails_at("record_dac_unit_ng_65.toml", 32, "dac.unit_ng = 65 is outside 1 to 64");
    assert_fails_at("record_dac_reference_w_0.49.toml", 33, "dac.reference_w_um = 0.49 is below 0.5");
    assert_fails_at("record_dac_reference_l_0.49.toml", 34, "dac.reference_l_um = 0.49 is below 0.5");
    assert_fails_at("record_dac_switch_w_0.14.toml", 35, "dac.switch_w_um_per_step = 0.14 is below 0.15");
}

#[test]
fn switch_fingers_past_64_fail() {
    assert_fails_at("record_dac_switch_fingers_65.toml", 37, "dac.switch_fingers_per_step = 65 is outside 1 to 64");
    let record = record::load(&case("record_dac_switch_fingers_64.toml")).unwrap();
    assert_eq!(record.dac.switch_fingers_per_step, 64);
}

#[test]
fn mirror_ratio_under_50_fails() {
    // 24 base units and 216 leg units over 5 reference units is 48, where 20 and 180 over 4 give 50
    assert_fails_at("record_dac_ratio_48.toml", 29, "the mirror ratio is 48.00, below 50");
    let record = record::load(&case("record_dac_ratio_50.toml")).unwrap();
    assert_eq!(record.dac.mirror_ratio(&record.tail), 50.0);
}

#[test]
fn base_leg_of_a_fraction_of_units_fails() {
    // a step of (22.5 - 2.26)/18 mA puts 2.01 steps, 8.04 units, in the base leg
    assert_fails_at("record_dac_base_fraction.toml", 28, "a base leg of 8.040 unit devices");
}

#[test]
fn reference_past_density_fails() {
    // 3.3 V over 0.9 x 6081 ohm is 0.6030 mA, 1.2059 mA per um of 0.5 um, where l = 11.8 um gives 1.1958
    assert_fails_at("record_dac_reference_11.7.toml", 33, "1.2059 mA per um");
    record::load(&case("record_dac_reference_11.8.toml")).unwrap();
}

#[test]
fn the_record_gives_the_plan_legs() {
    let record = record::load(&root_case("designs/vga.toml")).unwrap();
    let units: Vec<u32> = (1..=5).map(|leg| record.dac.leg_units(leg)).collect();
    assert_eq!(units, [12, 8, 8, 12, 32]);
    let hand = record::load(&root_case("designs/vga_hand.toml")).unwrap();
    assert_eq!(hand.dac.base_units(&hand.tail), 8);
    assert_eq!(hand.dac.mirror_ratio(&hand.tail), 80.0);
}

fn root_case(path: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..").join(path)
}

// BIAS NETWORKS

#[test]
fn input_network_past_its_resistance_fails() {
    // 17163 ohm over 15121 ohm is 8014 ohm, where a bottom of l = 29.4 um gives 7999
    assert_fails_at("record_bias_input_29.5.toml", 43, "each input sees 8014 ohm, above 8000 ohm");
    let record = record::load(&case("record_bias_input_29.4.toml")).unwrap();
    assert!((record.bias.input_ohm() - 7999.4).abs() < 0.1, "{}", record.bias.input_ohm());
}

#[test]
fn networks_past_their_current_fail() {
    // at 0.9 times the typical rppd the networks draw 0.4001 mA with a cascode bottom of 33.9 um, and 0.3997 with 34
    assert_fails_at("record_bias_cascode_33.9.toml", 40, "the networks draw 0.4001 mA at the fast corner, above 0.4");
    let record = record::load(&case("record_bias_cascode_34.0.toml")).unwrap();
    assert!((record.bias.supply_ma(0.9) - 0.3997).abs() < 1e-4, "{}", record.bias.supply_ma(0.9));
}

#[test]
fn bias_lengths_past_the_rppd_minimum_fail() {
    assert_fails_at("record_bias_w_0.49.toml", 40, "bias.w_um = 0.49 is below 0.5");
    assert_fails_at("record_bias_cascode_top_0.49.toml", 41, "bias.cascode_top_l_um = 0.49 is below 0.5");
    assert_fails_at("record_bias_input_bottom_0.49.toml", 44, "bias.input_bottom_l_um = 0.49 is below 0.5");
}

#[test]
fn record_without_bias_fails() {
    assert!(failure("record_bias_missing.toml").contains("`bias`"), "{}", failure("record_bias_missing.toml"));
}

#[test]
fn the_record_gives_the_plan_bias() {
    // the cascode base near 2.61 V and the inputs near 1.5 V at 3.3 V, from the kit's typical rppd
    let record = record::load(&root_case("designs/vga_hand.toml")).unwrap();
    let bias = &record.bias;
    println!(
        "cascode {:.4} V from {:.0} ohm, inputs {:.4} V from {:.0} ohm, {:.4} mA at typical",
        bias.cascode_v(),
        bias.cascode_ohm(),
        bias.input_v(),
        bias.input_ohm(),
        bias.supply_ma(1.0)
    );
    assert!((bias.cascode_v() - 2.63).abs() < 0.01 && (bias.input_v() - 1.55).abs() < 0.01);
}
