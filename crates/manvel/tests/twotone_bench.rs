use manvel::ac::read_gains;
use manvel::bench::level_pair;

mod common;
use common::{figure, read, root, simulate, test_folder, typical_corner, write_schematics, BOLTZMANN_J_PER_K};

/// Two tones at -30 dBm compress the code-5 fundamental by about 0.05 dB, and the two benches see the same
/// schematic, so the gains agree to about that. A factor of 2 in either bench's reference is 6 dB.
const GAIN_BAND_DB: f64 = 0.5;

// TWO-TONE GAIN AGAINST THE AC BENCH

#[test]
fn two_tone_gain_of_each_pair_matches_the_ac_bench() {
    let folder = test_folder("two_tone_gain_of_each_pair_matches_the_ac_bench");
    write_schematics(&folder);

    let twotone = simulate(&folder, "twotone", "typical", "twotone", &[]);
    simulate(&folder, "ac", "typical", "ac", &[]);
    let rows = read_gains(&read(&folder.join("ac/spec/ac/typical/gain.txt"))).unwrap();
    let mut least = f64::INFINITY;
    for (high, low, name) in [(0.9, 0.3, "0p9_0p3"), (1.08, 0.0, "1p08_0"), (1.32, 0.0, "1p32_0")] {
        let pair = level_pair(high, low).unwrap();
        let ac_db = rows.iter().find(|row| row.pair == pair && row.code == 5).expect("no code 5 in gain.txt").gain_db;
        let two_tone_db = figure(&twotone, &format!("gain_{name}_db"));
        let iip3_dbm = figure(&twotone, &format!("iip3_{name}_dbm"));
        least = least.min(iip3_dbm);
        println!("code-5 gain at {high}/{low} V: {two_tone_db:.3} dB under two tones, {ac_db:.3} dB from ac, IIP3 {iip3_dbm:.2} dBm");
        assert!((two_tone_db - ac_db).abs() <= GAIN_BAND_DB, "two-tone gain {two_tone_db} dB against {ac_db} dB from ac at {high}/{low} V");
    }
    assert_eq!(figure(&twotone, "iip3_dbm"), least, "iip3_dbm is not the least of the pairs");
}

// NOISE FIGURE OF AN IDEAL ELEMENT

// A 100 ohm resistor Rp across the inputs, read without noise. Its noise current, referred to the EMF
// through the source loop of 2 x 50 ohm and both coupling capacitors, gives F = 1 + (T/T0) |Zs|^2/(Rs Rp).
const SOURCE_OHM: f64 = 100.0;
const SHUNT_OHM: f64 = 100.0;
const COUPLING_F: f64 = 10e-12;
const FREQUENCY_HZ: f64 = 2.4e9;
const STANDARD_K: f64 = 290.0;

/// The bench temperature in place of the 290 K reference reads 0.08 dB low, and one source resistor in
/// place of both 1.8 dB high.
const NF_BAND_DB: f64 = 0.02;

#[test]
fn noise_figure_of_an_ideal_element_matches_hand_calculation() {
    let folder = test_folder("noise_figure_of_an_ideal_element_matches_hand_calculation");
    write_schematics(&folder);
    std::fs::copy(root().join("tests/cases/noise_ideal_vga.spice"), folder.join("vga.spice")).unwrap();

    let (_, temp_c) = typical_corner();
    let kelvin = temp_c + 273.15;
    let reactance = 2.0 / (2.0 * std::f64::consts::PI * FREQUENCY_HZ * COUPLING_F);
    let loop_squared = SOURCE_OHM * SOURCE_OHM + reactance * reactance;
    let factor = 1.0 + kelvin / STANDARD_K * loop_squared / (SOURCE_OHM * SHUNT_OHM);
    let hand_db = 10.0 * factor.log10();
    let input_nv = (4.0 * BOLTZMANN_J_PER_K * kelvin * (SOURCE_OHM + loop_squared / SHUNT_OHM)).sqrt() * 1e9;

    let figures = simulate(&folder, "noise", "typical", "signoff", &[]);
    let nf_db = figure(&figures, "nf_db");
    println!("nf {nf_db:.4} dB from the bench, {hand_db:.4} dB by hand");
    println!("input noise {:.4} nV/rtHz from the bench, {input_nv:.4} by hand", figure(&figures, "input_noise_nv"));
    assert!((nf_db - hand_db).abs() <= NF_BAND_DB, "nf {nf_db} dB against {hand_db} dB by hand");
    assert!((figure(&figures, "input_noise_nv") / input_nv - 1.0).abs() <= 0.002);
    assert!((figure(&figures, "source_temperature_k") - kelvin).abs() <= 0.05);
}
