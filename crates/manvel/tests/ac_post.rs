use std::process::Command;

use manvel::ac::{self, Point, CODES, DROP_DB, GAIN, REFERENCE_HZ, REFERENCE_TOLERANCE, SAME_GAIN_DB, SWEEP};
use manvel::bench::{TableError, LEVEL_PAIRS};

mod common;
use common::{root, test_folder, post_output, figure};

fn text(path: &str) -> String {
    let path = root().join(path);
    std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
}

/// Runs `manvel ac` on a folder holding `gains` and `sweep`, where given, as signoff's post step does.
fn post(test: &str, gains: Option<&str>, sweep: Option<&str>) -> Result<(Vec<(String, f64)>, String), String> {
    let folder = test_folder(test);
    if let Some(gains) = gains {
        std::fs::write(folder.join(GAIN), gains).unwrap();
    }
    if let Some(sweep) = sweep {
        std::fs::write(folder.join(SWEEP), sweep).unwrap();
    }
    let run = Command::new(env!("CARGO_BIN_EXE_manvel"))
        .args(["ac", "--folder"])
        .arg(&folder)
        .current_dir(root())
        .env_remove("SIGNOFF_DIR")
        .output()
        .expect("cannot run manvel");
    post_output(&run)
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * b.abs().max(1.0)
}

// TABLES WE WRITE
// Each pair's gains and a single-pole sweep from 2.4 GHz, 40 points a decade to 100 GHz.

#[derive(Clone)]
struct Bench {
    gains: [[f64; CODES]; 4],
    poles_ghz: [f64; 4],
}

impl Bench {
    fn new() -> Bench {
        Bench {
            gains: [[4.0, 9.0, 10.5, 11.5, 12.5, 14.0]; 4],
            poles_ghz: [30.0; 4],
        }
    }

    fn gain_table(&self) -> String {
        let mut text = String::from("vih_v vil_v code gain_db\n");
        for (pair, (high, low)) in LEVEL_PAIRS.iter().enumerate() {
            for code in 0..CODES {
                text += &format!("{high} {low} {code} {}\n", self.gains[pair][code]);
            }
        }
        text
    }

    fn sweep_points(&self, pair: usize) -> Vec<(f64, f64)> {
        (0..=65)
            .map(|step| REFERENCE_HZ * 10f64.powf(step as f64 / 40.0))
            .map(|hertz| {
                let drop = 10.0 * (1.0 + (hertz / (self.poles_ghz[pair] * 1e9)).powi(2)).log10();
                let reference = 10.0 * (1.0 + (REFERENCE_HZ / (self.poles_ghz[pair] * 1e9)).powi(2)).log10();
                (hertz, self.gains[pair][CODES - 1] - drop + reference)
            })
            .collect()
    }

    fn sweep_table(&self) -> String {
        sweep_text(&(0..4).map(|pair| self.sweep_points(pair)).collect::<Vec<_>>())
    }
}

fn sweep_text(sweeps: &[Vec<(f64, f64)>]) -> String {
    let mut text = String::from("vih_v vil_v frequency_hz gain_db\n");
    for (pair, points) in sweeps.iter().enumerate() {
        let (high, low) = LEVEL_PAIRS[pair];
        for (hertz, gain) in points {
            text += &format!("{high} {low} {hertz} {gain}\n");
        }
    }
    text
}

/// The exact single-pole 3 dB frequency of a pair, above the 2.4 GHz reference.
fn pole_bandwidth_ghz(pole_ghz: f64) -> f64 {
    let reference = 1.0 + (REFERENCE_HZ / (pole_ghz * 1e9)).powi(2);
    pole_ghz * (reference * 10f64.powf(DROP_DB / 10.0) - 1.0).sqrt()
}

fn figures_of(bench: &Bench) -> ac::Figures {
    let rows = ac::read_gains(&bench.gain_table()).unwrap();
    let points = ac::read_sweep(&bench.sweep_table()).unwrap();
    ac::figures(&rows, &points).unwrap()
}

fn gain_failure(text: &str) -> TableError {
    match ac::read_gains(text) {
        Ok(rows) => panic!("a gain table of {} rows was read", rows.len()),
        Err(error) => error,
    }
}

fn sweep_failure(text: &str) -> TableError {
    match ac::read_sweep(text) {
        Ok(points) => panic!("a sweep of {} points was read", points.len()),
        Err(error) => error,
    }
}

// CAPTURED RUN
// gain.txt and sweep.txt of benches/vga/ac.sp under `signoff sim` on the schematic at the typical corner.

