use volterra::network::NetworkError;
use volterra::vga::{tail_frequencies, Bench, Cascode, HalfCircuits, Side, Transistor, BASE, INNER_BASE, INNER_EMITTER, TAIL};
use volterra::{laplace, Complex64};

const BENCH: Bench = Bench {
    source_ohm: 50.0,
    coupling_f: 10e-12,
    load_ohm: 50.0,
    load_coupling_f: 1e-9,
    lower_hz: 2.35e9,
    upper_hz: 2.45e9,
    emf_peak_v: 14.142e-3,
};

fn device() -> Transistor {
    Transistor {
        collector_a: 5e-3,
        beta: 700.0,
        thermal_v: 0.027,
        transit_s: 0.2e-12,
        knee_a: 22.5e-3,
        junction_f: 25e-15,
        base_collector_f: 4e-15,
        extrinsic_base_collector_f: 8e-15,
        collector_substrate_f: 6e-15,
        base_ohm: 10.0,
        emitter_ohm: 3.0,
        collector_ohm: 5.0,
    }
}

fn side(tail: Vec<(f64, Complex64)>) -> Side {
    Side {
        input: device(),
        input_count: 2,
        cascode: Some(Cascode { device: device(), count: 2 }),
        degeneration_ohm: 4.4,
        wiring_ohm: 0.1,
        load_ohm: 50.0,
        output_f: 50e-15,
        bias_ohm: 7.9e3,
        tail,
    }
}

fn tail() -> Vec<(f64, Complex64)> {
    tail_frequencies(&BENCH).iter().map(|&hertz| (hertz, Complex64::new(1e-3, hertz * 1e-12))).collect()
}

// By hand each side's emitter branch is re/2 + VT/(2 IKF) + Re + wiring = 1.5 + 0.6 + 4.4 + 0.1 = 6.6 ohm.
const EMITTER_OHM: f64 = 6.6;

#[test]
fn the_common_mode_half_circuit_carries_half_the_tail() {
    let circuits = HalfCircuits::new(&side(tail()), &BENCH);
    let s = laplace(4.7e9);
    let matrix = circuits.common.matrix(s).unwrap();
    let expected = Complex64::new(1e-3, 4.7e9 * 1e-12) / 2.0 + 1.0 / EMITTER_OHM;
    assert!((matrix.get(TAIL, TAIL) - expected).norm() < 1e-9, "{} against {expected}", matrix.get(TAIL, TAIL));
    assert!((matrix.get(TAIL, INNER_EMITTER) + 1.0 / EMITTER_OHM).norm() < 1e-9);
}

#[test]
fn the_differential_half_circuit_returns_the_emitter_to_ground() {
    let circuits = HalfCircuits::new(&side(tail()), &BENCH);
    let matrix = circuits.differential.matrix(laplace(2.35e9)).unwrap();
    assert_eq!(matrix.get(INNER_EMITTER, TAIL), Complex64::new(0.0, 0.0));
    assert!((matrix.get(BASE, INNER_BASE) + 2.0 / 10.0).norm() < 1e-12, "the base branch is not rb over the two devices");
}

#[test]
fn a_tail_without_a_frequency_fails() {
    let short: Vec<(f64, Complex64)> = tail().into_iter().filter(|&(hertz, _)| hertz != 2.0 * BENCH.lower_hz).collect();
    let error = volterra::vga::predict(&side(short), &BENCH).unwrap_err();
    assert!(matches!(error, NetworkError::NotTabulated { hertz } if (hertz - 4.7e9).abs() < 1.0), "{error}");
}
