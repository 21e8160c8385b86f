mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use common::{read, root, size_fixtures as fixtures, size_inputs as inputs, test_folder, SizeInputs as Inputs};
use manvel::record::{self, Pair, Resistor};
use manvel::model::size::confirm::{self, Schematic};
use manvel::model::size::evaluate::{self as model, Model, Shifts};
use manvel::model::size::search::{self, Settings};
use manvel::model::size::report;
use manvel::model::size::space::{self, Candidate, Space};
use manvel::model::size::spec::{self, Bound, Figure, Specification};
use manvel::model::table;

// FIXTURES
// The op files and table in tests/fixtures/size were made by make size-fixtures from the copy of the
// record beside them, and dc_typical.txt, ramp_typical.txt and ac_sweep_typical.txt are the dc, ramp and
// ac benches' tables of that record on its schematic at typical, from the schematic runs of make size.

fn test_space() -> Space {
    space::load(&root().join("tests/cases/size_space.toml")).unwrap()
}

/// The record's own sizes at `max_ma`, a point of the test space.
fn candidate(max_ma: f64) -> Candidate {
    Candidate {
        input: Pair { nx: 10, parallel: 2 },
        cascode: Pair { nx: 10, parallel: 2 },
        degeneration: Resistor { w_um: 45.0, l_um: 0.5 },
        load: Resistor { w_um: 12.0, l_um: 2.0 },
        max_ma,
        base_units: 8,
    }
}

fn model_only(folder: &Path) -> Settings {
    Settings { rounds: 1, confirm: 0, jobs: 2, out: folder.to_path_buf() }
}

/// The model's first candidate. The whole search, which draws it too, runs in
/// the_command_chooses_on_the_model_alone_and_writes_its_report.
fn chosen(inputs: &Inputs, candidates: &[Candidate]) -> Candidate {
    let evaluations = search::evaluate_all(&inputs.model(), candidates, &Shifts::default(), 2);
    let order = search::ranking(&evaluations);
    evaluations[*order.first().expect("a candidate meets every row")].candidate.clone()
}

// THE SEARCH ON THE MODEL

#[test]
fn the_least_current_of_two_that_meet_every_row_is_chosen_in_either_order() {
    let mut inputs = inputs("tests/cases/size_limits.toml");
    inputs.spec = with_limit(&inputs.spec, "supply", 24.0);
    let (low, high) = (candidate(18.0), candidate(20.0));
    for point in [&low, &high] {
        let evaluation = inputs.model().evaluate(point, &Shifts::default());
        assert!(evaluation.feasible(), "{} misses {:?}", point.label(), evaluation.misses);
    }
    assert_eq!(chosen(&inputs, &[low.clone(), high.clone()]), low);
    assert_eq!(chosen(&inputs, &[high.clone(), low.clone()]), low);
}

#[test]
fn a_candidate_that_misses_a_row_loses_to_one_of_more_current_in_either_order() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let (short, enough) = (candidate(12.0), candidate(18.0));
    let evaluation = inputs.model().evaluate(&short, &Shifts::default());
    assert!(evaluation.misses.iter().any(|miss| miss.row == "iip3"), "12 mA should miss iip3: {:?}", evaluation.misses);
    assert_eq!(chosen(&inputs, &[short.clone(), enough.clone()]), enough);
    assert_eq!(chosen(&inputs, &[enough.clone(), short.clone()]), enough);
}

#[test]
fn a_specification_that_no_candidate_meets_fails_and_names_its_row() {
    let inputs = inputs("tests/cases/size_limits_unmet.toml");
    let folder = test_folder("a_specification_that_no_candidate_meets");
    let error = search::search(&inputs.model(), &test_space().candidates(), &model_only(&folder), &mut |_| {}).unwrap_err().to_string();
    // The 20 mA candidates stop at the supply row, and every other one misses gain.
    assert!(error.contains("no candidate meets every row: gain binds, missed by 36 of 54"), "{error}");
}

/// One model-only run of the command on the test specification and space, writing its record and report
/// into `folder`.
fn model_only_run(folder: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_manvel"))
        .args(["size", "--design", "tests/fixtures/size/vga.toml", "--limits", "tests/cases/size_limits.toml"])
        .args(["--space", "tests/cases/size_space.toml", "--op", "tests/fixtures/size", "--confirm", "0", "--jobs", "2", "--out"])
        .arg(folder)
        .arg("--write")
        .arg(folder.join("vga.toml"))
        .arg("--report")
        .arg(folder.join("report.md"))
        .current_dir(root())
        .output()
        .unwrap()
}

#[test]
fn the_command_chooses_on_the_model_alone_and_writes_its_record_and_report() {
    let folder = test_folder("the_command_chooses_on_the_model_alone");
    let run = model_only_run(&folder);
    let stdout = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "{stdout}{}", String::from_utf8_lossy(&run.stderr));

    // The choice is the model's best that draws, or its best where none of the first 64 draws.
    let label = stdout.lines().find_map(|line| line.strip_prefix("chosen on the model alone: ")).expect("no choice").to_string();
    let inputs = inputs("tests/cases/size_limits.toml");
    let candidates = test_space().candidates();
    let evaluations = search::evaluate_all(&inputs.model(), &candidates, &Shifts::default(), 2);
    let order = search::ranking(&evaluations);
    let choice = order.iter().map(|&index| &evaluations[index]).find(|evaluation| evaluation.candidate.label() == label).expect("the choice meets every row");

    // The record is the choice's derived record, under a first line that names the command.
    let text = read(&folder.join("vga.toml"));
    let first = text.lines().next().unwrap();
    assert!(first.starts_with("# manvel size wrote this record: manvel size --design tests/fixtures/size/vga.toml"), "{first}");
    assert_eq!(&record::parse(&text, Path::new("written")).unwrap(), choice.record.as_ref().unwrap());

    let report = read(&folder.join("report.md"));
    for part in ["## Search space", "That is 54 candidates a round.", "## Chosen point", "## Rows on the model", "| written record |", "## Planted faults", "| half_degeneration | iip3 | slow |", "This run has no schematic run."] {
        assert!(report.contains(part), "the report lacks `{part}`");
    }
    report::check_written(&report, &folder.join("vga.toml"), &folder.join("vga.toml")).unwrap();

    // A second run with the same inputs writes the same record and report.
    let first_record = text;
    let again = model_only_run(&folder);
    assert!(again.status.success(), "{}", String::from_utf8_lossy(&again.stderr));
    assert_eq!(read(&folder.join("vga.toml")), first_record);
    assert_eq!(read(&folder.join("report.md")), report);
}