#[test]
fn captured_run_gives_its_figures() {
    let gains = text("tests/fixtures/ac_gain_schematic.txt");
    let sweep = text("tests/fixtures/ac_sweep_schematic.txt");
    let (figures, notes) = post("captured_run_gives_its_figures", Some(&gains), Some(&sweep)).unwrap();
    let names: Vec<&str> = figures.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(
        names,
        ["gain_db", "range_db", "step_db", "bw_ghz", "gain0_db", "gain1_db", "gain2_db", "gain3_db", "gain4_db", "gain5_db"]
    );
    assert_eq!(figure(&figures, "gain_db"), 14.4547);
    assert!(close(figure(&figures, "range_db"), 14.4547 - 4.33363));
    assert!(close(figure(&figures, "step_db"), 11.8235 - 10.7633));
    for (code, gain) in [4.33363, 9.19109, 10.7633, 11.8235, 12.9032, 14.4547].into_iter().enumerate() {
        assert_eq!(figure(&figures, &format!("gain{code}_db")), gain);
    }

    // 11.4547 dB falls between 11.4831 dB at 26.1751 GHz and 11.2158 dB at 27.7458 GHz
    let share = (11.4831 - 11.4547) / (11.4831 - 11.2158);
    let hand_ghz = (26.1751f64.ln() + share * (27.7458f64.ln() - 26.1751f64.ln())).exp();
    assert!((figure(&figures, "bw_ghz") - hand_ghz).abs() < 1e-3, "{} GHz against {hand_ghz} GHz", figure(&figures, "bw_ghz"));
    assert!(notes.contains("smallest code-5 gain at VIH/VIL 0.9/0.3 V"), "{notes}");
    assert!(!notes.contains("lower bound"), "{notes}");
}

#[test]
fn written_tables_give_their_figures() {
    let figures = figures_of(&Bench::new());
    assert_eq!(figures.gain_db.value, 14.0);
    assert_eq!(figures.range_db.value, 10.0);
    assert_eq!(figures.step_db.value, 1.0);
    assert!((figures.bw_ghz.value - pole_bandwidth_ghz(30.0)).abs() < 0.05, "{:?}", figures.bw_ghz);
    assert!(!figures.bw_lower_bound);
}

// WORST IN EITHER ORDER
// Two pairs get unequal figures, first the worse in the earlier pair and then in the later one.

#[test]
fn smallest_gain_in_either_order_with_the_codes_of_its_pair() {
    for (first, second, worst) in [(1, 2, 1), (2, 1, 2)] {
        let mut bench = Bench::new();
        bench.gains[first] = [3.0, 8.0, 9.5, 10.5, 11.5, 13.0];
        bench.gains[second] = [3.5, 8.5, 10.0, 11.0, 12.0, 13.5];
        let figures = figures_of(&bench);
        assert_eq!(figures.gain_db.value, 13.0);
        assert_eq!(figures.gain_db.pair, worst);
        assert_eq!(figures.gains_db, bench.gains[worst].to_vec());
    }
}

#[test]
fn smallest_range_in_either_order() {
    for (first, second) in [(0, 3), (3, 0)] {
        let mut bench = Bench::new();
        bench.gains[first][0] = 5.0;
        bench.gains[second][0] = 5.5;
        let figures = figures_of(&bench);
        assert_eq!(figures.range_db.value, 8.5);
        assert_eq!(figures.range_db.pair, second);
    }
}

#[test]
fn smallest_step_in_either_order_and_signed() {
    for (first, second) in [((0, 2), (3, 1)), ((3, 1), (0, 2))] {
        let mut bench = Bench::new();
        bench.gains[first.0][first.1 + 1] = bench.gains[first.0][first.1] + 0.5;
        bench.gains[second.0][second.1 + 1] = bench.gains[second.0][second.1] + 0.4;
        let figures = figures_of(&bench);
        assert!(close(figures.step_db.value, 0.4), "{:?}", figures.step_db);
        assert_eq!((figures.step_db.pair, figures.step_db.code), second);
    }

    // a falling step is negative, and it is the smallest
    let mut bench = Bench::new();
    bench.gains[2][3] = 10.2;
    let figures = figures_of(&bench);
    assert!(close(figures.step_db.value, -0.3), "{:?}", figures.step_db);
    let (printed, _) = post("falling_step", Some(&bench.gain_table()), Some(&bench.sweep_table())).unwrap();
    assert!(close(figure(&printed, "step_db"), -0.3));
}

#[test]
fn smallest_bandwidth_in_either_order() {
    for (first, second) in [(0, 2), (2, 0)] {
        let mut bench = Bench::new();
        bench.poles_ghz[first] = 25.0;
        bench.poles_ghz[second] = 20.0;
        let figures = figures_of(&bench);
        assert_eq!(figures.bw_ghz.pair, second);
        assert!((figures.bw_ghz.value - pole_bandwidth_ghz(20.0)).abs() < 0.05, "{:?}", figures.bw_ghz);
    }
}

