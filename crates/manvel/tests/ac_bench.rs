use manvel::kit;
use manvel::record::{self, IKF_PER_NX_MA};

mod common;
use common::{figure, root, simulate, test_folder, write_schematics, NPN_NF, NPN_RE_PER_NX4_OHM, BOLTZMANN_J_PER_K, ELECTRON_CHARGE_C, typical_corner};

// HAND TERMS
// The code-5 tail as in the dc bench test: the mirror ratio times (VDD - 0.7 V)/RREF. Each load sees RL in parallel
// with the 50 ohm of its side. The input is not terminated, so the base sees the EMF divided only between
// the 50 ohm source and the input divider of the record.
const REFERENCE_VGS_V: f64 = 0.7;
const LOAD_OHM: f64 = 50.0;

/// By hand the code-5 gain is 13.79 dB and the bench gives 13.22 dB at its worst level pair on the
/// schematic at the typical corner. The hand leaves out self-heating, the switch drop of VIH = 0.9 V,
/// the base resistance and the input's loss at 2.4 GHz, and each lowers the bench's figure. A factor of
/// 2 in the gain is 6 dB, twice RL is +2.2 dB and twice Re is -4.1 dB, all outside a band of 1 dB.
const GAIN_BAND_DB: f64 = 1.0;

// CODE-5 GAIN BY HAND

// Each side carries half the tail. Its gm is IC/(nf VT), lowered by high injection to
// gm (1 + r)/(1 + 2r) with r = IC/IKF of a device, and the emitter sees 1/gm, Re and the devices' own
// re in series. The differential gain is that transconductance into RL parallel with 50 ohm, and the
// transducer gain is 20 log10(2 Vout/Vemf), with Vemf across the unterminated input.
#[test]
fn gain_of_code_5_matches_hand_calculation() {
    let record = record::load(&root().join("designs/vga.toml")).unwrap();
    let (vdd, temp_c) = typical_corner();

    let reference_a = (vdd - REFERENCE_VGS_V) / kit::rppd_ohm(record.dac.reference.w_um, record.dac.reference.l_um);
    let side_a = record.dac.mirror_ratio(&record.tail) * reference_a / 2.0;
    let thermal_v = BOLTZMANN_J_PER_K * (temp_c + 273.15) / ELECTRON_CHARGE_C;
    let injection = side_a / record.input_pair.parallel as f64 / (IKF_PER_NX_MA * 1e-3 * record.input_pair.nx as f64);
    let gm = side_a / (NPN_NF * thermal_v) * (1.0 + injection) / (1.0 + 2.0 * injection);
    let device_re_ohm = NPN_RE_PER_NX4_OHM * 4.0 / record.input_pair.nx as f64 / record.input_pair.parallel as f64;
    let degeneration_ohm = kit::rppd_ohm(record.degeneration.w_um, record.degeneration.l_um);
    let transconductance = 1.0 / (1.0 / gm + degeneration_ohm + device_re_ohm);
    let rl = kit::rppd_ohm(record.load.w_um, record.load.l_um);
    let output_ohm = rl * LOAD_OHM / (rl + LOAD_OHM);
    let input_share = record.bias.input_ohm() / (record.bias.input_ohm() + LOAD_OHM);
    let hand_db = 20.0 * (2.0 * input_share * transconductance * output_ohm).log10();
    println!(
        "side {:.3} mA, IC/IKF {injection:.3}, 1/gm {:.3} ohm, Re {degeneration_ohm:.3} ohm, re {device_re_ohm:.3} ohm, load {output_ohm:.2} ohm, input share {input_share:.4}",
        side_a * 1e3,
        1.0 / gm
    );
    println!("code-5 gain by hand {hand_db:.2} dB");

    let folder = test_folder("gain_of_code_5_matches_hand_calculation");
    write_schematics(&folder);
    let figures = simulate(&folder, "ac", "typical", "signoff", &[("ac_deck", &root().join("benches/vga/ac.sp"))]);
    let bench_db = figure(&figures, "gain_db");
    println!("code-5 gain from the bench {bench_db:.2} dB");
    assert!((bench_db - hand_db).abs() <= GAIN_BAND_DB, "bench gain {bench_db} dB against {hand_db} dB by hand");
}
