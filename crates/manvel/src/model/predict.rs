use std::fmt::Write as _;

use anyhow::{anyhow, bail};
use volterra::taylor::{thermal_voltage, ZERO_CELSIUS_K};
use volterra::vga::{predict, Cascode, Prediction, Side as HalfSide, Transistor};
use volterra::Complex64;

use crate::model::op::{CodePoint, DevicePoint, OpFile, Role, Side, BENCH, OUTPUT_HZ};

/// One code of the prediction, with the operating point that it rests on.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub code: u32,
    pub tail_ma: f64,
    pub collector_ma: f64,
    pub ngspice_ratio: f64,
    pub model_ratio: f64,
    pub prediction: Prediction,
}

/// The mean of one role's devices over both sides, as the model takes it. The intrinsic base resistance is
/// 1/gx, since VBIC divides rbi by the base charge, and the other ohmic resistances take the card's
/// temperature exponents at the device's own temperature.
pub fn transistor(devices: &[&DevicePoint], ambient_c: f64) -> anyhow::Result<Transistor> {
    if devices.is_empty() {
        bail!("no device to take the mean of");
    }
    let mean = |value: fn(&DevicePoint) -> f64| devices.iter().map(|d| value(d)).sum::<f64>() / devices.len() as f64;
    let first = devices[0];
    let kelvin = ambient_c + ZERO_CELSIUS_K + mean(|d| d.rise_k);
    let nominal = first.tnom_c + ZERO_CELSIUS_K;
    let scale = |exponent: f64| (kelvin / nominal).powf(exponent);
    let gm = mean(|d| d.gm_s);
    Ok(Transistor {
        collector_a: mean(|d| d.ic_a),
        beta: mean(|d| d.ic_a) / mean(|d| d.ib_a),
        thermal_v: thermal_voltage(first.nf, kelvin),
        transit_s: first.tf_s,
        knee_a: first.ikf_a,
        junction_f: mean(|d| d.cbe_f) - first.tf_s * gm,
        base_collector_f: mean(|d| d.cbc_f),
        extrinsic_base_collector_f: mean(|d| d.cbep_f),
        collector_substrate_f: mean(|d| d.cbcp_f),
        base_ohm: first.rbx_ohm * scale(first.xrbx) + 1.0 / mean(|d| d.gx_s),
        emitter_ohm: first.re_ohm * scale(first.xre),
        collector_ohm: first.rcx_ohm * scale(first.xrcx),
    })
}

fn of_role(point: &CodePoint, role: Role) -> Vec<&DevicePoint> {
    point.device.iter().filter(|d| d.role == role).collect()
}

/// The half circuit of one code.
pub fn side(point: &CodePoint, ambient_c: f64) -> anyhow::Result<HalfSide> {
    let count = |role: Role| point.device.iter().filter(|d| d.role == role && d.side == Side::P).count() as u32;
    let paths = point.emitter_path_ohm;
    let output = Complex64::new(point.output_admittance_s[0], point.output_admittance_s[1]);
    Ok(HalfSide {
        input: transistor(&of_role(point, Role::Input), ambient_c)?,
        input_count: count(Role::Input),
        cascode: Some(Cascode { device: transistor(&of_role(point, Role::Cascode), ambient_c)?, count: count(Role::Cascode) }),
        degeneration_ohm: point.degeneration_ohm,
        wiring_ohm: (paths[0] + paths[1]) / 2.0 - point.degeneration_ohm,
        load_ohm: point.load_ohm,
        output_f: output.im / (2.0 * std::f64::consts::PI * OUTPUT_HZ),
        bias_ohm: point.input_top_ohm * point.input_bottom_ohm / (point.input_top_ohm + point.input_bottom_ohm),
        tail: point.tail.iter().map(|t| (t.hertz, Complex64::new(t.admittance_s[0], t.admittance_s[1]))).collect(),
    })
}

pub fn rows(op: &OpFile) -> anyhow::Result<Vec<Row>> {
    op.code
        .iter()
        .map(|point| {
            let inputs = of_role(point, Role::Input);
            let half = side(point, op.temperature_c)?;
            let prediction =
                predict(&half, &BENCH).map_err(|error| anyhow!("code {}: the model fails: {error}", point.code))?;
            let ngspice_ratio = inputs
                .iter()
                .map(|d| {
                    let vt = thermal_voltage(d.nf, op.temperature_c + ZERO_CELSIUS_K + d.rise_k);
                    d.gm_s * vt / d.ic_a
                })
                .sum::<f64>()
                / inputs.len() as f64;
            let figures = [prediction.full, prediction.without_feedback];
            if figures.iter().any(|f| ![f.gain_db, f.two_tone_gain_db, f.iip3_dbm].iter().all(|v| v.is_finite())) {
                bail!("code {}: the model gives a figure that is not finite", point.code);
            }
            Ok(Row {
                code: point.code,
                tail_ma: inputs.iter().map(|d| d.ic_a + d.ib_a).sum::<f64>() * 1e3,
                collector_ma: half.input.collector_a * 1e3,
                ngspice_ratio,
                model_ratio: half.input.effective_ratio(),
                prediction,
            })
        })
        .collect()
}

/// The rows as a Markdown table, for the terminal and the README alike.
pub fn table(rows: &[Row]) -> String {
    let mut text = String::from(
        "| code | tail, mA | IC a device, mA | gm VT/IC, ngspice | gm VT/IC, model | gain, dB | two-tone gain, dB | IIP3, dBm | gain, C_BC = 0 | two-tone gain, C_BC = 0 | IIP3, C_BC = 0 |\n",
    );
    text.push_str("|---|---|---|---|---|---|---|---|---|---|---|\n");
    for row in rows {
        let (full, open) = (&row.prediction.full, &row.prediction.without_feedback);
        writeln!(
            text,
            "| {} | {:.2} | {:.3} | {:.3} | {:.3} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} |",
            row.code,
            row.tail_ma,
            row.collector_ma,
            row.ngspice_ratio,
            row.model_ratio,
            full.gain_db,
            full.two_tone_gain_db,
            full.iip3_dbm,
            open.gain_db,
            open.two_tone_gain_db,
            open.iip3_dbm,
        )
        .unwrap();
    }
    text
}
