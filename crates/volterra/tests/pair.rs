use volterra::kernels::Volterra;
use volterra::network::{Admittance, Device, Network, Source};
use volterra::taylor::{thermal_voltage, Bias, Coefficients};
use volterra::{laplace, Complex64};

const COLLECTOR_A: f64 = 5e-3;

// One device of a pair driven from a stiff source, with no capacitance and no base current. The
// common-mode half circuit returns its emitter to a TAIL node of admittance `tail`.
fn half_circuits(tail: f64) -> (Network, Network) {
    let vt = thermal_voltage(1.0, 300.0);
    let coefficients = Coefficients::exponential(&Bias { collector_a: COLLECTOR_A, beta: 1e15, transit_s: 0.0, thermal_v: vt });
    let build = |common: bool| {
        let mut network = Network::new(4);
        network.source = Some(Source { node: 0, admittance: Admittance::conductance(1e6) });
        network.branch(Some(2), None, Admittance::conductance(1.0));
        network.branch(Some(1), if common { Some(3) } else { None }, Admittance::conductance(1e6));
        network.branch(Some(3), None, Admittance::conductance(if common { tail } else { 1.0 }));
        network.devices.push(Device { base: Some(0), emitter: Some(1), collector: Some(2), coefficients, junction_f: 0.0 });
        network
    };
    (build(false), build(true))
}

fn third_order_collector(tail: f64) -> Complex64 {
    let (differential, common) = half_circuits(tail);
    let volterra = Volterra::new(&differential, &common);
    let s = laplace(1e3);
    volterra.third_sources(s, s, s).unwrap()[0].collector
}

#[test]
fn an_ideal_tail_gives_the_compressive_third_order_term() {
    let vt = thermal_voltage(1.0, 300.0);
    let hand = -COLLECTOR_A / (3.0 * vt.powi(3));
    let found = third_order_collector(0.0);
    assert!(found.re < 0.0, "gm3 - 2 gm2^2/gm1 is {found}, which is not compressive");
    assert!((found.re / hand - 1.0).abs() < 1e-4 && found.im.abs() < 1e-4 * hand.abs(), "{found} against {hand} by hand");
}

#[test]
fn a_grounded_tail_leaves_the_exponential_term() {
    let vt = thermal_voltage(1.0, 300.0);
    let hand = COLLECTOR_A / (6.0 * vt.powi(3));
    let found = third_order_collector(1e6);
    assert!((found.re / hand - 1.0).abs() < 1e-3, "{found} against {hand} by hand");
}