#[test]
fn the_command_will_not_write_over_its_base_record() {
    let folder = test_folder("the_command_will_not_write_over_its_base_record");
    let base = folder.join("base.toml");
    std::fs::copy(fixtures().join("vga.toml"), &base).unwrap();
    let run = Command::new(env!("CARGO_BIN_EXE_manvel"))
        .args(["size", "--design"])
        .arg(&base)
        .args(["--limits", "tests/cases/size_limits.toml", "--space", "tests/cases/size_space.toml", "--op", "tests/fixtures/size"])
        .args(["--confirm", "0", "--write"])
        .arg(&base)
        .current_dir(root())
        .output()
        .unwrap();
    assert!(!run.status.success());
    assert!(String::from_utf8_lossy(&run.stderr).contains("would replace the base record"));
    assert_eq!(read(&base), read(&fixtures().join("vga.toml")));
}

// THE WRITTEN RECORD

/// The committed record is the one that make size wrote, by the hash in its report.
#[test]
fn the_committed_record_is_the_one_the_sizing_report_wrote() {
    let report = read(&root().join("doc/sizing.md"));
    report::check_written(&report, Path::new("designs/vga.toml"), &root().join("designs/vga.toml")).unwrap();
    let first = read(&root().join("designs/vga.toml")).lines().next().unwrap().to_string();
    assert!(first.starts_with("# manvel size wrote this record: manvel size "), "{first}");
}

#[test]
fn a_record_changed_by_one_value_fails_the_hash_check() {
    let folder = test_folder("a_record_changed_by_one_value_fails_the_hash_check");
    let record = root().join("designs/vga.toml");
    let hash = manvel::model::op::record_sha256(&record).unwrap();
    let report = format!("# Sizing of vga\n\n| output | file | SHA-256 |\n|---|---|---|\n| {} | `designs/vga.toml` | `{hash}` |\n", report::WRITTEN);
    report::check_written(&report, Path::new("designs/vga.toml"), &record).unwrap();

    let text = read(&record);
    let changed = folder.join("vga.toml");
    assert!(text.contains("tap_um = 0.78\n"));
    std::fs::write(&changed, text.replacen("tap_um = 0.78\n", "tap_um = 0.79\n", 1)).unwrap();
    let error = report::check_written(&report, Path::new("designs/vga.toml"), &changed).unwrap_err().to_string();
    assert!(error.contains("where the sizing report gives"), "{error}");

    let none = report.replace("| written record |", "| another record |");
    let error = report::check_written(&none, Path::new("designs/vga.toml"), &record).unwrap_err().to_string();
    assert!(error.contains("0 rows of the written record"), "{error}");
    let twice = format!("{report}{}", report.lines().last().unwrap());
    assert!(report::check_written(&twice, Path::new("designs/vga.toml"), &record).unwrap_err().to_string().contains("2 rows"));
}

#[test]
fn the_command_fails_on_a_specification_that_no_candidate_meets() {
    let folder = test_folder("the_command_fails_on_a_specification");
    let run = Command::new(env!("CARGO_BIN_EXE_manvel"))
        .args(["size", "--design", "tests/fixtures/size/vga.toml", "--limits", "tests/cases/size_limits_unmet.toml"])
        .args(["--space", "tests/cases/size_space.toml", "--op", "tests/fixtures/size", "--confirm", "0", "--out"])
        .arg(&folder)
        .current_dir(root())
        .output()
        .unwrap();
    assert!(!run.status.success());
    assert!(String::from_utf8_lossy(&run.stderr).contains("gain binds"), "{}", String::from_utf8_lossy(&run.stderr));
}

// GUARD BANDS
// Each predicted row's limit is set so that the record's own figure at one corner lies 1e-3 past its band,
// and then 1e-3 inside it. The first must miss that row at that corner alone, and the second must meet it.

fn with_limit(spec: &Specification, name: &str, limit: f64) -> Specification {
    let mut spec = spec.clone();
    let row = spec.rows.iter_mut().find(|row| row.name == name).unwrap();
    row.bound = match row.bound {
        Bound::Min(_) => Bound::Min(limit),
        Bound::Max(_) => Bound::Max(limit),
    };
    spec
}

#[test]
fn each_band_misses_just_past_it_and_meets_just_inside() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let point = candidate(18.0);
    let clean = inputs.model().evaluate(&point, &Shifts::default());
    assert!(clean.feasible(), "{:?}", clean.misses);

    // The VCE and vbc rows also set the cascode window, so a tighter one moves the derived network with it,
    // and the_window_moves_by_the_vce_band holds their band.
    for name in ["gain", "gain_range", "monotonic", "bandwidth", "iip3", "supply", "tail_budget"] {
        let row = inputs.spec.rows.iter().find(|row| row.name == name).unwrap();
        let value = clean.figure("slow", row.figure).unwrap();
        let band = row.band();
        for (step, misses) in [(1e-3, true), (-1e-3, false)] {
            // A minimum row's target is limit + band, a maximum row's is limit - band.
            let limit = match row.bound {
                Bound::Min(_) => value - band + step,
                Bound::Max(_) => value + band - step,
            };
            let limit = if row.figure == Figure::Bandwidth { (value + step) / (1.0 + spec::BANDWIDTH_BAND) } else { limit };
            let spec = with_limit(&inputs.spec, name, limit);
            let model = Model { spec: &spec, ..inputs.model() };
            let evaluation = model.evaluate(&point, &Shifts::default());
            let found: Vec<_> = evaluation.misses.iter().map(|miss| (miss.row.as_str(), miss.corner.as_str())).collect();
            if misses {
                assert!(found.contains(&(name, "slow")), "{name} at limit {limit}: {found:?}");
                assert!(found.iter().all(|(row, _)| *row == name), "{name} at limit {limit}: {found:?}");
            } else {
                assert!(!found.iter().any(|(row, corner)| *row == name && *corner == "slow"), "{name} at limit {limit}: {found:?}");
            }
        }
    }
}

#[test]
fn the_bands_are_those_of_the_plan() {
    let spec = spec::load(&root().join("signoff/vga.limits.toml")).unwrap();
    let band = |name: &str| spec.rows.iter().find(|row| row.name == name).unwrap().band();
    assert_eq!(band("gain"), 0.5);
    assert_eq!(band("iip3"), 1.0);
    assert!((band("bandwidth") - 0.8).abs() < 1e-12);
    assert_eq!(band("supply"), 0.5);
    assert_eq!(band("vce_dc"), 0.05);
    assert_eq!(band("vce_ramp"), 0.05);
    assert_eq!(band("mos_dc"), 0.0);
    assert_eq!(band("vbc"), 0.0);
    assert_eq!(band("tail_budget"), 0.0);
    assert!(spec.stretch.contains(&"nf".to_string()) && spec.stretch.contains(&"gain_sigma".to_string()));
}