// BANDWIDTH

fn points(sweep: &[(f64, f64)]) -> Vec<Point> {
    sweep
        .iter()
        .enumerate()
        .map(|(line, &(hertz, gain_db))| Point { line: line + 2, pair: 0, hertz, gain_db })
        .collect()
}

#[test]
fn bandwidth_interpolates_over_log_frequency() {
    let bandwidth = ac::bandwidth(&points(&[(2.4e9, 14.0), (10e9, 12.0), (40e9, 10.0)]));
    assert!(!bandwidth.lower_bound);
    assert!((bandwidth.hertz - 20e9).abs() < 1.0, "{bandwidth:?}");
}

#[test]
fn bandwidth_is_the_first_fall_by_3_db() {
    let sweep = [(2.4e9, 14.0), (10e9, 10.5), (20e9, 11.5), (40e9, 10.0)];
    let bandwidth = ac::bandwidth(&points(&sweep));
    assert!(bandwidth.hertz < 10e9, "{bandwidth:?}");
}

#[test]
fn fall_just_short_of_3_db_is_a_lower_bound() {
    let short = [(2.4e9, 14.0), (50e9, 12.0), (100e9, 14.0 - DROP_DB + 0.001)];
    let bandwidth = ac::bandwidth(&points(&short));
    assert!(bandwidth.lower_bound);
    assert_eq!(bandwidth.hertz, 100e9);

    let past = [(2.4e9, 14.0), (50e9, 12.0), (100e9, 14.0 - DROP_DB - 0.001)];
    let bandwidth = ac::bandwidth(&points(&past));
    assert!(!bandwidth.lower_bound);
    assert!(bandwidth.hertz < 100e9 && bandwidth.hertz > 99e9, "{bandwidth:?}");
}

#[test]
fn sweep_that_ends_too_soon_is_said_on_stderr() {
    let mut bench = Bench::new();
    bench.poles_ghz = [500.0; 4];
    let (figures, notes) = post("sweep_that_ends_too_soon", Some(&bench.gain_table()), Some(&bench.sweep_table())).unwrap();
    let last_ghz = REFERENCE_HZ * 10f64.powf(65.0 / 40.0) / 1e9;
    assert!(close(figure(&figures, "bw_ghz"), last_ghz), "{figures:?}");
    assert!(notes.contains("the code-5 sweep at VIH/VIL 1.2/0 V ends at"), "{notes}");
    assert!(notes.contains("lower bound"), "{notes}");
    assert!(figures_of(&bench).bw_lower_bound);

    // one pair that ends too soon is said, and the others give the figure
    let mut bench = Bench::new();
    bench.poles_ghz[1] = 500.0;
    let (figures, notes) = post("sweep_that_ends_too_soon_at_one_pair", Some(&bench.gain_table()), Some(&bench.sweep_table())).unwrap();
    assert!((figure(&figures, "bw_ghz") - pole_bandwidth_ghz(30.0)).abs() < 0.05, "{figures:?}");
    assert!(notes.contains("the code-5 sweep at VIH/VIL 1.2/0 V ends at"), "{notes}");
    assert!(!figures_of(&bench).bw_lower_bound);
}

// LIMITS

#[test]
fn sweep_start_just_past_2_4_ghz_is_refused() {
    for (share, refused) in [(REFERENCE_TOLERANCE / 2.0, false), (REFERENCE_TOLERANCE * 2.0, true)] {
        let bench = Bench::new();
        let mut sweeps: Vec<Vec<(f64, f64)>> = (0..4).map(|pair| bench.sweep_points(pair)).collect();
        sweeps[2][0].0 = REFERENCE_HZ * (1.0 + share);
        let result = ac::read_sweep(&sweep_text(&sweeps));
        assert_eq!(result.is_err(), refused, "a start {share} above 2.4 GHz: {result:?}");
    }
}

#[test]
fn sweep_at_another_code_is_refused() {
    for (offset, refused) in [(SAME_GAIN_DB * 0.9, false), (SAME_GAIN_DB * 1.1, true)] {
        let bench = Bench::new();
        let mut sweeps: Vec<Vec<(f64, f64)>> = (0..4).map(|pair| bench.sweep_points(pair)).collect();
        sweeps[3][0].1 += offset;
        let rows = ac::read_gains(&bench.gain_table()).unwrap();
        let points = ac::read_sweep(&sweep_text(&sweeps)).unwrap();
        let result = ac::figures(&rows, &points);
        assert_eq!(result.is_err(), refused, "a first point {offset} dB off code 5: {result:?}");
    }
}

