mod common;

use std::collections::BTreeMap;

use common::{hand_gain_db, read, root, size_inputs, SizeInputs as Inputs};
use manvel::model::size::confirm::Schematic;
use manvel::model::size::evaluate::Model;
use manvel::model::size::faults::{self, Catch, Fault, Point, TwoTone};
use manvel::model::size::spec::Figure;

// FIXTURES
// The op files and table in tests/fixtures/size are those of the hand-written record, against the locked
// limits.

fn inputs() -> Inputs {
    size_inputs("signoff/vga.limits.toml")
}

const CORNERS: [&str; 3] = ["typical", "slow", "fast"];

/// The record's clean code 5 on the schematic in the make size run of doc/sizing.md (Model error of each
/// code, of the record written by hand): IIP3 at the twotone bench's worst pair and gain at the ac bench's, at typical, slow
/// and fast.
const SCHEMATIC_IIP3_DBM: [f64; 3] = [-3.34, -3.48, -3.29];
const SCHEMATIC_GAIN_DB: [f64; 3] = [14.37, 13.70, 15.02];

fn schematic() -> Schematic {
    let mut figures = BTreeMap::new();
    for (index, corner) in CORNERS.iter().enumerate() {
        let mut values = BTreeMap::new();
        values.insert("twotone.iip3_dbm".to_string(), SCHEMATIC_IIP3_DBM[index]);
        values.insert("ac.gain_db".to_string(), SCHEMATIC_GAIN_DB[index]);
        for pair in faults::BRACKET {
            values.insert(format!("twotone.iip3_{pair}_dbm"), SCHEMATIC_IIP3_DBM[index]);
            values.insert(format!("twotone.gain_{pair}_db"), SCHEMATIC_GAIN_DB[index]);
        }
        figures.insert(corner.to_string(), values);
    }
    Schematic { figures }
}

// HALVED DEGENERATION
// signoff caught half_degeneration on the extracted vga of the record written by hand at -7.03, -6.96 and
// -7.20 dBm, with the second Re of that landing's fault drawn in the middle of the tail plate. The prediction
// must lie above it, since every term it leaves out lowers IIP3, and near it. At typical on the model alone, Re left whole gives -2.58 dBm, 3.2 dB above the band, and Re at a
// quarter -7.94 dBm, below what signoff measured.

const MEASURED_IIP3_DBM: [f64; 3] = [-7.03, -6.96, -7.20];

#[test]
fn the_halved_degeneration_lies_above_what_signoff_measured_and_near_it() {
    let inputs = inputs();
    let model = inputs.model();
    let alone = faults::catches(&model, &inputs.base, &Schematic::default()).unwrap();
    let corrected = faults::catches(&model, &inputs.base, &schematic()).unwrap();
    for (index, corner) in CORNERS.iter().enumerate() {
        let find = |catches: &[Catch]| {
            catches.iter().find(|c| c.fault == Fault::HalfDegeneration && c.corner == *corner).unwrap().clone()
        };
        let (alone, corrected) = (find(&alone), find(&corrected));
        let measured = MEASURED_IIP3_DBM[index];
        println!(
            "{corner}: {:.2} dBm on the model alone, {:.2} dBm less its error, {measured} dBm from signoff, margins {:.2} and {:.2} dB",
            alone.value, corrected.value, alone.margin, corrected.margin
        );
        assert!(alone.value > corrected.value && corrected.value > measured, "{corner}");
        assert!(alone.value - measured < 1.5 && corrected.value - measured < 0.75, "{corner}");
        assert!((corrected.margin - (-5.0 - corrected.value)).abs() < 1e-12 && corrected.margin > 0.0, "{corner}");
    }
}