#[test]
fn the_derived_network_lies_in_the_middle_of_its_window() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let point = candidate(18.0);
    let evaluation = inputs.model().evaluate(&point, &Shifts::default());
    assert!(evaluation.feasible(), "{:?}", evaluation.misses);
    let record = evaluation.record.as_ref().unwrap();

    // The window from a second dc solution at the derived network lies about its ratio to within the 10 nm
    // of the lengths and the second linear step, a few tenths of a millivolt.
    let ratio = record.bias.cascode_v() / 3.3;
    let (lowest, highest) = inputs.model().window(record, &Shifts::default()).unwrap();
    println!("window {lowest:.4} to {highest:.4} of VDD, the network at {ratio:.4}");
    assert!(lowest < ratio && ratio < highest);
    assert!((ratio - (lowest + highest) / 2.0).abs() < 5e-4, "{ratio} against {}", (lowest + highest) / 2.0);

    // The series resistance is the base record's, 23726 ohm with the typical rppd, to the lengths' 10 nm.
    let series = |bias: &record::Bias| manvel::kit::rppd_ohm(bias.w_um, bias.cascode_top_l_um) + manvel::kit::rppd_ohm(bias.w_um, bias.cascode_bottom_l_um);
    assert!((series(&inputs.base.bias) - 23725.7).abs() < 1.0, "{}", series(&inputs.base.bias));
    assert!((series(&record.bias) / series(&inputs.base.bias) - 1.0).abs() < 1e-3);
}

#[test]
fn the_window_moves_by_the_vce_band() {
    // The cascode's VCE at code 0 sets the lower bound. A limit 50 mV lower raises it by 0.05/3.3 of VDD,
    // the band once, and twice the band would move it twice as far.
    let inputs = inputs("tests/cases/size_limits.toml");
    let (lowest, _) = inputs.model().window(&inputs.base, &Shifts::default()).unwrap();
    let spec = with_limit(&inputs.spec, "vce_dc", 1.45);
    let (moved, _) = Model { spec: &spec, ..inputs.model() }.window(&inputs.base, &Shifts::default()).unwrap();
    println!("lower bound {lowest:.5} and {moved:.5} of VDD");
    assert!((moved - lowest - 0.05 / 3.3).abs() < 1e-9);
}

#[test]
fn a_shut_window_refuses_the_candidate_and_names_its_rows() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let point = candidate(18.0);
    let spec = with_limit(&inputs.spec, "vce_dc", 1.0);
    let model = Model { spec: &spec, ..inputs.model() };
    let shut = model.evaluate(&point, &Shifts::default());
    let found: Vec<_> = shut.misses.iter().map(|miss| miss.row.as_str()).collect();
    assert_eq!(found, ["window"]);
    let reason = &shut.misses[0].reason;
    println!("{reason}");
    assert!(reason.contains("the cascode window is shut: vce_dc at") && reason.contains("and vce_dc at"), "{reason}");

    // Just wide enough: the lower bound is the cascode's VCE at code 0, the upper the input pair's at code 5.
    let error = search::nothing_meets(&spec, &[shut]);
    assert!(error.contains("window binds"), "{error}");
}

#[test]
fn networks_that_break_the_bias_budget_refuse_the_candidate() {
    // The base record's cascode network at half its length draws 0.31 mA at the fast corner, and with the
    // input dividers' 0.23 mA both break the 0.4 mA budget of the supply row.
    let mut inputs = inputs("tests/cases/size_limits.toml");
    inputs.base.bias.cascode_top_l_um /= 2.0;
    inputs.base.bias.cascode_bottom_l_um /= 2.0;
    let evaluation = inputs.model().evaluate(&candidate(18.0), &Shifts::default());
    let found: Vec<_> = evaluation.misses.iter().map(|miss| (miss.row.as_str(), miss.reason.as_str())).collect();
    assert_eq!(found.len(), 1, "{found:?}");
    assert_eq!(found[0].0, "record");
    assert!(found[0].1.contains("bias: the networks draw") && found[0].1.contains("above 0.4 mA, their share of the supply row"), "{found:?}");
}

#[test]
fn a_cascode_network_slower_than_11_ns_is_refused() {
    // 10 kohm with 0.9 pF of bases and 0.1 pF of wiring is 10 ns, and 1.1 pF of bases is 12 ns.
    assert!((space::cascode_time_s(10e3, 0.9e-12).unwrap() - 10e-9).abs() < 1e-15);
    let error = space::cascode_time_s(10e3, 1.1e-12).unwrap_err();
    assert!(error.contains("12.00 ns, over 11 ns"), "{error}");
    assert!(space::cascode_time_s(11e3 - 1.0, 0.9e-12).is_ok());
    assert!(space::cascode_time_s(11e3 + 1.0, 0.9e-12).is_err());
}

#[test]
fn the_derived_cascode_network_follows_vdd_well_within_11_ns() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let record = inputs.model().derive(&candidate(18.0), &Shifts::default()).unwrap();
    let (_, points) = inputs.model().dc_figures(&record, "slow").unwrap();
    let cascode = &points[5].cascode.point;
    let bases_f = 4.0 * (cascode.cbe_f + cascode.cbc_f + cascode.cbep_f + cascode.cbcp_f);
    let constant_s = space::cascode_time_s(record.bias.cascode_ohm() * 1.1, bases_f).unwrap();
    println!("{:.0} ohm with {:.0} fF of bases: {:.2} ns", record.bias.cascode_ohm(), bases_f * 1e15, constant_s * 1e9);
    assert!(constant_s < 0.5 * space::CASCODE_TIME_MAX_S);
}

// TARGET SHIFT

#[test]
fn a_confirmation_moves_the_targets_by_the_model_error() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let point = candidate(18.0);
    let evaluation = inputs.model().evaluate(&point, &Shifts::default());

    // A schematic that reads every figure as the model does, but the gain at slow, its worst corner, 0.4 dB
    // lower.
    let model_gain = evaluation.figure("slow", Figure::Gain).unwrap();
    let mut schematic = Schematic::default();
    for figures in &evaluation.corners {
        let entry = schematic.figures.entry(figures.corner.clone()).or_default();
        for (figure, value) in &figures.values {
            let (bench, name) = figure.bench();
            entry.insert(format!("{bench}.{name}"), *value);
        }
    }
    schematic.figures.get_mut("slow").unwrap().insert("ac.gain_db".to_string(), model_gain - 0.4);

    let shifts = search::shifts(&inputs.spec, &evaluation, &schematic).unwrap();
    assert!((shifts.of("gain", "slow") - 0.4).abs() < 1e-12);
    assert_eq!(shifts.of("gain", "fast"), 0.0);
    assert_eq!(shifts.of("iip3", "slow"), 0.0);

    // By hand: the gain row asks 12 dB, 0.5 dB of band and 0.4 dB of model error of the model's figure.
    let gain = inputs.spec.rows.iter().find(|row| row.name == "gain").unwrap();
    assert!((gain.target(shifts.of("gain", "slow")) - 12.9).abs() < 1e-12);
    let supply = inputs.spec.rows.iter().find(|row| row.name == "supply").unwrap();
    assert!((supply.target(-0.3) - 20.2).abs() < 1e-12, "21 mA less the band and a model 0.3 mA under the schematic");

    // A gain 0.2 dB above the unshifted target meets it, and misses the shifted one.
    let spec = with_limit(&inputs.spec, "gain", model_gain - 0.5 - 0.2);
    let model = Model { spec: &spec, ..inputs.model() };
    let before = model.evaluate(&point, &Shifts::default());
    assert!(before.feasible(), "{:?}", before.misses);
    let moved = model.evaluate(&point, &shifts);
    let found: Vec<_> = moved.misses.iter().map(|miss| (miss.row.as_str(), miss.corner.as_str())).collect();
    assert_eq!(found, [("gain", "slow")]);
}

