use std::path::PathBuf;
use std::process::Command;
use std::sync::OnceLock;

use manvel::kit;
use manvel::ramp::{self, Row, COUPLINGS_PF, LARGE, SMALL};
use manvel::record::{self, Record, VDD_V};

mod common;
use common::{
    figure, post_output, read, root, simulate, test_folder, typical_corner, write_schematics, BOLTZMANN_J_PER_K,
    ELECTRON_CHARGE_C, NPN_IS_PER_NX4_A, NPN_NF, NPN_RE_PER_NX4_OHM,
};

const VCE_LIMIT_V: f64 = 1.5;

/// The kit's npn13G2 near 0.5 mA a device at Nx = 10 had a beta of 800 in the input pair and 980 in the
/// cascode at typical (`show q : beta` at code 0 of the hand-written record). We take 800 for both, which
/// adds about 2 mV of droop to the cascode base. The written record's Nx = 8 devices near 0.3 mA were not
/// read again.
const NPN_BETA: f64 = 800.0;

/// By hand the settled cascode VCE at code 0 is 1.3683 V and the input sits at 1.5386 V. The bench gives
/// 1.3665 V and 1.5374 V at the end of the 10 pF run at 0.9/0.3 V on the schematic at the typical corner.
/// The hand takes the record's 2.29 mA code-0 tail where the bench carries 2.53 mA, which moves the VCE by
/// about 3 mV and the input by about 1 mV. A tail twice as large moves the hand VCE by -38 mV, and the
/// input without its base current droop sits 11 mV higher.
const SETTLED_BAND_V: f64 = 0.020;

/// At code 5 the 22 pF runs peak at 1.3241 V and 1.3224 V and the 10 pF runs at 1.1951 V and 1.1943 V,
/// since the larger capacitor holds the inputs back longer while the collectors rise. At code 0 the input
/// pair peaks at 1.3494 V and 1.3496 V with 22 pF and at 1.2043 V and 1.2044 V with 10 pF. The settled
/// levels do not depend on the capacitor, so a deck that read only the end of each run would show no
/// difference.
const COUPLING_LIFT_V: f64 = 0.05;

/// signoff prints five digits.
const PRINTED_SHARE: f64 = 1e-4;

// BENCH RUN

struct Run {
    figures: Vec<(String, f64)>,
    folder: PathBuf,
}

impl Run {
    fn figure(&self, name: &str) -> f64 {
        figure(&self.figures, name)
    }

    fn rows(&self) -> Vec<Row> {
        ramp::read_table(&read(&self.folder.join(ramp::TABLE))).unwrap_or_else(|error| panic!("{}: {error}", self.folder.display()))
    }
}

/// Runs the ramp bench once for this test binary, on the schematics written into its own folder, at the
/// typical corner through `signoff sim` on one core. The eight transients take about 15 s.
fn typical_run() -> &'static Run {
    static RUN: OnceLock<Run> = OnceLock::new();
    RUN.get_or_init(|| {
        let folder = test_folder("ramp_bench_typical");
        write_schematics(&folder);
        let figures = simulate(&folder, "ramp", "typical", "signoff", &[("ramp_deck", &root().join("benches/vga/ramp.sp"))]);
        Run { figures, folder: folder.join("signoff/spec/ramp/typical") }
    })
}

// HAND TERMS

fn thermal_v(temp_c: f64) -> f64 {
    BOLTZMANN_J_PER_K * (temp_c + 273.15) / ELECTRON_CHARGE_C
}

/// The code-0 tail of the record, in A.
fn code_0_tail_a(record: &Record) -> f64 {
    record.tail.min_ma * 1e-3
}

// POST STEP

/// signoff ran `manvel ramp` on the run folder, and the step run again by hand gives the same figures.
#[test]
fn post_step_reads_the_bench_run() {
    let run = typical_run();
    for name in ["vce_v", "mos_v", "input_vce_small_v", "input_vce_large_v", "input_end_v", "cascode_end_v"] {
        run.figure(name);
    }
    let again = Command::new(env!("CARGO_BIN_EXE_manvel"))
        .args(["ramp", "--folder"])
        .arg(&run.folder)
        .current_dir(root())
        .output()
        .expect("cannot run manvel");
    let (figures, _) = post_output(&again).unwrap_or_else(|error| panic!("manvel ramp failed: {error}"));
    for (name, value) in figures {
        let printed = run.figure(&name);
        assert!((printed - value).abs() <= PRINTED_SHARE * value.abs(), "{name} is {value} from manvel and {printed} from signoff");
    }
    assert_eq!(run.rows().len(), ramp::runs());
}

// RAMP VCE AGAINST THE SETTLED CASCODE

