use volterra::kernels::Volterra;
use volterra::network::Admittance;
use volterra::paper::TwoNode;
use volterra::taylor::{thermal_voltage, Bias, Coefficients};
use volterra::{laplace, Complex64};

fn stage() -> TwoNode {
    TwoNode {
        source: Admittance::Shunt { conductance: 1.0 / 50.0, capacitance: 0.1e-12 },
        load: Admittance::Shunt { conductance: 1.0 / 25.0, capacitance: 50e-15 },
        coefficients: Coefficients::exponential(&Bias {
            collector_a: 5e-3,
            beta: 500.0,
            transit_s: 0.2e-12,
            thermal_v: thermal_voltage(1.018, 300.15),
        }),
        junction_f: 20e-15,
        base_collector_f: 5e-15,
    }
}

// Three unequal frequencies, so that a kernel with two of its arguments swapped no longer agrees.
fn frequencies() -> (Complex64, Complex64, Complex64) {
    (laplace(2.35e9), laplace(2.45e9), laplace(-2.6e9))
}

fn agree(solver: Complex64, closed: Complex64, what: &str) {
    let error = (solver - closed).norm() / closed.norm();
    assert!(error < 1e-9, "{what}: solver {solver}, closed form {closed}, relative error {error:.2e}");
}

#[test]
fn first_order_matches_equation_10() {
    let stage = stage();
    let network = stage.network();
    let volterra = Volterra::new(&network, &network);
    let (s1, _, s3) = frequencies();
    for s in [s1, s3] {
        let voltages = volterra.first(s).unwrap();
        agree(voltages[0], stage.v11(s).unwrap(), "V11");
        agree(voltages[1], stage.v12(s).unwrap(), "V12, equation 10");
    }
}

#[test]
fn second_order_matches_equations_14_and_15() {
    let stage = stage();
    let network = stage.network();
    let volterra = Volterra::new(&network, &network);
    let (s1, s2, s3) = frequencies();
    for (a, b) in [(s1, s2), (s1, s3), (s2, s3)] {
        let voltages = volterra.second(a, b).unwrap();
        agree(voltages[0], stage.v21(a, b).unwrap(), "V21, equation 14");
        agree(voltages[1], stage.v22(a, b).unwrap(), "V22, equation 15");
    }
}

#[test]
fn third_order_matches_equation_19() {
    let stage = stage();
    let network = stage.network();
    let volterra = Volterra::new(&network, &network);
    let (s1, s2, s3) = frequencies();
    let sources = volterra.third_sources(s1, s2, s3).unwrap();
    let (base, collector) = stage.third_sources(s1, s2, s3).unwrap();
    agree(sources[0].base, base, "i_b3 + i_diff3, equations 17 and 18");
    agree(sources[0].collector, collector, "i_c3, equation 16");
    agree(volterra.third(s1, s2, s3).unwrap()[1], stage.v32(s1, s2, s3).unwrap(), "V32, equation 19");
}

/// Equation 20 from the solver's kernels at the collector, with s1 = s2 = j w1 and s3 = -j w2.
fn solver_imd3(stage: &TwoNode, vin: f64) -> f64 {
    let network = stage.network();
    let volterra = Volterra::new(&network, &network);
    let (w1, w2) = (laplace(2.35e9), laplace(2.45e9));
    0.75 * vin * vin * (volterra.third(w1, w1, -w2).unwrap()[1] / volterra.first(w1).unwrap()[1]).norm()
}

#[test]
fn imd3_matches_equation_20() {
    let stage = stage();
    let vin = 0.01;
    let solver = solver_imd3(&stage, vin);
    let closed = stage.imd3(vin, 2.35e9, 2.45e9).unwrap();
    assert!((solver / closed - 1.0).abs() < 1e-9, "solver {solver}, equation 20 {closed}");
}

#[test]
fn imd3_without_feedback_matches_equation_21() {
    let stage = stage();
    let vin = 0.01;
    let solver = solver_imd3(&stage.without_feedback(), vin);
    let closed = stage.imd3_without_feedback(vin, 2.35e9, 2.45e9).unwrap();
    assert!((solver / closed - 1.0).abs() < 1e-9, "solver {solver}, equation 21 {closed}");

    // C_BC moves IMD3, so equation 21 is not equation 20 by accident
    let full = stage.imd3(vin, 2.35e9, 2.45e9).unwrap();
    assert!((full / closed - 1.0).abs() > 1e-4, "equation 20 {full} and equation 21 {closed} agree");
}