// LIMITS AND SPACE FILES

#[test]
fn a_garbled_missing_or_nokit_limits_file_fails() {
    let garbled = spec::load(&root().join("tests/cases/size_limits_garbled.toml")).unwrap_err().to_string();
    assert!(garbled.contains("size_limits_garbled.toml"), "{garbled}");
    let missing = spec::load(&root().join("tests/cases/size_limits_missing.toml")).unwrap_err().to_string();
    assert!(missing.contains("cannot read limits"), "{missing}");
    let nokit = spec::load(&root().join("tests/cases/size_limits_nokit.toml")).unwrap_err().to_string();
    assert!(nokit.contains("nokit"), "{nokit}");

    let folder = test_folder("a_garbled_missing_or_nokit_limits_file_fails");
    let unknown = folder.join("unknown.toml");
    std::fs::write(&unknown, read(&root().join("tests/cases/size_limits.toml")).replace("dc.vce_v", "dc.nokit_v")).unwrap();
    assert!(spec::load(&unknown).unwrap_err().to_string().contains("dc.nokit_v"));
    let neither = folder.join("neither.toml");
    std::fs::write(&neither, read(&root().join("tests/cases/size_limits.toml")).replace("min = 12", "")).unwrap();
    assert!(spec::load(&neither).unwrap_err().to_string().contains("row gain needs one finite min or max"));
}

#[test]
fn every_figure_reads_back_from_its_bench_name() {
    let figures = [
        Figure::Gain,
        Figure::Range,
        Figure::Step,
        Figure::Bandwidth,
        Figure::Iip3,
        Figure::Supply,
        Figure::Vce,
        Figure::RampVce,
        Figure::Mos,
        Figure::RampMos,
        Figure::Vbc,
        Figure::TailBudget,
    ];
    for figure in figures {
        let (bench, name) = figure.bench();
        assert_eq!(Figure::of(&format!("{bench}.{name}")), Some(figure));
    }
    assert_eq!(Figure::of("ramp.vce_v"), Some(Figure::RampVce));
    assert_eq!(Figure::of("dc.nokit_v"), None);
}

#[test]
fn the_locked_limits_read_with_every_binding_row() {
    let spec = spec::load(&root().join("signoff/vga.limits.toml")).unwrap();
    let names: Vec<&str> = spec.rows.iter().map(|row| row.name.as_str()).collect();
    assert_eq!(
        names,
        ["gain", "gain_range", "monotonic", "bandwidth", "iip3", "supply", "vce_dc", "vce_ramp", "mos_dc", "mos_ramp", "vbc", "tail_budget"]
    );
}

#[test]
fn a_space_with_an_empty_or_impossible_list_fails() {
    let folder = test_folder("a_space_with_an_empty_or_impossible_list_fails");
    let text = read(&root().join("tests/cases/size_space.toml"));
    for (from, to, says) in [
        ("base_units = [8]", "base_units = []", "tail.base_units is empty"),
        ("nx = [10]\nparallel = [2, 3]", "nx = [11]\nparallel = [2, 3]", "input_pair.nx holds 11"),
        ("l_um = [0.5]", "l_um = [0.4]", "degeneration.l_um holds 0.4"),
        ("max_ma = [16.0, 18.0, 20.0]", "max_ma = [16.0, \"18\"]", "size_space.toml"),
    ] {
        let path = folder.join("space.toml");
        assert!(text.contains(from), "{from}");
        std::fs::write(&path, text.replace(from, to)).unwrap();
        let error = format!("{:#}", space::load(&path).unwrap_err());
        assert!(error.contains(says) || error.contains("space.toml"), "{to}: {error}");
    }
    assert_eq!(test_space().candidates().len(), 54);
}

// THE MODEL AGAINST NGSPICE

#[test]
fn the_model_from_the_table_matches_the_prediction_from_the_op() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let design = fixtures().join("vga.toml");
    for corner in ["typical", "slow", "fast"] {
        let op = manvel::model::op::load(&fixtures().join(format!("{corner}.toml")), &design).unwrap();
        let rows = manvel::model::predict::rows(&op).unwrap();
        let figures = inputs.model().corner(&inputs.base, corner).unwrap();
        for row in &rows {
            let gain = figures.gain_db[row.code as usize];
            println!("{corner} code {}: gain {gain:.3} dB against {:.3} dB", row.code, row.prediction.full.gain_db);
            assert!((gain - row.prediction.full.gain_db).abs() < 0.05, "{corner} code {}", row.code);
        }
        let iip3 = figures.values[&Figure::Iip3];
        let expected = rows[5].prediction.full.iip3_dbm;
        println!("{corner}: IIP3 {iip3:.3} dBm against {expected:.3} dBm");
        assert!((iip3 - expected).abs() < 0.1, "{corner}");
    }
}

/// The dc bench's row of a word at a level pair.
fn dc_row(word: u32, pair: (f64, f64)) -> Vec<f64> {
    let text = read(&fixtures().join("dc_typical.txt"));
    text.lines()
        .skip(1)
        .map(|line| line.split_whitespace().map(|word| word.parse::<f64>().unwrap()).collect::<Vec<_>>())
        .find(|row| row[0] == pair.0 && row[1] == pair.1 && row[2] == word as f64)
        .unwrap()
}

#[test]
fn the_model_dc_figures_match_the_dc_bench_at_typical() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let (figures, _) = inputs.model().dc_figures(&inputs.base, "typical").unwrap();

    // D5 alone at 1.2/0 V, the model's levels. A factor of 2 in the tail moves it by half, and one in the
    // reference branch (0.24 mA) or the bias networks (0.35 mA) moves the supply by more than 0.1 mA.
    let code5 = dc_row(32, (1.2, 0.0));
    let (tail, supply) = (figures.values[&Figure::TailBudget], figures.values[&Figure::Supply]);
    println!("tail {tail:.3} mA against {:.3}, supply {supply:.3} mA against {:.3}", code5[6], code5[3]);
    assert!((tail - code5[6]).abs() < 0.05 * code5[6]);
    assert!((supply - code5[3]).abs() < 0.1);

    // The largest VCE is the cascode's at code 0, D0 alone.
    let code0 = dc_row(1, (1.2, 0.0));
    let vce = figures.values[&Figure::Vce];
    println!("VCE {vce:.4} V against {:.4}", code0[4]);
    assert!((vce - code0[4]).abs() < 0.02);
}