// At code 0 the output sits (I/2) x RL below VDD and the cascode's emitter one VBE below its base, so the
// settled VCE3 = VDD - (I/2) RL - VCAS + VBE3. VCAS is the cascode divider less its Thevenin resistance
// times the base current of Q3 and Q4. The ramp's largest VCE can't lie below that settled level, and
// must stay under the row.
#[test]
fn ramp_vce_lies_between_the_settled_cascode_and_the_row() {
    let record = record::load(&root().join("designs/vga.toml")).unwrap();
    let (vdd, temp_c) = typical_corner();
    let tail_a = code_0_tail_a(&record);

    let load_drop_v = tail_a / 2.0 * kit::rppd_ohm(record.load.w_um, record.load.l_um);
    let cascode_base_v = record.bias.cascode_v() * vdd / VDD_V - record.bias.cascode_ohm() * tail_a / NPN_BETA;
    let collector_a = tail_a / (2.0 * record.cascode.parallel as f64);
    let saturation_a = NPN_IS_PER_NX4_A * record.cascode.nx as f64 / 4.0;
    let emitter_ohm = NPN_RE_PER_NX4_OHM * 4.0 / record.cascode.nx as f64;
    let vbe3 = NPN_NF * thermal_v(temp_c) * (collector_a / saturation_a).ln() + collector_a * emitter_ohm;
    let hand_v = vdd - load_drop_v - cascode_base_v + vbe3;
    println!("drop {:.1} mV, VCAS {cascode_base_v:.4} V, VBE3 {vbe3:.4} V", load_drop_v * 1e3);
    println!("settled VCE3 at code 0 by hand {hand_v:.4} V");

    let run = typical_run();
    let settled_v = run.figure("cascode_end_v");
    let ramp_v = run.figure("vce_v");
    println!("settled VCE3 from the bench {settled_v:.4} V, ramp VCE {ramp_v:.4} V");
    assert!((settled_v - hand_v).abs() <= SETTLED_BAND_V, "bench VCE3 {settled_v} V against {hand_v} V by hand");
    assert!(ramp_v >= hand_v - SETTLED_BAND_V, "ramp VCE {ramp_v} V below the settled {hand_v} V");
    assert!(ramp_v < VCE_LIMIT_V, "ramp VCE {ramp_v} V over the row");
}

// INPUT LEVEL AFTER THE RAMP

// The 10 pF capacitor charges through the input divider's 7.9 kohm in about 80 ns, so after 2 us of
// settling the input sits at the divider level less the droop of its base current, (I/2)/beta.
#[test]
fn input_settles_at_its_divider_level() {
    let record = record::load(&root().join("designs/vga.toml")).unwrap();
    let (vdd, _) = typical_corner();
    let droop_v = record.bias.input_ohm() * code_0_tail_a(&record) / 2.0 / NPN_BETA;
    let level_v = record.bias.input_v() * vdd / VDD_V;
    let hand_v = level_v - droop_v;
    println!("divider {level_v:.4} V through {:.0} ohm, droop {:.1} mV, input by hand {hand_v:.4} V", record.bias.input_ohm(), droop_v * 1e3);

    let bench_v = typical_run().figure("input_end_v");
    println!("input from the bench {bench_v:.4} V");
    assert!((bench_v - hand_v).abs() <= SETTLED_BAND_V, "bench input {bench_v} V against {hand_v} V by hand");
}

// COUPLING CAPACITOR

/// The larger capacitor lifts the code-5 peak at both level pairs, which shows that each row is the
/// largest over the transient and not its end point.
#[test]
fn larger_coupling_lifts_the_code_5_peak() {
    let run = typical_run();
    let rows = run.rows();
    let peak = |pair: usize, coupling: usize| {
        rows.iter().find(|row| row.pair == pair && row.code == 5 && row.coupling == coupling).unwrap().vce_v
    };
    for pair in ramp::PAIRS {
        let (small, large) = (peak(pair, SMALL), peak(pair, LARGE));
        println!("code 5 at pair {pair}: {small:.4} V with {} pF, {large:.4} V with {} pF", COUPLINGS_PF[SMALL], COUPLINGS_PF[LARGE]);
        assert!(large > small + COUPLING_LIFT_V, "{large} V with the large capacitor against {small} V with the small");
    }
}

// INPUT PAIR

/// Q1 and Q2 are two of the four devices of vce_v, so no run's input pair VCE lies above its VCE. The
/// larger capacitor lifts the input pair's peak in every run, and the two figures follow.
#[test]
fn larger_coupling_lifts_the_input_pair_peak() {
    let run = typical_run();
    let rows = run.rows();
    for row in &rows {
        assert!(row.input_vce_v <= row.vce_v, "line {}: input pair VCE {} V above the VCE {} V", row.line, row.input_vce_v, row.vce_v);
    }

    let peak = |pair: usize, code: u32, coupling: usize| {
        rows.iter().find(|row| row.pair == pair && row.code == code && row.coupling == coupling).unwrap().input_vce_v
    };
    for pair in ramp::PAIRS {
        for code in ramp::CODES {
            let (small, large) = (peak(pair, code, SMALL), peak(pair, code, LARGE));
            println!(
                "input pair at code {code} at pair {pair}: {small:.4} V with {} pF, {large:.4} V with {} pF",
                COUPLINGS_PF[SMALL],
                COUPLINGS_PF[LARGE]
            );
            assert!(large > small + COUPLING_LIFT_V, "{large} V with the large capacitor against {small} V with the small");
        }
    }

    let (small, large) = (run.figure("input_vce_small_v"), run.figure("input_vce_large_v"));
    println!("input_vce_small_v {small:.4} V, input_vce_large_v {large:.4} V");
    assert!(large > small + COUPLING_LIFT_V, "input_vce_large_v {large} V against input_vce_small_v {small} V");
}
