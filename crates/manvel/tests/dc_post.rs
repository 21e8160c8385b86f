use std::process::Command;

use manvel::bench::{TableError, LEVEL_PAIRS, LEVEL_TOLERANCE_V};
use manvel::dc::{self, HEADER, SHOW, TABLE, WORDS};
use manvel::show;

mod common;
use common::{root, test_folder, post_output, figure};

fn text(path: &str) -> String {
    let path = root().join(path);
    std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
}

// CAPTURED FROM NGSPICE
// table.txt and vbc.txt of benches/vga/dc.sp under `signoff sim` on the schematic at the typical corner.

fn captured_table() -> String {
    text("tests/fixtures/dc_table_schematic.txt")
}

fn captured_show() -> String {
    text("tests/fixtures/dc_vbc_schematic.txt")
}

// POST STEP

/// Runs `manvel dc` on a folder holding `table` and `show`, where given, as signoff's post step does.
fn post(test: &str, table: Option<&str>, show: Option<&str>) -> Result<(Vec<(String, f64)>, String), String> {
    let folder = test_folder(test);
    if let Some(table) = table {
        std::fs::write(folder.join(TABLE), table).unwrap();
    }
    if let Some(show) = show {
        std::fs::write(folder.join(SHOW), show).unwrap();
    }
    let run = Command::new(env!("CARGO_BIN_EXE_manvel"))
        .arg("dc")
        .current_dir(root())
        .env("SIGNOFF_DIR", &folder)
        .output()
        .expect("cannot run manvel");
    post_output(&run)
}

fn failure(table: &str) -> TableError {
    match dc::read_table(table) {
        Ok(rows) => panic!("a table of {} rows was read", rows.len()),
        Err(error) => error,
    }
}

// EDITS OF THE CAPTURED TABLES

/// The line of the table that holds `word` at level pair `pair`.
fn line_of(table: &str, pair: usize, word: u32) -> usize {
    let (high, low) = LEVEL_PAIRS[pair];
    table
        .lines()
        .position(|line| {
            let fields: Vec<&str> = line.split_whitespace().collect();
            fields.len() == HEADER.len()
                && fields[0].parse::<f64>().ok() == Some(high)
                && fields[1].parse::<f64>().ok() == Some(low)
                && fields[2] == word.to_string()
        })
        .unwrap_or_else(|| panic!("no word {word} at pair {pair}"))
}

/// The table with `column` of one row set to `value`.
fn with_value(table: &str, pair: usize, word: u32, column: usize, value: &str) -> String {
    let target = line_of(table, pair, word);
    edit_lines(table, |index, line| {
        if index != target {
            return Some(line.to_string());
        }
        let mut fields: Vec<&str> = line.split_whitespace().collect();
        fields[column] = value;
        Some(fields.join(" "))
    })
}

fn edit_lines(text: &str, edit: impl Fn(usize, &str) -> Option<String>) -> String {
    let edited: String = text
        .lines()
        .enumerate()
        .filter_map(|(index, line)| edit(index, line).map(|line| line + "\n"))
        .collect();
    assert_ne!(edited, text, "the edit changed nothing");
    edited
}

/// vbc.txt with the first value of the step for `word` at level pair `pair` set to `value`.
fn with_vbc(show: &str, pair: usize, word: u32, value: &str) -> String {
    let (high, low) = LEVEL_PAIRS[pair];
    let label = format!("step word {word} vih {high} vil {low}");
    let start = show.lines().position(|line| line.trim() == label).unwrap_or_else(|| panic!("no `{label}`"));
    let target = start + show.lines().skip(start).position(|line| line.trim_start().starts_with("vbc ")).unwrap();
    edit_lines(show, |index, line| {
        if index != target {
            return Some(line.to_string());
        }
        let mut fields: Vec<&str> = line.split_whitespace().collect();
        fields[1] = value;
        Some(fields.join(" "))
    })
}

// CAPTURED RUN

#[test]
fn captured_run_gives_its_figures() {
    let (figures, notes) = post("captured_run_gives_its_figures", Some(&captured_table()), Some(&captured_show())).unwrap();
    let names: Vec<&str> = figures.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(
        names,
        ["idd_ma", "vce_v", "vbc_v", "mos_v", "tail_ma", "tail0_ma", "tail1_ma", "tail2_ma", "tail3_ma", "tail4_ma", "tail5_ma"]
    );
    assert_eq!(figure(&figures, "idd_ma"), 20.2054);
    assert_eq!(figure(&figures, "vce_v"), 1.40816);
    assert_eq!(figure(&figures, "vbc_v"), -0.139851);
    assert_eq!(figure(&figures, "mos_v"), 1.32);
    assert!(figure(&figures, "tail_ma") > 19.5542, "several hot lines carry more than code 5 alone");
    for (code, tail) in [2.27866, 5.09946, 7.06041, 9.01137, 11.919, 19.5542].into_iter().enumerate() {
        assert_eq!(figure(&figures, &format!("tail{code}_ma")), tail);
    }
    assert!(notes.contains("largest supply current at word 62 at VIH/VIL 1.32/0 V"), "{notes}");
}