#[test]
fn the_wiring_is_the_share_of_the_emitter_path_and_the_tail_plate_together() {
    let inputs = inputs();
    // Magic adds 0.0426 ohm from the emitters and 0.1021 ohm from TAIL over the schematic (README, Emitter and
    // tail wiring), 0.1447 ohm in all.
    let wiring = faults::wiring_ohm(&inputs.base);
    println!("wiring {wiring:.4} ohm");
    assert!((wiring - 0.04 * 4.4437).abs() < 1e-3 && wiring > 0.1447);
}

// UNDERSIZED TAIL
// By hand, each side carries an eighth of the model's code-5 tail, with gm lowered by high injection as in
// the ac bench's test, into RL parallel with 50 ohm. A factor of 2 in the current moves this figure by
// about 4 dB. signoff caught the fault at 7.63 dB at slow and 9.12 dB at fast on the extracted vga at the
// worst level pair (README, Faults table of Results), below the prediction.

fn quartered_by_hand(inputs: &Inputs, corner: &str) -> f64 {
    let (_, points) = inputs.model().dc_figures(&inputs.base, corner).unwrap();
    hand_gain_db(&inputs.base, points[5].tail_ma * 1e-3 / 4.0 / 2.0, 27.0, 50.0)
}

#[test]
fn the_quartered_tail_gain_matches_the_hand_estimate() {
    let inputs = inputs();
    let model = inputs.model();
    let predicted = faults::undersized_tail_gain(&model, &inputs.base, "typical").unwrap();
    let hand = quartered_by_hand(&inputs, "typical");
    println!("typical: {predicted:.2} dB from the model, {hand:.2} dB by hand");
    assert!((predicted - hand).abs() < 1.0);

    for (corner, measured) in [("slow", 7.63), ("fast", 9.12)] {
        let predicted = faults::undersized_tail_gain(&model, &inputs.base, corner).unwrap();
        println!("{corner}: {predicted:.2} dB from the model, {measured} dB from signoff");
        assert!(predicted > measured && predicted - measured < 1.5, "{corner}");
    }
}

// GM3 SIGN
// make trust on the schematic of the record at typical, with the gm3 fault and without it (the model note,
// Trust and The gm3 sign fault): the transient of each code, the flipped model's IIP3 and its margins.

const TRANSIENT: [(f64, f64); 6] = [(2.87, -15.13), (8.67, -12.27), (10.45, -10.59), (11.63, -9.09), (12.79, -7.11), (14.42, -3.00)];
const FLIPPED_IIP3_DBM: [f64; 6] = [-19.31, -15.54, -13.62, -11.99, -9.92, -5.74];
const TRUST_MARGINS_DB: [f64; 6] = [2.19, 1.27, 1.03, 0.90, 0.81, 0.74];

#[test]
fn the_flipped_model_gives_make_trusts_margins_on_the_record() {
    let inputs = inputs();
    let codes = faults::gm3_flipped(&inputs.model(), &inputs.base, "typical").unwrap();
    for (code, (clean, flipped)) in codes.iter().enumerate() {
        let (gain_db, iip3_dbm) = TRANSIENT[code];
        let transient = TwoTone { gain_db, iip3_dbm };
        let margin = faults::gm3_margin(code as u32, *flipped, transient);
        let clean_margin = faults::gm3_margin(code as u32, *clean, transient);
        println!(
            "code {code}: flipped IIP3 {:.2} dBm against {:.2}, margin {margin:.2} dB against {:.2}, clean {clean_margin:.2} dB",
            flipped.iip3_dbm, FLIPPED_IIP3_DBM[code], TRUST_MARGINS_DB[code]
        );
        assert!((flipped.iip3_dbm - FLIPPED_IIP3_DBM[code]).abs() < 0.1, "code {code}");
        assert!((margin - TRUST_MARGINS_DB[code]).abs() < 0.1, "code {code}");
        assert!(clean_margin < 0.0, "code {code}: the clean model lies outside the bands");
    }
}

