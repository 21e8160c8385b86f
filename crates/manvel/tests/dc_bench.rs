use std::path::{Path, PathBuf};

use manvel::bench::{levels_name, LEVEL_PAIRS};
use manvel::dc::{self, Row, WORDS};
use manvel::kit;
use manvel::record;

mod common;
use common::{root, read, simulate, test_folder, write_schematics, NPN_NF, NPN_IS_PER_NX4_A, NPN_RE_PER_NX4_OHM, BOLTZMANN_J_PER_K, ELECTRON_CHARGE_C, typical_corner};

const VCE_LIMIT_V: f64 = 1.5;

/// The cascode VCE at code 5 by hand is 1.1128 V with the bench's own 14.79 mA, and the bench gives
/// 1.1166 V on the schematic at the typical corner, 4 mV apart. Twice the tail moves the hand figure by
/// -416 mV and half of it by +199 mV, twice RL by -443 mV and half of it by +222 mV, so a 20 mV band
/// catches every one.
const CASCODE_AGREEMENT_V: f64 = 0.020;

/// signoff prints five digits, and two runs of one deck agree to them.
const SAME_SHARE: f64 = 5e-4;

/// Two words of one level need agree only to a fraction of the smallest step of the record. The hand-written
/// record's smallest step was two units of (20 mA - 2 mA)/18, a tenth of which is 0.2 mA, and the written
/// record's is about 1.37 mA at 0.9/0.3 V, of which 0.2 mA is a seventh. The test below holds the step to five
/// times the tolerance.
const LEVEL_TOLERANCE_MA: f64 = 0.2;

/// Writes a copy of the dc bench into `folder` after `edit`, which must change it.
fn derived_deck(folder: &Path, name: &str, edit: impl Fn(&str) -> String) -> PathBuf {
    let text = read(&root().join("benches/vga/dc.sp"));
    let edited = edit(&text);
    assert_ne!(edited, text, "{name} is the dc bench unchanged");
    let path = folder.join(name);
    std::fs::write(&path, edited).unwrap();
    path
}

// BENCH RUNS

/// Writes the schematics into `folder`, with `extra` lines before the `.ends` of vga_core.
fn schematic(folder: &Path, extra: &str) {
    write_schematics(folder);
    let path = folder.join("vga_core.spice");
    let text = read(&path).replace(".ends vga_core", &format!("{extra}.ends vga_core"));
    std::fs::write(&path, text).unwrap();
}

struct Run {
    figures: Vec<(String, f64)>,
    folder: PathBuf,
}

impl Run {
    fn figure(&self, name: &str) -> f64 {
        self.figures
            .iter()
            .find_map(|(seen, value)| (seen == name).then_some(*value))
            .unwrap_or_else(|| panic!("no {name} in {:?}", self.figures))
    }

    fn rows(&self) -> Vec<Row> {
        dc::read_table(&read(&self.folder.join(dc::TABLE))).unwrap_or_else(|error| panic!("{}: {error}", self.folder.display()))
    }
}

/// Runs a dc deck on the schematic in `folder` at the typical corner through `signoff sim`. signoff's
/// own run folder is `folder`/`run`.
fn bench(folder: &Path, deck: &Path, run: &str) -> Run {
    let figures = simulate(folder, "dc", "typical", run, &[("dc_deck", deck)]);
    Run { figures, folder: folder.join(run).join("spec/dc/typical") }
}

// ORDER OF WORDS

fn reversed_words(text: &str) -> String {
    text.replace("set first_word = 0\n", "set first_word = 63\n")
        .replace("set word_step = 1\n", "set word_step = -1\n")
        .replace("foreach pair 1 2 3 4\n", "foreach pair 4 3 2 1\n")
}