#[test]
fn the_ramp_model_matches_the_ramp_bench_at_typical() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let (figures, _) = inputs.model().dc_figures(&inputs.base, "typical").unwrap();
    let text = read(&fixtures().join("ramp_typical.txt"));
    let input_vce = text
        .lines()
        .skip(1)
        .map(|line| line.split_whitespace().map(|word| word.parse::<f64>().unwrap()).collect::<Vec<_>>())
        .filter(|row| row[3] == 22.0)
        .map(|row| row[5])
        .fold(f64::NEG_INFINITY, f64::max);
    let ramp = figures.ramp_input_v;
    println!("ramp VCE of the input pair {ramp:.4} V against {input_vce:.4} V with 22 pF");
    // The lag is 0.27 V, so a factor of 2 in it is 0.13 V or more.
    assert!((ramp - input_vce).abs() < 0.05);
}

#[test]
fn the_model_bandwidth_lies_within_a_band_of_the_ac_bench_at_typical() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let figures = inputs.model().corner(&inputs.base, "typical").unwrap();
    let points = manvel::ac::read_sweep(&read(&fixtures().join("ac_sweep_typical.txt"))).unwrap();
    let worst = (0..manvel::bench::LEVEL_PAIRS.len())
        .map(|pair| {
            let sweep: Vec<_> = points.iter().filter(|point| point.pair == pair).cloned().collect();
            manvel::ac::bandwidth(&sweep).hertz / 1e9
        })
        .fold(f64::INFINITY, f64::min);
    let model = figures.values[&Figure::Bandwidth];
    println!("bandwidth {model:.2} GHz against {worst:.2} GHz");
    // The model reads 26 % to 34 % high in make size. A factor of 2 either way leaves the band.
    assert!(model > worst && model < 1.45 * worst);
}

#[test]
fn the_window_lower_bound_puts_the_cascode_at_its_vce_target() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let (lowest, _) = inputs.model().window(&inputs.base, &Shifts::default()).unwrap();
    let (top, bottom) = keep_series(&inputs.base, lowest);
    let mut moved = inputs.base.clone();
    moved.bias.cascode_top_l_um = top;
    moved.bias.cascode_bottom_l_um = bottom;

    // The bound comes from one linear step, so a second dc solution at it lands on the 1.45 V target of
    // the worst corner to within the step's error. A slope wrong by 2 stops half way, 20 mV short.
    let vce = inputs
        .spec
        .corners
        .iter()
        .map(|corner| inputs.model().dc_figures(&moved, &corner.name).unwrap().0.values[&Figure::Vce])
        .fold(f64::NEG_INFINITY, f64::max);
    println!("window from {lowest:.4} of VDD: top {top} um, bottom {bottom} um, VCE {vce:.4} V");
    assert!((vce - 1.45).abs() < 0.01, "{vce}");
}

#[test]
fn the_ramp_lag_matches_the_hand_calculation() {
    // 1.549 V through 7887 ohm and the bench's 50 ohm into 22 pF, at 1.549 V/us for 1 us
    let tau: f64 = 7937.0 * 22e-12;
    let hand = 1.549 / 1e-6 * tau * (1.0 - (-1e-6 / tau).exp());
    assert!((hand - 0.26958).abs() < 1e-4);
    assert!((model::ramp_lag_v(1.549, 7887.0) - hand).abs() < 1e-9);
}

#[test]
fn the_ramp_model_takes_the_ramp_bench_as_written() {
    let deck = read(&root().join("benches/vga/ramp.sp"));
    assert!(deck.contains("VDD vdd 0 pwl(0 0 1u {vdd} 3u {vdd})"), "the ramp is not 1 us");
    assert_eq!(model::RAMP_S, 1e-6);
    let couplings: Vec<f64> = deck
        .lines()
        .find_map(|line| line.trim().strip_prefix("foreach coupling "))
        .expect("no coupling loop")
        .split_whitespace()
        .map(|word| word.parse().unwrap())
        .collect();
    let largest = couplings.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    assert!((largest * 1e-12 / model::COUPLING_MAX_F - 1.0).abs() < 1e-9, "{largest} pF");
    assert!(deck.contains("RSOURCEP sourcep 0 50"));
    assert_eq!(model::RAMP_SOURCE_OHM, 50.0);
}

#[test]
fn the_table_matches_ngspice_off_its_grid() {
    let folder = test_folder("the_table_matches_ngspice_off_its_grid");
    let pdk_root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT"));
    let corners = manvel::model::op::corners(&root().join("signoff/vga.limits.toml")).unwrap();
    let typical = corners.iter().find(|corner| corner.name == "typical").unwrap();
    let header = manvel::model::op::header(typical, &pdk_root).unwrap();

    // One device between the grid's points: 0.3 mA a unit of Nx lies between 0.267 and 0.320, and
    // 1.1 V between the columns of 1.0 and 1.2 V.
    let grid = table::Grid { nx: vec![10], density_ma: vec![0.3, 0.31], vce_v: vec![1.1] };
    let direct = table::run(&folder, &header, &grid, typical, &pdk_root).unwrap();
    let point = &direct.device[0].column[0];
    let direct_value = |key: &str| point.values[key][0];
    let (ic, vce) = (direct_value("ic"), point.vce_v);

    let fixture = table::load(&fixtures().join(table::FILE), &corners).unwrap();
    let sample = table::sample(fixture.corner("typical").unwrap().device(10).unwrap(), ic, vce).unwrap();
    let close = |name: &str, table: f64, ngspice: f64, share: f64| {
        println!("{name}: table {table:e}, ngspice {ngspice:e}");
        assert!((table - ngspice).abs() <= share * ngspice.abs(), "{name}");
    };
    close("gm", sample.point.gm_s, direct_value("gm"), 0.005);
    close("ib", sample.point.ib_a, direct_value("ib"), 0.01);
    close("cbe", sample.point.cbe_f, direct_value("cbe"), 0.01);
    close("cbc", sample.point.cbc_f, direct_value("cbc"), 0.01);
    assert!((sample.terminal_vbe_v - direct_value("terminal_vbe")).abs() < 1e-3);
    assert!((sample.point.vbc_v - direct_value("vbc")).abs() < 2e-3);
    assert!((sample.point.rise_k - direct_value("rise")).abs() < 0.1);
}

#[test]
fn a_point_outside_the_table_is_refused() {
    let fixture = table::load(&fixtures().join(table::FILE), &spec::load(&root().join("tests/cases/size_limits.toml")).unwrap().corners).unwrap();
    let device = fixture.corner("typical").unwrap().device(10).unwrap();
    assert!(table::sample(device, 3e-3, 0.3).unwrap_err().to_string().contains("outside the table"));
    assert!(table::sample(device, 3e-3, 2.1).unwrap_err().to_string().contains("outside the table"));
    assert!(table::sample(device, 20e-3, 1.0).unwrap_err().to_string().contains("outside the table"));
    assert!(table::sample(device, 1e-6, 1.0).unwrap_err().to_string().contains("outside the table"));
    assert!(table::bias(device, 1e-6, 1.0).unwrap_err().to_string().contains("outside the table"));
    assert!(fixture.corner("typical").unwrap().device(8).unwrap_err().to_string().contains("no Nx = 8"));
}