#[test]
fn captured_table_holds_every_word_at_every_pair() {
    let rows = dc::read_table(&captured_table()).unwrap();
    assert_eq!(rows.len(), LEVEL_PAIRS.len() * WORDS as usize);
    let steps = show::read(&captured_show(), "VBIC", "vbc").unwrap();
    dc::check_steps(&rows, &steps).unwrap();
    assert!(steps.iter().all(|step| step.values.len() == 8));
}

// LARGEST IN EITHER ORDER
// Two rows far apart in the table get unequal values above every captured one, first the larger in the
// earlier row and then in the later one.

fn largest_in_either_order(test: &str, column: usize, name: &str, rows: [(usize, u32); 2], values: [&str; 2]) {
    let larger: f64 = values[1].parse().unwrap();
    for (first, second) in [(values[0], values[1]), (values[1], values[0])] {
        let table = with_value(&captured_table(), rows[0].0, rows[0].1, column, first);
        let table = with_value(&table, rows[1].0, rows[1].1, column, second);
        let (figures, _) = post(test, Some(&table), Some(&captured_show())).unwrap();
        assert_eq!(figure(&figures, name), larger, "{name} with {first} before {second}");
    }
}

#[test]
fn largest_supply_current_in_either_order() {
    largest_in_either_order("largest_supply_current", 3, "idd_ma", [(0, 5), (3, 60)], ["30.25", "30.5"]);
}

#[test]
fn largest_vce_in_either_order() {
    largest_in_either_order("largest_vce", 4, "vce_v", [(1, 0), (2, 47)], ["1.6", "1.61"]);
}

#[test]
fn largest_mos_voltage_in_either_order() {
    largest_in_either_order("largest_mos_voltage", 5, "mos_v", [(0, 1), (3, 33)], ["1.4", "1.41"]);
}

#[test]
fn largest_tail_of_each_code_over_the_pairs_in_either_order() {
    for code in 0..dc::CODES {
        let word = dc::one_hot(code);
        let name = format!("tail{code}_ma");
        largest_in_either_order(&format!("largest_{name}"), 6, &name, [(0, word), (2, word)], ["25.25", "25.5"]);
    }
}

#[test]
fn largest_tail_of_any_word_in_either_order() {
    largest_in_either_order("largest_tail", 6, "tail_ma", [(0, 9), (3, 62)], ["25.25", "25.5"]);
}

/// A larger tail in a word that is not one-hot leaves the code's tail alone.
#[test]
fn tail_of_a_code_reads_its_one_hot_word_alone() {
    let table = with_value(&captured_table(), 1, 33, 6, "30");
    let (figures, _) = post("tail_of_a_code_reads_its_one_hot_word_alone", Some(&table), Some(&captured_show())).unwrap();
    assert_eq!(figure(&figures, "tail5_ma"), 19.5542);
}

#[test]
fn largest_vbc_in_either_order() {
    for (first, second) in [("0.01", "0.02"), ("0.02", "0.01")] {
        let show = with_vbc(&captured_show(), 0, 3, first);
        let show = with_vbc(&show, 3, 58, second);
        let (figures, _) = post("largest_vbc_in_either_order", Some(&captured_table()), Some(&show)).unwrap();
        assert_eq!(figure(&figures, "vbc_v"), 0.02, "vbc with {first} before {second}");
    }
}

// LIMITS

#[test]
fn levels_just_past_the_tolerance_are_refused() {
    let inside = format!("{}", 0.9 + LEVEL_TOLERANCE_V / 2.0);
    let outside = format!("{}", 0.9 + LEVEL_TOLERANCE_V * 2.0);
    let table = with_value(&captured_table(), 0, 7, 0, &inside);
    assert_eq!(dc::read_table(&table).unwrap().len(), 256);
    post("levels_inside_the_tolerance", Some(&table), Some(&captured_show())).unwrap();

    let table = with_value(&captured_table(), 0, 7, 0, &outside);
    let line = line_of(&captured_table(), 0, 7) + 1;
    assert_eq!(failure(&table), TableError::Levels { line, vih: outside.parse().unwrap(), vil: 0.3 });

    let low = format!("{}", LEVEL_TOLERANCE_V * 2.0);
    let table = with_value(&captured_table(), 1, 7, 1, &low);
    assert!(matches!(failure(&table), TableError::Levels { .. }));
}