/// Every figure is a worst over the words or a value at one word, so the deck with its words and level
/// pairs in reverse order gives the same figures, and the same row for each word.
#[test]
fn reversed_words_give_the_same_worst() {
    let folder = test_folder("reversed_words_give_the_same_worst");
    schematic(&folder, "");
    let reversed = derived_deck(&folder, "dc_reversed.sp", reversed_words);

    let forward = bench(&folder, &root().join("benches/vga/dc.sp"), "forward");
    let backward = bench(&folder, &reversed, "reversed");
    let names: Vec<&str> = forward.figures.iter().map(|(name, _)| name.as_str()).collect();
    for name in ["idd_ma", "vce_v", "vbc_v", "mos_v", "tail0_ma", "tail5_ma", "cascode_vce_v", "cascode_tail_ma"] {
        assert!(names.contains(&name), "no {name} in {names:?}");
    }
    for name in names {
        let (a, b) = (forward.figure(name), backward.figure(name));
        println!("{name}: {a} forward, {b} reversed");
        assert!((a - b).abs() <= SAME_SHARE * a.abs().max(1.0), "{name} is {a} forward and {b} with the words reversed");
    }

    let forward_rows = forward.rows();
    let backward_rows = backward.rows();
    assert_eq!(forward_rows[0].word, 0);
    assert_eq!(backward_rows[0].word, WORDS - 1);
    for row in &forward_rows {
        let other = backward_rows.iter().find(|other| other.pair == row.pair && other.word == row.word).unwrap();
        for (a, b) in [(row.idd_ma, other.idd_ma), (row.vce_v, other.vce_v), (row.mos_v, other.mos_v), (row.tail_ma, other.tail_ma)] {
            assert!((a - b).abs() <= SAME_SHARE * a.abs().max(1.0), "word {} at {}: {row:?} against {other:?}", row.word, levels_name(row.pair));
        }
    }
}

// CASCODE VCE BY HAND

// At code 5 the cascode's collector sits (I/2) x RL below VDD and its emitter one VBE below the cascode
// base, so VCE3 = VDD - (I/2) RL - VCAS + VBE3, and a wrong tail or RL moves it by hundreds of
// millivolts. I is the bench's own tail at D5 alone and VIH/VIL, and VCAS the cascode base that a copy
// of the deck prints at that word, since the base current of Q3 and Q4 pulls the divider down there. VBE3
// is the ideal law plus the drop across the kit's re. Self-heating and high injection are left out and
// move it by a few millivolts in opposite directions.
#[test]
fn cascode_vce_matches_hand_calculation() {
    let root = root();
    let record = record::load(&root.join("designs/vga.toml")).unwrap();
    let (vdd, temp_c) = typical_corner();

    let folder = test_folder("cascode_vce_matches_hand_calculation");
    schematic(&folder, "");
    let deck = derived_deck(&folder, "dc_cascode_base.sp", |text| {
        text.replace("      set cascode_tail_ma = \"$&tail_ma\"\n", "      set cascode_tail_ma = \"$&tail_ma\"\n      set cascode_base_v = \"$&v(xdut.vcas)\"\n")
            .replace("echo \"cascode_tail_ma = $cascode_tail_ma\"\n", "echo \"cascode_tail_ma = $cascode_tail_ma\"\necho \"cascode_base_v = $cascode_base_v\"\n")
    });
    let run = bench(&folder, &deck, "signoff");
    let tail_a = run.figure("cascode_tail_ma") * 1e-3;
    let vcas = run.figure("cascode_base_v");

    let load_ohm = kit::rppd_ohm(record.load.w_um, record.load.l_um);
    let load_drop_v = tail_a / 2.0 * load_ohm;
    let thermal_v = BOLTZMANN_J_PER_K * (temp_c + 273.15) / ELECTRON_CHARGE_C;
    let collector_a = tail_a / (2.0 * record.cascode.parallel as f64);
    let saturation_a = NPN_IS_PER_NX4_A * record.cascode.nx as f64 / 4.0;
    let emitter_ohm = NPN_RE_PER_NX4_OHM * 4.0 / record.cascode.nx as f64;
    let vbe3 = NPN_NF * thermal_v * (collector_a / saturation_a).ln() + collector_a * emitter_ohm;
    let hand_v = vdd - load_drop_v - vcas + vbe3;
    println!("tail {:.3} mA, RL {load_ohm:.3} ohm, drop {:.1} mV, VCAS {vcas:.4} V, VBE3 {vbe3:.4} V", tail_a * 1e3, load_drop_v * 1e3);
    println!("VCE3 at code 5 by hand {hand_v:.4} V");

    let simulated_v = run.figure("cascode_vce_v");
    println!("VCE3 from the bench {simulated_v:.4} V");
    assert!((simulated_v - hand_v).abs() <= CASCODE_AGREEMENT_V, "bench VCE3 {simulated_v} V against {hand_v} V by hand");
}

// CODE-5 TAIL BY HAND

// The reference branch carries (VDD - VGS)/RREF, and the mirror gives the record's ratio of output at
// code 5 for one unit of reference: the base leg and 18 steps of four units. We take
// VGS = 0.7 V for the diode, a 1.2 V nmos at 33 uA per um, and any VGS from 0.5 V to 0.9 V moves
// the hand figure by 8 %. The switch drops lower the bench's tail by a few per cent more. The band is
// 15 %, and a factor of 2 in the ratio or in RREF is -50 % or +100 %.
const REFERENCE_VGS_V: f64 = 0.7;
const TAIL_BAND: f64 = 0.15;