#[test]
fn a_garbled_missing_or_mismatched_table_fails() {
    let corners = spec::load(&root().join("tests/cases/size_limits.toml")).unwrap().corners;
    let folder = test_folder("a_garbled_missing_or_mismatched_table_fails");
    let text = read(&fixtures().join(table::FILE));
    assert!(table::load(&folder.join("none.toml"), &corners).unwrap_err().to_string().contains("cannot read op table"));

    let cut = folder.join("cut.toml");
    std::fs::write(&cut, &text[..text.len() / 2]).unwrap();
    assert!(table::load(&cut, &corners).is_err());

    let hot = folder.join("hot.toml");
    std::fs::write(&hot, text.replacen("temperature_c = 27.0", "temperature_c = 85.0", 1)).unwrap();
    assert!(table::load(&hot, &corners).unwrap_err().to_string().contains("85"));

    let not_finite = folder.join("not_finite.toml");
    let sheet = text.lines().find(|line| line.starts_with("rppd_sheet_ohm = ")).unwrap();
    std::fs::write(&not_finite, text.replacen(sheet, "rppd_sheet_ohm = nan", 1)).unwrap();
    let error = format!("{:#}", table::load(&not_finite, &corners).unwrap_err());
    assert!(error.contains("rppd_sheet_ohm is not a finite number"), "{error}");

    let falling = folder.join("falling.toml");
    let first = text.find("\nic = [").unwrap() + 1;
    let values_end = first + text[first..].find(']').unwrap();
    let mut values: Vec<&str> = text[first + 6..values_end].split(", ").collect();
    values.swap(0, 1);
    std::fs::write(&falling, format!("{}{}{}", &text[..first + 6], values.join(", "), &text[values_end..])).unwrap();
    let error = format!("{:#}", table::load(&falling, &corners).unwrap_err());
    assert!(error.contains("do not rise"), "{error}");

    let lacking = folder.join("lacking.toml");
    std::fs::write(&lacking, text.replacen("\ngx = [", "\nunknown = [", 1)).unwrap();
    let error = format!("{:#}", table::load(&lacking, &corners).unwrap_err());
    assert!(error.contains("where [\"cbc\""), "{error}");

    let short = folder.join("short.toml");
    let line = text.lines().find(|line| line.starts_with("cbe = [")).unwrap();
    let cut = format!("{}]", &line[..line.rfind(", ").unwrap()]);
    std::fs::write(&short, text.replacen(line, &cut, 1)).unwrap();
    let error = format!("{:#}", table::load(&short, &corners).unwrap_err());
    assert!(error.contains("unequal length"), "{error}");

    let fixture = table::load(&fixtures().join(table::FILE), &corners).unwrap();
    assert!(fixture.check_nx(&[10]).is_ok());
    let error = format!("{:#}", fixture.check_nx(&[10, 8]).unwrap_err());
    assert!(error.contains("no Nx = 8") && error.contains("manvel op --table"), "{error}");
}

#[test]
fn the_rppd_fit_matches_the_kit_card_at_typical() {
    let fixture = table::load(&fixtures().join(table::FILE), &spec::load(&root().join("tests/cases/size_limits.toml")).unwrap().corners).unwrap();
    let typical = fixture.corner("typical").unwrap();
    assert!((typical.rppd_sheet_ohm - 260.0).abs() < 0.5, "{}", typical.rppd_sheet_ohm);
    assert!((typical.rppd_end_ohm_um - 35.0).abs() < 0.1, "{}", typical.rppd_end_ohm_um);
    // res_wcs and res_bcs move the sheet by 10 % each way and leave the ends.
    assert!((fixture.corner("slow").unwrap().rppd_sheet_ohm / 286.0 - 1.0).abs() < 0.002);
    assert!((fixture.corner("fast").unwrap().rppd_sheet_ohm / 234.0 - 1.0).abs() < 0.002);
    assert!(table::rppd_fit(-1.0, 100.0).is_err());
}

// DERIVATION

fn networks(ratio: f64) -> space::Networks {
    space::Networks { cascode_ratio: ratio, cascode_ohm: 23725.7 * ratio * (1.0 - ratio), input_ohm: 8000.0 }
}

#[test]
fn the_derived_dac_matches_the_hand_calculation() {
    let base = record::load(&fixtures().join("vga.toml")).unwrap();
    let point = Candidate { max_ma: 16.0, base_units: 10, ..candidate(16.0) };
    let record = space::derive(&base, &point, &networks(0.8));

    // I_min = 16 x 10/82, and the mirror ratio is (10 + 72)/1 = 82.
    assert!((point.min_ma(4) - 1.951_219_5).abs() < 1e-6);
    assert_eq!(record.dac.base_units(&record.tail), 10);
    assert_eq!(record.dac.mirror_ratio(&record.tail), 82.0);

    // RREF: the base record's 10090 ohm carries 20/80 = 0.25 mA, a drop of 2.5224 V. At 16/82 = 0.19512 mA
    // the same drop takes 12928 ohm, (12928 - 70) x 1.012/260 = 50.05 um. A factor of 2 in I_max or the
    // ratio moves it by 25 um or more.
    assert_eq!(record.dac.reference.l_um, 50.05);
    assert!((space::reference_drop_v(&base) - 2.5224).abs() < 1e-4);

    // The unit carries 0.19512 mA against the base record's 0.25 mA, so it is 7.5 x 0.78049 = 5.85 um wide,
    // and leg 5's 32 units are 187.2 um, the base leg's 10 are 58.5 um. A factor of 2 is 94 um.
    assert_eq!(record.dac.unit.w_um, 5.85);
    assert!((record.dac.leg_units(5) as f64 * record.dac.unit.w_um - 187.2).abs() < 1e-9);
    assert!((record.dac.base_units(&record.tail) as f64 * record.dac.unit.w_um - 58.5).abs() < 1e-9);
    assert_eq!(record.dac.switch_w_um_per_step, 31.22);
    record::parse(&space::text(&record, "test"), Path::new("derived")).unwrap();
}