#[test]
fn code_5_takes_the_mean_of_the_bracketing_runs() {
    let mut figures = BTreeMap::new();
    let mut values = BTreeMap::new();
    for (key, value) in [("iip3_1p08_0_dbm", -3.2), ("iip3_1p32_0_dbm", -2.8), ("gain_1p08_0_db", 14.3), ("gain_1p32_0_db", 14.5)] {
        values.insert(format!("twotone.{key}"), value);
    }
    figures.insert("typical".to_string(), values);
    let transient = faults::bracketed(&Schematic { figures }, "typical").unwrap();
    assert!((transient.iip3_dbm + 3.0).abs() < 1e-12 && (transient.gain_db - 14.4).abs() < 1e-12);
}

// CASCODE SHORT
// The cargo test cascode_short_lifts_vce_over_the_row sees 1.69 V on the schematic at typical, and signoff
// 1.696 V at slow on the extracted vga (README, Faults). A factor of 2 in the tail or RL moves the hand
// figure by about 50 mV.

#[test]
fn the_cascode_short_by_hand_matches_the_dc_bench() {
    let inputs = inputs();
    for (corner, measured, band) in [("typical", 1.69, 0.01), ("slow", 1.696, 0.02)] {
        let short = faults::Short::of(&inputs.model(), &inputs.base, corner).unwrap();
        println!("{corner}: joint {:.4} V, VCE {:.4} V against {measured} V", short.joint_v(), short.vce_v());
        assert!((short.vce_v() - measured).abs() < band, "{corner}");

        let doubled = faults::Short { tail_ma: 2.0 * short.tail_ma, ..short };
        assert!(short.vce_v() - doubled.vce_v() > 0.04, "{corner}: twice the tail");
    }
}

#[test]
fn a_smaller_cascode_lowers_the_vce_by_its_vbe() {
    let inputs = inputs();
    let short = faults::Short::of(&inputs.model(), &inputs.base, "typical").unwrap();
    let smaller = faults::Short { input_area: 32.0, cascode_area: 18.0, ..short };
    let step = short.vce_v() - smaller.vce_v();
    let expected = short.thermal_v * (32.0f64 / 18.0).ln();
    println!("VCE falls by {:.2} mV, {:.2} mV by hand", step * 1e3, expected * 1e3);
    assert!((step - expected).abs() < 1e-9 && step > 0.0);
}

// THIN CATCHES

fn catch(fault: Fault, corner: &str, margin: f64) -> Catch {
    Catch {
        fault,
        row: "row".to_string(),
        corner: corner.to_string(),
        value: 0.0,
        predicted: String::new(),
        limit: String::new(),
        margin,
    }
}

#[test]
fn a_catch_just_under_its_bound_is_thin_and_just_over_it_is_not() {
    for fault in [Fault::HalfDegeneration, Fault::UndersizedTail, Fault::Gm3Sign] {
        assert!(catch(fault, "slow", 0.999).thin(), "{}", fault.name());
        assert!(!catch(fault, "slow", 1.001).thin(), "{}", fault.name());
    }
    assert!(catch(Fault::CascodeShort, "slow", 0.0499).thin());
    assert!(!catch(Fault::CascodeShort, "slow", 0.0501).thin());
    assert!(catch(Fault::HalfDegeneration, "slow", f64::NAN).thin());
    assert!(catch(Fault::HalfDegeneration, "slow", -0.5).thin());
}

#[test]
fn the_least_margin_is_taken_in_either_order() {
    let (thick, thin) = (catch(Fault::HalfDegeneration, "fast", 1.4), catch(Fault::HalfDegeneration, "slow", 0.6));
    let other = catch(Fault::UndersizedTail, "typical", 0.1);
    for catches in [vec![thick.clone(), other.clone(), thin.clone()], vec![thin.clone(), other.clone(), thick.clone()]] {
        assert_eq!(faults::least(&catches, Fault::HalfDegeneration).unwrap().corner, "slow");
        assert_eq!(faults::least(&catches, Fault::UndersizedTail).unwrap().corner, "typical");
        assert!(faults::least(&catches, Fault::CascodeShort).is_none());
    }
}

