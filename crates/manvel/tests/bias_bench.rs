use manvel::record::{self, BIAS_MA_MAX};

mod common;
use common::{figure, root, simulate, test_folder, typical_corner, write_schematics};

/// The bench's loads, as tests/cases/bias_network.sp states them.
const CASCODE_LOAD_F: f64 = 1e-12;
const INPUT_LOAD_F: f64 = 10e-12;
const DRAW_A: f64 = 25e-6;

/// The kit's rppd model agrees with the hand formula to 0.1 % on these sizes at typical. A factor of 2
/// in a resistor moves a level by at least 0.3 V and a source resistance by at least a tenth.
const LEVEL_BAND_V: f64 = 0.005;
const SHARE_BAND: f64 = 0.01;

/// The rppd bodies add about 1 % of capacitance to the loads.
const TIME_BAND: f64 = 0.05;

fn bias_figures(test: &str, corner: &str) -> Vec<(String, f64)> {
    let folder = test_folder(test);
    write_schematics(&folder);
    let deck = root().join("tests/cases/bias_network.sp");
    simulate(&folder, "bias", corner, "signoff", &[("bias_deck", &deck)])
}

fn assert_share(name: &str, simulated: f64, hand: f64, band: f64) {
    println!("{name}: {simulated:.5} from ngspice, {hand:.5} by hand, {:+.2} %", (simulated / hand - 1.0) * 100.0);
    assert!((simulated / hand - 1.0).abs() <= band, "{name} is {simulated} against {hand} by hand");
}

// LEVELS AND SOURCE RESISTANCES

// Each network is a divider of two rppd from VDD, so its level is VDD times the bottom resistor over
// both, and its source resistance is the two in parallel, from the kit's sheet and end resistance.
#[test]
fn levels_and_resistances_match_hand_calculation() {
    let record = record::load(&root().join("designs/vga.toml")).unwrap();
    let (vdd, _) = typical_corner();
    let bias = &record.bias;
    let figures = bias_figures("levels_and_resistances_match_hand_calculation", "typical");

    for (name, hand) in [("cascode_v", bias.cascode_v()), ("input_p_v", bias.input_v()), ("input_n_v", bias.input_v())] {
        let simulated = figure(&figures, name);
        println!("{name}: {simulated:.4} V from ngspice, {:.4} V by hand", hand * vdd / record::VDD_V);
        assert!((simulated - hand * vdd / record::VDD_V).abs() <= LEVEL_BAND_V, "{name} is {simulated} V against {hand} V by hand");
    }
    assert_share("cascode_kohm", figure(&figures, "cascode_kohm"), bias.cascode_ohm() / 1000.0, SHARE_BAND);
    assert_share("input_kohm", figure(&figures, "input_kohm"), bias.input_ohm() / 1000.0, SHARE_BAND);
    assert_share("supply_ma", figure(&figures, "supply_ma"), bias.supply_ma(1.0) * vdd / record::VDD_V, SHARE_BAND);
    println!("the bench draws {DRAW_A} A from each output for the source resistance");
}

// TIME CONSTANTS

// A step of VDD charges each load through the network's source resistance, so each output reaches
// 1 - 1/e of its level after R C.
#[test]
fn time_constants_match_hand_calculation() {
    let record = record::load(&root().join("designs/vga.toml")).unwrap();
    let figures = bias_figures("time_constants_match_hand_calculation", "typical");
    assert_share("cascode_ns", figure(&figures, "cascode_ns"), record.bias.cascode_ohm() * CASCODE_LOAD_F * 1e9, TIME_BAND);
    assert_share("input_ns", figure(&figures, "input_ns"), record.bias.input_ohm() * INPUT_LOAD_F * 1e9, TIME_BAND);
}

// CURRENT AT THE FAST CORNER

/// Both networks draw at most 0.4 mA at the fast corner, and the loader's estimate from the typical sheet
/// less its spread is not below what ngspice gives there.
#[test]
fn networks_draw_within_their_share_at_the_fast_corner() {
    let record = record::load(&root().join("designs/vga.toml")).unwrap();
    let figures = bias_figures("networks_draw_within_their_share_at_the_fast_corner", "fast");
    let simulated = figure(&figures, "supply_ma");
    let estimate = record.bias.supply_ma(1.0 - manvel::kit::RPPD_SPREAD);
    println!("{simulated:.4} mA at the fast corner, {estimate:.4} mA by the loader's estimate");
    assert!(simulated <= BIAS_MA_MAX, "the networks draw {simulated} mA at the fast corner");
    assert!(estimate >= simulated, "the loader's estimate {estimate} mA is below {simulated} mA");
}