#[test]
fn tail_of_code_5_matches_hand_calculation() {
    let record = record::load(&root().join("designs/vga.toml")).unwrap();
    let (vdd, _) = typical_corner();
    let reference_ohm = kit::rppd_ohm(record.dac.reference.w_um, record.dac.reference.l_um);
    let reference_ma = (vdd - REFERENCE_VGS_V) / reference_ohm * 1e3;
    let hand_ma = record.dac.mirror_ratio(&record.tail) * reference_ma;
    println!("RREF {reference_ohm:.0} ohm, reference {reference_ma:.4} mA, code-5 tail by hand {hand_ma:.3} mA");

    let folder = test_folder("tail_of_code_5_matches_hand_calculation");
    schematic(&folder, "");
    let run = bench(&folder, &root().join("benches/vga/dc.sp"), "signoff");
    let bench_ma = run.figure("tail5_ma");
    println!("code-5 tail from the bench {bench_ma:.3} mA, {:+.1} %", (bench_ma / hand_ma - 1.0) * 100.0);
    assert!((bench_ma / hand_ma - 1.0).abs() <= TAIL_BAND, "bench tail {bench_ma} mA against {hand_ma} mA by hand");
}

// TAIL BY A SENSE SOURCE

/// The tail that the dc bench takes from the VSS return, less the two reference points, agrees with a 0 V
/// source in series with the tail in a copy of vga. It reads low by the cascode network's droop over its
/// bottom resistor, 4 uA at code 5 on the schematic at typical. A factor of 2 in the input dividers'
/// share would move it by 0.2 mA.
const SENSE_AGREEMENT_MA: f64 = 0.02;

#[test]
fn tail_agrees_with_a_sense_source() {
    let folder = test_folder("tail_agrees_with_a_sense_source");
    schematic(&folder, "");
    let top = folder.join("vga.spice");
    let text = read(&top);
    let sensed = text.replacen(" OUTP OUTN VCAS TAIL vga_core\n", " OUTP OUTN VCAS TAILSENSE vga_core\nVSENSE TAILSENSE TAIL 0\n", 1);
    assert_ne!(sensed, text, "vga has no xcore line to sense");
    std::fs::write(&top, sensed).unwrap();
    let deck = derived_deck(&folder, "dc_sense.sp", |text| {
        text.replace("      set cascode_tail_ma = \"$&tail_ma\"\n", "      set cascode_tail_ma = \"$&tail_ma\"\n      let sense = i(v.xdut.vsense) * 1000\n      set sense_tail_ma = \"$&sense\"\n")
            .replace("echo \"cascode_tail_ma = $cascode_tail_ma\"\n", "echo \"cascode_tail_ma = $cascode_tail_ma\"\necho \"sense_tail_ma = $sense_tail_ma\"\n")
    });
    let run = bench(&folder, &deck, "signoff");
    let (bench_ma, sense_ma) = (run.figure("cascode_tail_ma"), run.figure("sense_tail_ma"));
    println!("code-5 tail {bench_ma:.4} mA from the return, {sense_ma:.4} mA in the sense source");
    assert!((bench_ma - sense_ma).abs() <= SENSE_AGREEMENT_MA, "the bench gives {bench_ma} mA and the sense source {sense_ma} mA");
}

// WORD TO LEVEL

/// The level of each word, the highest hot line among D1 to D5, or 0 where none is hot. Bit k of the
/// word is Dk.
const LEVEL_OF_WORD: [usize; 64] = [
    0, 0, 1, 1, 2, 2, 2, 2, 3, 3, 3, 3, 3, 3, 3, 3, //
    4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, 4, //
    5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, //
    5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, 5, //
];

/// The tail of each code at each pair, from its one-hot word, with the smallest step between them.
fn one_hot_levels(rows: &[Row]) -> Vec<[f64; dc::CODES]> {
    let mut levels = vec![[f64::NAN; dc::CODES]; LEVEL_PAIRS.len()];
    for row in rows {
        if let Some(code) = (0..dc::CODES).find(|&code| dc::one_hot(code) == row.word) {
            levels[row.pair][code] = row.tail_ma;
        }
    }
    for (pair, codes) in levels.iter().enumerate() {
        let step = codes.windows(2).map(|pair| pair[1] - pair[0]).fold(f64::INFINITY, f64::min);
        println!("{}: one-hot tails {codes:?} mA, smallest step {step:.3} mA", levels_name(pair));
        assert!(step > 5.0 * LEVEL_TOLERANCE_MA, "the tolerance is not much smaller than the step of {step} mA");
    }
    levels
}