#[test]
fn the_derived_input_dividers_match_the_hand_calculation() {
    // 25 uA at the 22.6 mA budget drops 0.2 V across 8 kohm. A tail of 30 mA would carry 33.2 uA and allow
    // 0.2 x 22.6/(25e-6 x 30) = 6027 ohm, and every tail under the budget meets the loader's 8 kohm first.
    assert!((space::input_ohm(30.0) - 6026.67).abs() < 0.01);
    assert_eq!(space::input_ohm(22.6), 8000.0);
    assert_eq!(space::input_ohm(17.2), 8000.0);

    // 1.55 V through 8 kohm: the top is 8000 x 3.3/1.55 = 17032 ohm, (17032 - 140) x 0.512/260 = 33.26 um,
    // and the bottom 8000 x 3.3/1.75 = 15086 ohm, 29.43 um, each to 10 nm and never longer.
    assert_eq!(space::input_lengths(0.5, 1.55, 8000.0), (33.26, 29.43));
    let base = record::load(&fixtures().join("vga.toml")).unwrap();
    let record = space::derive(&base, &candidate(18.0), &networks(0.8));
    let bias = &record.bias;
    println!("inputs {:.4} V through {:.1} ohm", bias.input_v(), bias.input_ohm());
    // A factor of 2 in a resistor moves the level by 0.3 V or more and the resistance by a quarter.
    assert!((bias.input_v() - 1.55).abs() < 1e-3);
    assert!(bias.input_ohm() <= 8000.0 && bias.input_ohm() > 7990.0);
}

#[test]
fn the_cascode_lengths_match_the_hand_calculation() {
    // The joint at 0.8 of VDD on 23726 ohm: the top 0.2 x 23726 = 4745 ohm is (4745 - 140) x 0.512/260
    // = 9.07 um, the bottom 18981 ohm is 37.10 um. A factor of 2 in the ratio's complement moves the top
    // by 9 um.
    assert_eq!(space::cascode_lengths(0.5, 0.8, 23725.7 * 0.8 * 0.2), (9.07, 37.1));
    let base = record::load(&fixtures().join("vga.toml")).unwrap();
    assert!((space::cascode_series_ohm(&base) - 23725.7).abs() < 1.0);
}

#[test]
fn a_derived_record_reads_back_as_written() {
    let base = record::load(&fixtures().join("vga.toml")).unwrap();
    let again = record::parse(&space::text(&base, "copy"), Path::new("copy")).unwrap();
    assert_eq!(again, base);
}

// SCHEMATIC RUNS

#[test]
fn the_figures_of_a_schematic_run_are_read_from_its_line() {
    let text = "Schematic of vga\nac fast: gain_db=15.022, range_db=8.6727, bw_ghz=28.832\nrow gain, met\n";
    let figures = confirm::read_line(text, "ac", "fast").unwrap();
    assert_eq!(figures["ac.gain_db"], 15.022);
    assert_eq!(figures.len(), 3);

    assert!(confirm::read_line(text, "ac", "slow").unwrap_err().to_string().contains("0 lines"));
    assert!(confirm::read_line(&format!("{text}{text}"), "ac", "fast").unwrap_err().to_string().contains("2 lines"));
    assert!(confirm::read_line("ac fast: gain_db=nan\n", "ac", "fast").unwrap_err().to_string().contains("not finite"));
    assert!(confirm::read_line("ac fast: gain_db=high\n", "ac", "fast").unwrap_err().to_string().contains("no number"));
    assert!(confirm::read_line("ac fast: gain_db 15\n", "ac", "fast").unwrap_err().to_string().contains("not name=value"));
    assert!(confirm::read_line("ac fast: a=1, a=2\n", "ac", "fast").unwrap_err().to_string().contains("twice"));
}

#[test]
fn a_schematic_just_past_a_band_misses_and_a_missing_figure_fails() {
    let spec = spec::load(&root().join("tests/cases/size_limits.toml")).unwrap();
    let mut schematic = Schematic::default();
    let values = [
        ("ac.gain_db", 12.5),
        ("ac.range_db", 6.5),
        ("ac.step_db", 0.6),
        ("ac.bw_ghz", 8.8),
        ("twotone.iip3_dbm", -4.0),
        ("dc.idd_ma", 20.5),
        ("dc.vce_v", 1.45),
        ("dc.vbc_v", 0.0),
        ("dc.tail_ma", 22.6),
    ];
    for corner in ["typical", "slow", "fast"] {
        let entry = schematic.figures.entry(corner.to_string()).or_default();
        for (name, value) in values {
            entry.insert(name.to_string(), value);
        }
    }
    assert!(search::schematic_misses(&spec, &schematic).unwrap().is_empty());
    for (name, step) in values.iter().map(|(name, _)| (*name, 1e-3)) {
        let mut past = schematic.clone();
        let value = past.figures.get_mut("slow").unwrap().get_mut(name).unwrap();
        let minimum = ["ac.", "twotone."].iter().any(|prefix| name.starts_with(prefix));
        *value += if minimum { -step } else { step };
        let misses = search::schematic_misses(&spec, &past).unwrap();
        assert_eq!(misses.len(), 1, "{name}: {misses:?}");
        assert!(misses[0].contains("at slow"), "{name}: {misses:?}");
    }
    schematic.figures.get_mut("fast").unwrap().remove("dc.vbc_v");
    assert!(search::schematic_misses(&spec, &schematic).unwrap_err().to_string().contains("printed no dc.vbc_v"));
}

// RULES AND WORST FIGURES

/// The cascode lengths at `ratio` of VDD with the record's series resistance.
fn keep_series(record: &record::Record, ratio: f64) -> (f64, f64) {
    let series = space::cascode_series_ohm(record);
    space::cascode_lengths(record.bias.w_um, ratio, series * ratio * (1.0 - ratio))
}

/// The candidate's misses of one row or rule, by corner.
fn missed(evaluation: &model::Evaluation, row: &str) -> Vec<String> {
    evaluation.misses.iter().filter(|miss| miss.row == row).map(|miss| miss.corner.clone()).collect()
}

#[test]
fn ic_over_ikf_takes_the_larger_of_input_and_cascode_in_either_order() {
    // At 18 mA and fast, a side carries about 9.7 mA: 4.8 mA a device of two, 3.2 mA a device of three.
    // With ikf at 15 mA only the pair of two at fast lies above 0.3, and at 17 mA none does.
    let mut inputs = inputs("tests/cases/size_limits.toml");
    let two_over_three = Candidate { cascode: Pair { nx: 10, parallel: 3 }, ..candidate(18.0) };
    let three_over_two = Candidate { input: Pair { nx: 10, parallel: 3 }, ..candidate(18.0) };
    let scale_ikf = |inputs: &mut Inputs, ikf_a: f64| {
        for corner in &mut inputs.table.corner {
            for device in &mut corner.device {
                device.ikf_a = ikf_a;
            }
        }
    };

    scale_ikf(&mut inputs, 15e-3);
    for point in [&two_over_three, &three_over_two] {
        let evaluation = inputs.model().evaluate(point, &Shifts::default());
        assert_eq!(missed(&evaluation, "ic_ikf"), ["fast"], "{}: {:?}", point.label(), evaluation.misses);
    }
    scale_ikf(&mut inputs, 17e-3);
    for point in [&two_over_three, &three_over_two] {
        let evaluation = inputs.model().evaluate(point, &Shifts::default());
        assert!(missed(&evaluation, "ic_ikf").is_empty(), "{}: {:?}", point.label(), evaluation.misses);
    }
}

