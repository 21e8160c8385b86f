mod common;

use std::f64::consts::PI;
use std::path::Path;
use std::process::Command;

use common::{read, root, test_folder};
use manvel::model::op::{self, Found, Role, Side};
use volterra::figures::{available_dbm, figures, Tone};
use volterra::vga::{predict, Side as HalfSide};
use volterra::Complex64;

/// benches/spectrum.py on one record, with its figures.
fn spectrum(record: &Path) -> Vec<(String, f64)> {
    let run = Command::new("python3").arg(root().join("benches/spectrum.py")).arg(record).output().expect("cannot run python3");
    let stdout = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "spectrum.py failed: {stdout}{}", String::from_utf8_lossy(&run.stderr));
    spice::read_values(&stdout).unwrap()
}

fn figure(figures: &[(String, f64)], name: &str) -> f64 {
    common::figure(figures, name)
}

// IDEAL CUBIC ELEMENT
// The element of the spectrum tests, y = a1 x + a3 x^3 of the differential EMF x, with a1 = 2.5 and an
// intercept of 0 dBm. Its half circuit sees half of x and gives half of y, so its kernels are a1 and 4 a3.
// By hand the gain is 20 log10(2 a1) = 13.98 dB and IIP3 is 0 dBm.

#[test]
fn the_cubic_element_gives_the_same_gain_and_iip3_as_the_spectrum() {
    let (a1, a3) = (2.5, -4.0 * 2.5 / (3.0 * 0.8));
    let emf_peak = op::BENCH.emf_peak_v;
    let tone = Tone {
        first: Complex64::new(a1, 0.0),
        own: Complex64::new(4.0 * a3, 0.0),
        cross: Complex64::new(4.0 * a3, 0.0),
        product: Complex64::new(4.0 * a3, 0.0),
    };
    let model = figures(&tone, &tone, emf_peak);

    let folder = test_folder("the_cubic_element_gives_the_same_gain_and_iip3_as_the_spectrum");
    let record = folder.join("cubic.txt");
    let mut text = String::from(" time vout vemf\n");
    for step in 0..=25_000 {
        let time = step as f64 * 2e-12;
        let x = 2.0 * emf_peak * ((2.0 * PI * op::BENCH.lower_hz * time).sin() + (2.0 * PI * op::BENCH.upper_hz * time).sin());
        text.push_str(&format!("{time:.15e} {:.15e} {x:.15e}\n", a1 * x + a3 * x.powi(3)));
    }
    std::fs::write(&record, text).unwrap();
    let bench = spectrum(&record);

    let hand_gain = 20.0 * (2.0 * a1).log10();
    let hand_iip3 = 10.0 * (4.0 * a1 / (3.0 * a3.abs()) / 800.0 / 1e-3).log10();
    println!("pin {:.3} dBm, model {:.3} dBm", figure(&bench, "pin_dbm"), model.pin_dbm);
    println!("gain: model {:.3} dB small-signal, {:.3} dB under two tones, spectrum {:.3} dB, hand {hand_gain:.3} dB", model.gain_db, model.two_tone_gain_db, figure(&bench, "gain_db"));
    println!("IIP3: model {:.3} dBm, spectrum {:.3} dBm, hand {hand_iip3:.3} dBm", model.iip3_dbm, figure(&bench, "iip3_dbm"));
    assert!((model.pin_dbm - available_dbm(2.0 * emf_peak)).abs() < 1e-9 && (model.pin_dbm + 30.0).abs() < 0.01);
    assert!((model.gain_db - hand_gain).abs() < 1e-9, "small-signal gain {} against {hand_gain} by hand", model.gain_db);
    assert!((model.two_tone_gain_db - figure(&bench, "gain_db")).abs() <= 0.1, "two-tone gain against the spectrum");
    assert!((model.iip3_dbm - figure(&bench, "iip3_dbm")).abs() <= 0.1, "IIP3 against the spectrum");
    assert!((model.small_signal_iip3_dbm - hand_iip3).abs() <= 0.1, "IIP3 from the kernels against {hand_iip3} by hand");
    assert!((model.iip3_dbm - hand_iip3).abs() <= 0.1, "IIP3 against {hand_iip3} by hand");
}

// SINGLE DEGENERATED STAGE
// One npn13G2 of Nx = 10 with Re = 5 ohm at 5 mA between the twotone bench's source and load. With
// degeneration the internal base-emitter voltage is not the base's voltage to ground, so a model whose
// sources follow the wrong one misses here, where the paper's grounded-emitter stage can't tell.

const GAIN_BAND_DB: f64 = 0.5;
const IIP3_BAND_DB: f64 = 1.0;

#[test]
fn a_degenerated_stage_matches_a_two_tone_transient() {
    let folder = test_folder("a_degenerated_stage_matches_a_two_tone_transient");
    let pdk_root = std::path::PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT is not set"));
    let corners = op::corners(&root().join("signoff/vga.limits.toml")).unwrap();
    let typical = corners.iter().find(|corner| corner.name == "typical").unwrap();

    let case = read(&root().join("tests/cases/single_stage.sp"));
    let (title, body) = case.split_once('\n').unwrap();
    let found = Found { path: "xq1".to_string(), role: Role::Input, side: Side::P, nx: 10 };
    let body = body.replace("* DEVICE PROBES\n", &op::device_probes(&found.path));
    assert!(body.contains("@q.xq1.qnpn13g2[ic]"), "the case has no place for the device probes");
    let deck = format!("{title}\n{}{body}", op::header(typical, &pdk_root).unwrap());
    let values = op::values(&op::run(&folder, &deck, "", &pdk_root).unwrap()).unwrap();

    let point = op::device_point(&values, 0, &found).unwrap();
    println!("IC {:.4} mA", point.ic_a * 1e3);
    let sink_f = 1e-6;
    let side = HalfSide {
        input: manvel::model::predict::transistor(&[&point], typical.temp).unwrap(),
        input_count: 1,
        cascode: None,
        degeneration_ohm: 5.0,
        wiring_ohm: 0.0,
        load_ohm: 50.0,
        output_f: 0.0,
        bias_ohm: 7.9e3,
        // the sink is the stage's tail, and the half circuit takes half of what it is given
        tail: volterra::vga::tail_frequencies(&op::BENCH)
            .iter()
            .map(|&hertz| (hertz, Complex64::new(0.0, 2.0 * 2.0 * PI * hertz * sink_f)))
            .collect(),
    };
    let model = predict(&side, &op::BENCH).unwrap().full;
    let bench = spectrum(&folder.join("twotone"));

    let (gain, iip3) = (figure(&bench, "gain_db"), figure(&bench, "iip3_dbm"));
    println!("two-tone gain: model {:.3} dB, ngspice {gain:.3} dB", model.two_tone_gain_db);
    println!("IIP3: model {:.3} dBm, ngspice {iip3:.3} dBm", model.iip3_dbm);
    assert!((model.two_tone_gain_db - gain).abs() <= GAIN_BAND_DB, "gain {} dB against {gain} dB", model.two_tone_gain_db);
    assert!((model.iip3_dbm - iip3).abs() <= IIP3_BAND_DB, "IIP3 {} dBm against {iip3} dBm", model.iip3_dbm);
}