#[test]
fn code_past_the_last_is_garbled() {
    let table = Bench::new().gain_table().replacen("0.9 0.3 5 ", "0.9 0.3 6 ", 1);
    assert!(matches!(gain_failure(&table), TableError::Garbled { line: 7, .. }));
}

// FAILURES

#[test]
fn missing_files_fail() {
    let bench = Bench::new();
    let error = post("missing_gain", None, Some(&bench.sweep_table())).unwrap_err();
    assert!(error.contains("cannot read") && error.contains(GAIN), "{error}");
    let error = post("missing_sweep", Some(&bench.gain_table()), None).unwrap_err();
    assert!(error.contains("cannot read") && error.contains(SWEEP), "{error}");
}

#[test]
fn garbled_lines_fail() {
    let bench = Bench::new();
    let table = bench.gain_table().replacen("0.9 0.3 2 10.5", "0.9 0.3 2 10,5", 1);
    assert!(matches!(gain_failure(&table), TableError::Garbled { line: 4, .. }));
    let table = bench.gain_table().replacen("0.9 0.3 2 10.5", "0.9 0.3 10.5", 1);
    assert!(matches!(gain_failure(&table), TableError::Garbled { line: 4, .. }));
    let table = bench.gain_table().replacen("gain_db", "gain", 1);
    assert!(matches!(gain_failure(&table), TableError::Header { .. }));

    let sweep = bench.sweep_table().replacen("\n0.9 0.3 ", "\n0.9 0.3 x", 2);
    assert!(matches!(sweep_failure(&sweep), TableError::Garbled { .. }));

    let error = post("garbled_line", Some(&table), Some(&bench.sweep_table())).unwrap_err();
    assert!(error.contains("header"), "{error}");
}

#[test]
fn values_that_are_not_finite_fail() {
    let bench = Bench::new();
    let table = bench.gain_table().replacen("1.2 0 4 12.5", "1.2 0 4 nan", 1);
    assert!(matches!(gain_failure(&table), TableError::NotFinite { .. }));
    let sweep = bench.sweep_table().replacen("1.32 0 2400000000 14", "1.32 0 2400000000 inf", 1);
    assert!(matches!(sweep_failure(&sweep), TableError::NotFinite { .. }));
    let error = post("values_that_are_not_finite", Some(&table), Some(&bench.sweep_table())).unwrap_err();
    assert!(error.contains("gain_db is `nan`"), "{error}");
}

#[test]
fn missing_row_fails() {
    let table = Bench::new().gain_table().replacen("1.08 0 3 11.5\n", "", 1);
    assert_eq!(
        gain_failure(&table),
        TableError::Count { rows: 23, expected: 24, missing: Some("code 3 at VIH/VIL 1.08/0 V".to_string()) }
    );
    let error = post("missing_row", Some(&table), Some(&Bench::new().sweep_table())).unwrap_err();
    assert!(error.contains("23 rows where 24 were expected"), "{error}");
}

#[test]
fn wrong_row_count_fails() {
    let table: String = Bench::new().gain_table().lines().take(19).map(|line| format!("{line}\n")).collect();
    assert!(matches!(gain_failure(&table), TableError::Count { rows: 18, expected: 24, .. }));
}

#[test]
fn repeated_and_extra_rows_fail() {
    let table = Bench::new().gain_table() + "1.2 0 4 12.5\n";
    assert!(matches!(gain_failure(&table), TableError::Repeated { line: 26, first: 12, .. }));
    let table = Bench::new().gain_table() + "1.5 0 4 12.5\n";
    assert!(matches!(gain_failure(&table), TableError::Levels { line: 26, .. }));
}

#[test]
fn sweep_out_of_order_or_too_short_fails() {
    let bench = Bench::new();
    let mut sweeps: Vec<Vec<(f64, f64)>> = (0..4).map(|pair| bench.sweep_points(pair)).collect();
    sweeps[1].swap(5, 6);
    assert!(matches!(sweep_failure(&sweep_text(&sweeps)), TableError::Garbled { .. }));

    let mut sweeps: Vec<Vec<(f64, f64)>> = (0..4).map(|pair| bench.sweep_points(pair)).collect();
    sweeps[1].truncate(1);
    assert!(matches!(sweep_failure(&sweep_text(&sweeps)), TableError::Disagrees { .. }));

    let mut sweeps: Vec<Vec<(f64, f64)>> = (0..4).map(|pair| bench.sweep_points(pair)).collect();
    sweeps[3].clear();
    let error = sweep_failure(&sweep_text(&sweeps));
    assert!(error.to_string().contains("1.32/0 V has 0 points"), "{error}");
}
