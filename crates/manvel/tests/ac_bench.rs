use manvel::kit;
use manvel::record;

mod common;
use common::{figure, hand_gain_db, root, simulate, test_folder, typical_corner, write_schematics};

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
    let hand_db = hand_gain_db(&record, side_a, temp_c, LOAD_OHM);
    println!("side {:.3} mA", side_a * 1e3);
    println!("code-5 gain by hand {hand_db:.2} dB");

    let folder = test_folder("gain_of_code_5_matches_hand_calculation");
    write_schematics(&folder);
    let figures = simulate(&folder, "ac", "typical", "signoff", &[("ac_deck", &root().join("benches/vga/ac.sp"))]);
    let bench_db = figure(&figures, "gain_db");
    println!("code-5 gain from the bench {bench_db:.2} dB");
    assert!((bench_db - hand_db).abs() <= GAIN_BAND_DB, "bench gain {bench_db} dB against {hand_db} dB by hand");
}