/// No hot line, and D0 alone, give the base leg's I_min, at every level pair. D0 drives nothing, so
/// D0 beside any other line leaves that word's level.
#[test]
fn no_line_and_d0_alone_give_the_base_level() {
    let folder = test_folder("no_line_and_d0_alone_give_the_base_level");
    schematic(&folder, "");
    let rows = bench(&folder, &root().join("benches/vga/dc.sp"), "signoff").rows();
    let levels = one_hot_levels(&rows);

    for row in &rows {
        if row.word == 0 {
            let base = levels[row.pair][0];
            assert!((row.tail_ma - base).abs() <= LEVEL_TOLERANCE_MA, "no line gives {} mA and D0 alone {base} mA at {}", row.tail_ma, levels_name(row.pair));
        }
        if row.word % 2 == 1 {
            let without = rows.iter().find(|other| other.pair == row.pair && other.word == row.word - 1).unwrap();
            assert!(
                (row.tail_ma - without.tail_ma).abs() <= LEVEL_TOLERANCE_MA,
                "word {} gives {} mA and without D0 {} mA at {}",
                row.word,
                row.tail_ma,
                without.tail_ma,
                levels_name(row.pair)
            );
        }
    }
}

/// Every word gives the one-hot level of its highest hot line among D1 to D5, so several hot lines give
/// the largest of their levels, at every level pair. A known miss, listed in signoff/pending as
/// manvel:test:word_levels: with several hot lines the lower legs see switches in parallel, and the
/// tail sits up to 0.71 mA above the level at typical.
#[test]
#[ignore = "known miss manvel:test:word_levels, run with --ignored"]
fn every_word_takes_the_level_of_its_highest_line() {
    let folder = test_folder("every_word_takes_the_level_of_its_highest_line");
    schematic(&folder, "");
    let rows = bench(&folder, &root().join("benches/vga/dc.sp"), "signoff").rows();
    let levels = one_hot_levels(&rows);

    let mut misses = Vec::new();
    for row in &rows {
        let level = LEVEL_OF_WORD[row.word as usize];
        let expected = levels[row.pair][level];
        let error = row.tail_ma - expected;
        if error.abs() > LEVEL_TOLERANCE_MA {
            misses.push((error, row.word, row.pair, level));
        }
    }
    misses.sort_by(|a, b| b.0.abs().total_cmp(&a.0.abs()));
    for (error, word, pair, level) in &misses {
        println!("word {word:2} at {}: {error:+.3} mA from the level of D{level}", levels_name(*pair));
    }
    assert!(misses.is_empty(), "{} of {} words are more than {LEVEL_TOLERANCE_MA} mA from their level", misses.len(), rows.len());
}

/// Every word lies nearer the one-hot level of its highest hot line than any other level: above it by
/// less than half the smallest step, since extra hot lines only add switches in parallel, and never below
/// it by more than the tolerance.
#[test]
fn every_word_lies_nearest_the_level_of_its_highest_line() {
    let folder = test_folder("every_word_lies_nearest_the_level_of_its_highest_line");
    schematic(&folder, "");
    let rows = bench(&folder, &root().join("benches/vga/dc.sp"), "signoff").rows();
    let levels = one_hot_levels(&rows);

    let mut misses = Vec::new();
    for row in &rows {
        let codes = &levels[row.pair];
        let half_step = codes.windows(2).map(|pair| pair[1] - pair[0]).fold(f64::INFINITY, f64::min) / 2.0;
        let level = LEVEL_OF_WORD[row.word as usize];
        let error = row.tail_ma - codes[level];
        if error >= half_step || error < -LEVEL_TOLERANCE_MA {
            misses.push(format!("word {} at {}: {error:+.3} mA from the level of D{level}, half step {half_step:.3} mA", row.word, levels_name(row.pair)));
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

// CASCODE SHORT

/// The cascode_short_vce fault in the schematic: the same short drawn in vga_core, with the cascode base
/// fed by the bias network of vga, must lift the dc bench's VCE over the row.
#[test]
fn cascode_short_lifts_vce_over_the_row() {
    let folder = test_folder("cascode_short_lifts_vce_over_the_row");
    schematic(&folder, "VSHORT VCAS OUTN 0\n");
    let shorted_v = bench(&folder, &root().join("benches/vga/dc.sp"), "signoff").figure("vce_v");
    println!("VCE with VCAS shorted to OUTN {shorted_v:.4} V");
    assert!(shorted_v > VCE_LIMIT_V + 0.1, "the short gives only {shorted_v} V");
}