#[test]
fn re_under_the_device_emitter_resistance_is_a_miss_just_past_it() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let clean = inputs.model().evaluate(&candidate(18.0), &Shifts::default());
    let slow = clean.corners.iter().find(|c| c.corner == "slow").unwrap();
    let floor = slow.re_floor_ohm;
    let table = inputs.table.corner("slow").unwrap();

    // The width at l = 0.5 um whose Re at slow is `ohm`, by bisection.
    let width = |ohm: f64| {
        let (mut narrow, mut wide) = (1.0, 1000.0);
        for _ in 0..100 {
            let middle = (narrow + wide) / 2.0;
            if table.rppd_ohm(middle, 0.5) > ohm {
                narrow = middle;
            } else {
                wide = middle;
            }
        }
        narrow
    };
    for (share, misses) in [(0.99, true), (1.01, false)] {
        let point = Candidate { degeneration: Resistor { w_um: width(floor * share), l_um: 0.5 }, ..candidate(18.0) };
        let evaluation = inputs.model().evaluate(&point, &Shifts::default());
        println!("Re {:.3} ohm against {floor:.3} ohm: {:?}", floor * share, missed(&evaluation, "re_floor"));
        assert_eq!(missed(&evaluation, "re_floor").contains(&"slow".to_string()), misses);
    }
}

#[test]
fn the_largest_vce_vbc_and_ramp_vce_are_taken_from_either_device() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let model = inputs.model();

    // A low cascode network leaves the cascode the larger VCE, a high one the input pair.
    for (ratio, cascode_larger) in [(0.78, true), (0.86, false)] {
        let (top, bottom) = keep_series(&inputs.base, ratio);
        let mut moved = inputs.base.clone();
        moved.bias.cascode_top_l_um = top;
        moved.bias.cascode_bottom_l_um = bottom;
        let (figures, points) = model.dc_figures(&moved, "typical").unwrap();
        let largest = |pick: &dyn Fn(&model::Dc) -> f64| points.iter().map(pick).fold(f64::NEG_INFINITY, f64::max);
        let (input_vce, cascode_vce) = (largest(&|dc| dc.vce_input_v), largest(&|dc| dc.vce_cascode_v));
        let (input_vbc, cascode_vbc) = (largest(&|dc| dc.input.point.vbc_v), largest(&|dc| dc.cascode.point.vbc_v));
        println!("ratio {ratio}: VCE {input_vce:.4} and {cascode_vce:.4} V, vbc {input_vbc:.4} and {cascode_vbc:.4} V");
        assert_eq!(cascode_vce > input_vce, cascode_larger);
        assert_eq!(figures.values[&Figure::Vce], input_vce.max(cascode_vce));
        assert_eq!(figures.values[&Figure::Vbc], input_vbc.max(cascode_vbc));
        assert_eq!(figures.values[&Figure::RampVce], figures.values[&Figure::Vce].max(figures.ramp_input_v));
    }
}

#[test]
fn the_step_row_takes_the_smallest_step_between_codes() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let figures = inputs.model().corner(&inputs.base, "typical").unwrap();
    let steps: Vec<f64> = figures.gain_db.windows(2).map(|pair| pair[1] - pair[0]).collect();
    println!("steps {steps:?}");

    // The first step is the largest and a middle one the smallest, so neither the first nor the largest
    // passes for the least.
    let least = steps.iter().copied().fold(f64::INFINITY, f64::min);
    assert!(steps[0] > 3.0 * least);
    assert_eq!(figures.values[&Figure::Step], least);
    assert!((figures.values[&Figure::Range] - (figures.gain_db[5] - figures.gain_db[0])).abs() < 1e-12);
}

#[test]
fn the_objective_is_the_largest_supply_of_the_corners_in_either_order() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let (typical, _) = inputs.model().dc_figures(&inputs.base, "typical").unwrap();
    let (fast, _) = inputs.model().dc_figures(&inputs.base, "fast").unwrap();
    let largest = fast.values[&Figure::Supply];
    assert!(largest > typical.values[&Figure::Supply] + 1.0);
    for corners in [[typical.clone(), fast.clone()], [fast.clone(), typical.clone()]] {
        let objective = model::objective_ma(&corners);
        assert!((objective - largest).abs() <= model::OBJECTIVE_STEP_MA / 2.0 + 1e-12, "{objective} against {largest}");
    }
}

#[test]
fn equal_supplies_rank_by_the_larger_slack_in_either_order() {
    let inputs = inputs("tests/cases/size_limits.toml");
    let points = [candidate(18.0), Candidate { load: Resistor { w_um: 12.0, l_um: 2.2 }, ..candidate(18.0) }];
    let evaluations = search::evaluate_all(&inputs.model(), &points, &Shifts::default(), 1);
    assert!(evaluations.iter().all(|evaluation| evaluation.feasible()));
    assert_eq!(evaluations[0].objective_ma, evaluations[1].objective_ma);
    assert_ne!(evaluations[0].slack, evaluations[1].slack);
    let larger = if evaluations[0].slack > evaluations[1].slack { &points[0] } else { &points[1] };
    assert_eq!(&chosen(&inputs, &points), larger);
    assert_eq!(&chosen(&inputs, &[points[1].clone(), points[0].clone()]), larger);
}

#[test]
fn a_space_whose_nx_the_table_lacks_fails_before_the_search() {
    let folder = test_folder("a_space_whose_nx_the_table_lacks");
    let space = folder.join("space.toml");
    let text = read(&root().join("tests/cases/size_space.toml"));
    std::fs::write(&space, text.replacen("nx = [10]", "nx = [8]", 1)).unwrap();
    let run = Command::new(env!("CARGO_BIN_EXE_manvel"))
        .args(["size", "--design", "tests/fixtures/size/vga.toml", "--limits", "tests/cases/size_limits.toml", "--space"])
        .arg(&space)
        .args(["--op", "tests/fixtures/size", "--confirm", "0", "--out"])
        .arg(&folder)
        .current_dir(root())
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(stderr.contains("no Nx = 8") && !String::from_utf8_lossy(&run.stdout).contains("round 1"), "{stderr}");
}

#[test]
fn a_binding_row_over_mismatch_samples_is_refused() {
    let folder = test_folder("a_binding_row_over_mismatch_samples");
    let limits = folder.join("limits.toml");
    let text = read(&root().join("tests/cases/size_limits.toml"));
    std::fs::write(&limits, text.replacen("min = 12\n", "min = 12\nsamples = 40\n", 1)).unwrap();
    let error = spec::load(&limits).unwrap_err().to_string();
    assert!(error.contains("row gain is over mismatch samples"), "{error}");
}
