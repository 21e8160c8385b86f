use volterra::taylor::{thermal_voltage, Bias, Coefficients};

// By hand at IC = 2 mA, nf = 1.018, 300.15 K, beta_f = 400 and tauF = 0.25 ps:
// VT = 1.018 x 1.380649e-23 x 300.15 / 1.602176634e-19 = 26.3305 mV, gm1 = IC/VT = 75.958 mS,
// gm2 = IC/(2 VT^2) = 1.44239 A/V^2, gm3 = IC/(6 VT^3) = 18.2600 A/V^3, gpi1 = gm1/400 = 189.89 uS and
// Cdiff1 = 0.25 ps x gm1 = 18.989 fF.
#[test]
fn coefficients_match_hand_calculation() {
    let vt = thermal_voltage(1.018, 300.15);
    assert!((vt - 26.3305e-3).abs() < 1e-7, "VT {vt}");
    let c = Coefficients::exponential(&Bias { collector_a: 2e-3, beta: 400.0, transit_s: 0.25e-12, thermal_v: vt });
    let close = |value: f64, hand: f64, what: &str| {
        assert!((value / hand - 1.0).abs() < 1e-4, "{what}: {value} against {hand} by hand");
    };
    close(c.gm[0], 75.958e-3, "gm1");
    close(c.gm[1], 1.44239, "gm2");
    close(c.gm[2], 18.2600, "gm3");
    close(c.gpi[0], 189.89e-6, "gpi1");
    close(c.cdiff[0], 18.989e-15, "Cdiff1");
    close(c.gpi[1], 1.44239 / 400.0, "gpi2");
    close(c.cdiff[2], 18.2600 * 0.25e-12, "Cdiff3");
}