#[test]
fn word_past_the_last_is_garbled() {
    let table = with_value(&captured_table(), 2, 63, 2, "64");
    let error = failure(&table);
    assert!(matches!(&error, TableError::Garbled { expected, .. } if expected.contains("0 to 63")), "{error}");
}

// FAILURES

#[test]
fn missing_files_fail() {
    let error = post("missing_table", None, Some(&captured_show())).unwrap_err();
    assert!(error.contains("cannot read") && error.contains(TABLE), "{error}");
    let error = post("missing_show", Some(&captured_table()), None).unwrap_err();
    assert!(error.contains("cannot read") && error.contains(SHOW), "{error}");
}

#[test]
fn garbled_lines_fail() {
    let table = with_value(&captured_table(), 0, 9, 4, "1.2.3");
    assert!(matches!(failure(&table), TableError::Garbled { expected, .. } if expected == "a number for vce_v"));

    let target = line_of(&captured_table(), 3, 12);
    let short = edit_lines(&captured_table(), |index, line| {
        Some(if index == target { line.rsplit_once(' ').unwrap().0.to_string() } else { line.to_string() })
    });
    assert!(matches!(failure(&short), TableError::Garbled { line, .. } if line == target + 1));

    let blank = edit_lines(&captured_table(), |index, line| Some(if index == target { String::new() } else { line.to_string() }));
    assert!(matches!(failure(&blank), TableError::Garbled { .. }));

    let header = captured_table().replacen("tail_ma", "tail_a", 1);
    assert!(matches!(failure(&header), TableError::Header { .. }));
    assert_eq!(failure(""), TableError::Empty);

    let error = post("garbled_line", Some(&table), Some(&captured_show())).unwrap_err();
    assert!(error.contains("a number for vce_v"), "{error}");
}

#[test]
fn values_that_are_not_finite_fail() {
    for word in ["nan", "inf", "-inf", "NaN"] {
        let table = with_value(&captured_table(), 1, 40, 3, word);
        assert!(
            matches!(failure(&table), TableError::NotFinite { ref column, .. } if column == "idd_ma"),
            "{word} was read"
        );
    }
    let table = with_value(&captured_table(), 1, 40, 6, "nan");
    let error = post("values_that_are_not_finite", Some(&table), Some(&captured_show())).unwrap_err();
    assert!(error.contains("tail_ma is `nan`"), "{error}");
}

#[test]
fn missing_row_fails() {
    let target = line_of(&captured_table(), 2, 17);
    let table = edit_lines(&captured_table(), |index, line| (index != target).then(|| line.to_string()));
    assert_eq!(
        failure(&table),
        TableError::Count { rows: 255, expected: 256, missing: Some("word 17 at VIH/VIL 1.08/0 V".to_string()) }
    );
    let error = post("missing_row", Some(&table), Some(&captured_show())).unwrap_err();
    assert!(error.contains("255 rows where 256 were expected"), "{error}");
}

#[test]
fn wrong_row_count_fails() {
    let (high, _) = LEVEL_PAIRS[3];
    let three_pairs = edit_lines(&captured_table(), |_, line| {
        (line.split_whitespace().next().and_then(|word| word.parse::<f64>().ok()) != Some(high)).then(|| line.to_string())
    });
    assert!(matches!(failure(&three_pairs), TableError::Count { rows: 192, expected: 256, .. }));
}

#[test]
fn repeated_and_extra_rows_fail() {
    let captured = captured_table();
    let row = captured.lines().nth(line_of(&captured, 1, 21)).unwrap();
    let repeated = format!("{captured}{row}\n");
    assert!(matches!(
        failure(&repeated),
        TableError::Repeated { line: 258, first, ref what } if first == line_of(&captured, 1, 21) + 1 && what == "word 21 at VIH/VIL 1.2/0 V"
    ));

    let extra = format!("{captured}1.5 0 21 20 1.4 1.3 19\n");
    assert!(matches!(failure(&extra), TableError::Levels { line: 258, .. }));
}

#[test]
fn operating_points_that_differ_from_the_rows_fail() {
    let rows = dc::read_table(&captured_table()).unwrap();
    let mut steps = show::read(&captured_show(), "VBIC", "vbc").unwrap();

    steps.swap(10, 11);
    let error = dc::check_steps(&rows, &steps).unwrap_err();
    assert!(error.to_string().contains("step `word 11 vih 0.9 vil 0.3`"), "{error}");

    steps.swap(10, 11);
    steps.pop();
    let error = dc::check_steps(&rows, &steps).unwrap_err();
    assert!(error.to_string().contains("255 operating points"), "{error}");

    let label = "step word 63 vih 1.32 vil 0";
    let short = captured_show();
    let cut = short.find(label).unwrap();
    let error = post("operating_points_that_differ", Some(&captured_table()), Some(&short[..cut])).unwrap_err();
    assert!(error.contains("255 operating points"), "{error}");
}