#[test]
fn the_section_names_each_thin_catch_with_its_pending_row() {
    let points = [
        Point { name: "chosen point".to_string(), measured: false, catches: vec![catch(Fault::CascodeShort, "fast", 0.19)] },
        Point {
            name: "base record".to_string(),
            measured: false,
            catches: vec![catch(Fault::HalfDegeneration, "slow", 0.48), catch(Fault::HalfDegeneration, "fast", 1.2)],
        },
    ];
    let mut text = String::new();
    faults::section(&mut text, &points);
    for part in [
        "## Planted faults",
        "### Chosen point",
        "Every catch of the chosen point is at least 1 dB",
        "### Base record",
        "- `manvel:fault:half_degeneration_margin`: row at slow by 0.48 dB.",
        "This run has no schematic run.",
    ] {
        assert!(text.contains(part), "the section lacks `{part}`:\n{text}");
    }
    assert!(!text.contains("row at fast by 1.20 dB"), "{text}");
}

// The model alone on the record, as make size-check runs it, and each thin catch has its row.
#[test]
fn every_thin_catch_of_the_written_record_is_a_listed_miss() {
    // The report of make size names the pending row of every thin catch of the chosen point, the record it
    // wrote.
    let report = read(&root().join("doc/sizing.md"));
    let pending = read(&root().join("signoff/pending"));
    let section = report.split("## Planted faults").nth(1).expect("doc/sizing.md has no Planted faults section");
    let chosen = section.split("### Base record").next().unwrap();
    assert!(chosen.contains("### Chosen point"), "the section has no chosen point");
    let rows: Vec<&str> = chosen
        .lines()
        .filter_map(|line| line.strip_prefix("- `"))
        .filter_map(|line| line.split('`').next())
        .collect();
    for row in &rows {
        assert!(pending.lines().any(|line| line.starts_with(&format!("{row} "))), "signoff/pending lacks {row}");
    }

    // Each thin catch of the base record on the model alone comes out in the same list form.
    let inputs = inputs();
    let catches = faults::catches(&inputs.model(), &inputs.base, &Schematic::default()).unwrap();
    assert_eq!(catches.len(), 3 * 9);
    let thin: Vec<_> = catches.iter().filter(|catch| catch.thin()).map(|catch| catch.fault.pending()).collect();
    assert!(thin.contains(&"manvel:fault:half_degeneration_margin"), "{thin:?}");
}

// MISSING INPUTS

#[test]
fn a_missing_row_corner_or_schematic_figure_fails() {
    let inputs = inputs();

    let mut spec = inputs.spec.clone();
    spec.rows.retain(|row| row.figure != Figure::Iip3);
    let model = Model { spec: &spec, ..inputs.model() };
    let error = faults::catches(&model, &inputs.base, &Schematic::default()).unwrap_err().to_string();
    assert!(error.contains("no row of twotone.iip3_dbm"), "{error}");

    let mut baseline = inputs.baseline.clone();
    baseline.corners.retain(|corner| corner.name != "slow");
    let model = Model { baseline: &baseline, ..inputs.model() };
    let error = format!("{:#}", faults::catches(&model, &inputs.base, &Schematic::default()).unwrap_err());
    assert!(error.contains("no op of corner slow"), "{error}");

    let mut partial = schematic();
    partial.figures.get_mut("fast").unwrap().remove("twotone.gain_1p32_0_db");
    let error = format!("{:#}", faults::catches(&inputs.model(), &inputs.base, &partial).unwrap_err());
    assert!(error.contains("printed no twotone.gain_1p32_0_db"), "{error}");

    let mut partial = schematic();
    partial.figures.get_mut("typical").unwrap().remove("twotone.iip3_dbm");
    let error = format!("{:#}", faults::catches(&inputs.model(), &inputs.base, &partial).unwrap_err());
    assert!(error.contains("printed no twotone.iip3_dbm"), "{error}");
}

