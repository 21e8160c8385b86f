use std::fmt::Display;
use std::ops::Range;
use std::path::Path;

use anyhow::{anyhow, Context};
use serde::Deserialize;
use toml::Spanned;

use crate::kit;

pub const KIT: &str = "ihp-sg13g2";

// RECORD

#[derive(Debug, Clone, PartialEq)]
pub struct Record {
    pub kit: String,
    pub cell: String,
    pub tail: Tail,
    pub input_pair: Pair,
    pub cascode: Pair,
    pub degeneration: Resistor,
    pub load: Resistor,
    pub substrate: Substrate,
    pub dac: Dac,
    pub bias: Bias,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Tail {
    pub min_ma: f64,
    pub max_ma: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub nx: u32,
    pub parallel: u32,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Resistor {
    pub w_um: f64,
    pub l_um: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Substrate {
    pub tap_um: f64,
}

/// The tail mirror and its switches. A step is (I_max - I_min)/18, the unit of the leg currents.
#[derive(Debug, Clone, PartialEq)]
pub struct Dac {
    pub units_per_step: u32,
    pub reference_units: u32,
    pub unit: Mos,
    pub reference: Resistor,
    pub switch_w_um_per_step: f64,
    pub switch_l_um: f64,
    pub switch_fingers_per_step: u32,
}

/// The rppd networks on VDD. Each side of the mirror-symmetric cell holds half the cascode network, two top
/// segments in series from VDD to VCAS and two bottom segments in series from VCAS to VSS, so that the two
/// sides in parallel make one divider of a top and a bottom segment. Each input has a divider of its own.
#[derive(Debug, Clone, PartialEq)]
pub struct Bias {
    pub w_um: f64,
    pub cascode_top_l_um: f64,
    pub cascode_bottom_l_um: f64,
    pub input_top_l_um: f64,
    pub input_bottom_l_um: f64,
}

impl Bias {
    pub fn cascode_top(&self) -> Resistor {
        Resistor { w_um: self.w_um, l_um: self.cascode_top_l_um }
    }

    pub fn cascode_bottom(&self) -> Resistor {
        Resistor { w_um: self.w_um, l_um: self.cascode_bottom_l_um }
    }

    pub fn input_top(&self) -> Resistor {
        Resistor { w_um: self.w_um, l_um: self.input_top_l_um }
    }

    pub fn input_bottom(&self) -> Resistor {
        Resistor { w_um: self.w_um, l_um: self.input_bottom_l_um }
    }

    /// The cascode base at VDD_V with no base current, from the typical rppd.
    pub fn cascode_v(&self) -> f64 {
        divider_v(&self.cascode_top(), &self.cascode_bottom())
    }

    pub fn input_v(&self) -> f64 {
        divider_v(&self.input_top(), &self.input_bottom())
    }

    /// The Thevenin resistance of the cascode network, in ohm.
    pub fn cascode_ohm(&self) -> f64 {
        parallel_ohm(&self.cascode_top(), &self.cascode_bottom())
    }

    /// The Thevenin resistance of one input's network, in ohm.
    pub fn input_ohm(&self) -> f64 {
        parallel_ohm(&self.input_top(), &self.input_bottom())
    }

    /// The current that both networks draw from VDD with no base current, in mA, with the rppd at `scale` times
    /// its typical resistance.
    pub fn supply_ma(&self, scale: f64) -> f64 {
        let cascode = series_ohm(&self.cascode_top(), &self.cascode_bottom());
        let input = series_ohm(&self.input_top(), &self.input_bottom());
        VDD_V * (1.0 / cascode + 2.0 / input) * 1000.0 / scale
    }
}

fn series_ohm(top: &Resistor, bottom: &Resistor) -> f64 {
    kit::rppd_ohm(top.w_um, top.l_um) + kit::rppd_ohm(bottom.w_um, bottom.l_um)
}

fn parallel_ohm(top: &Resistor, bottom: &Resistor) -> f64 {
    let (upper, lower) = (kit::rppd_ohm(top.w_um, top.l_um), kit::rppd_ohm(bottom.w_um, bottom.l_um));
    upper * lower / (upper + lower)
}

fn divider_v(top: &Resistor, bottom: &Resistor) -> f64 {
    VDD_V * kit::rppd_ohm(bottom.w_um, bottom.l_um) / series_ohm(top, bottom)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Mos {
    pub w_um: f64,
    pub l_um: f64,
    pub ng: u32,
}

impl Dac {
    /// Unit devices of the base leg, which carries I_min at every code.
    pub fn base_units(&self, tail: &Tail) -> u32 {
        (base_steps(tail) * self.units_per_step as f64).round() as u32
    }

    /// Unit devices of unary leg j, for j = 1 to 5.
    pub fn leg_units(&self, leg: usize) -> u32 {
        LEG_STEPS[leg - 1] * self.units_per_step
    }

    /// Unit devices of the base leg and legs 1 to 5 together, which all conduct at code 5.
    pub fn output_units(&self, tail: &Tail) -> u32 {
        self.base_units(tail) + STEPS * self.units_per_step
    }

    /// Output unit devices at code 5 over reference unit devices.
    pub fn mirror_ratio(&self, tail: &Tail) -> f64 {
        self.output_units(tail) as f64 / self.reference_units as f64
    }
}

/// I_min in steps of (I_max - I_min)/18.
pub fn base_steps(tail: &Tail) -> f64 {
    tail.min_ma * STEPS as f64 / (tail.max_ma - tail.min_ma)
}

// LIMITS

pub const NX_MAX: u32 = 10;
pub const PARALLEL_MAX: u32 = 4;
pub const UNITS_MAX: u32 = 16;
pub const FINGERS_MAX: u32 = 64;
pub const RPPD_W_MIN_UM: f64 = 0.5;
pub const RPPD_L_MIN_UM: f64 = 0.5;

/// A ptap1 0.3 um wide fails the kit's DRC, and 0.78 um passes.
pub const TAP_MIN_UM: f64 = 0.78;

/// The tail budget at gain code 5 at the fast corner. Devices and wires are sized for it.
pub const TAIL_MAX_MA: f64 = 22.6;
pub const SIDE_MAX_MA: f64 = TAIL_MAX_MA / 2.0;

// DESIGN RULES

/// ikf of npn13G2 for each unit of Nx (0.009 x Nx/4 A in the kit's model card, at every corner).
pub const IKF_PER_NX_MA: f64 = 2.25;
pub const IC_IKF_MAX: f64 = 0.3;
pub const RPPD_MA_PER_UM_MAX: f64 = 1.2;

// BIAS DAC
// The legs keep the spacing of the reference's six control voltages: code k adds legs 1 to k.

pub const STEPS: u32 = 18;
pub const LEG_STEPS: [u32; 5] = [3, 2, 2, 3, 8];
pub const MIRROR_RATIO_MIN: f64 = 50.0;
pub const MOS_L_MIN_UM: f64 = 0.13;
pub const MOS_FINGER_MIN_UM: f64 = 0.15;
pub const VDD_V: f64 = 3.3;

// BIAS NETWORKS

/// Both networks together at the fast corner, which with the 22.6 mA tail and the reference leaves the supply
/// within its 24 mA row.
pub const BIAS_MA_MAX: f64 = 0.4;

/// An input network's source resistance, which drops 0.2 V at 25 uA of base current.
pub const INPUT_OHM_MAX: f64 = 8000.0;

// FILE FORMAT

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RecordFile {
    kit: Spanned<String>,
    cell: Spanned<String>,
    tail: TailFile,
    input_pair: PairFile,
    cascode: PairFile,
    degeneration: ResistorFile,
    load: ResistorFile,
    substrate: SubstrateFile,
    dac: DacFile,
    bias: BiasFile,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TailFile {
    min_ma: Spanned<f64>,
    max_ma: Spanned<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PairFile {
    nx: Spanned<u32>,
    parallel: Spanned<u32>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ResistorFile {
    w_um: Spanned<f64>,
    l_um: Spanned<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct SubstrateFile {
    tap_um: Spanned<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct DacFile {
    units_per_step: Spanned<u32>,
    reference_units: Spanned<u32>,
    unit_w_um: Spanned<f64>,
    unit_l_um: Spanned<f64>,
    unit_ng: Spanned<u32>,
    reference_w_um: Spanned<f64>,
    reference_l_um: Spanned<f64>,
    switch_w_um_per_step: Spanned<f64>,
    switch_l_um: Spanned<f64>,
    switch_fingers_per_step: Spanned<u32>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct BiasFile {
    w_um: Spanned<f64>,
    cascode_top_l_um: Spanned<f64>,
    cascode_bottom_l_um: Spanned<f64>,
    input_top_l_um: Spanned<f64>,
    input_bottom_l_um: Spanned<f64>,
}

// LOADING

pub fn load(path: &Path) -> anyhow::Result<Record> {
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("cannot read design record {}", path.display()))?;
    parse(&text, path)
}

/// A record from its text, with every check of `load`. `path` names it in the messages.
pub fn parse(text: &str, path: &Path) -> anyhow::Result<Record> {
    let source = Source { path, text };

    let file: RecordFile = toml::from_str(text).map_err(|error| {
        let offset = error.span().map_or(0, |span| span.start);
        source.error(offset..offset, error.message())
    })?;

    if file.kit.get_ref() != KIT {
        return Err(source.error(
            file.kit.span(),
            format!(
                "kit = \"{}\" is not {KIT}, the only kit manvel knows",
                file.kit.get_ref()
            ),
        ));
    }
    let cell = file.cell.get_ref();
    if cell.is_empty() || !cell.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(source.error(
            file.cell.span(),
            format!("cell = \"{cell}\" is not a name of letters, digits and underscores"),
        ));
    }

    let tail = source.tail(&file.tail)?;
    let input_pair = source.pair("input_pair", &file.input_pair)?;
    let cascode = source.pair("cascode", &file.cascode)?;
    let degeneration = source.resistor("degeneration", &file.degeneration)?;
    let load = source.resistor("load", &file.load)?;
    source.ic_over_ikf("input_pair", &file.input_pair, &input_pair)?;
    source.ic_over_ikf("cascode", &file.cascode, &cascode)?;
    source.current_density("degeneration", &file.degeneration, &degeneration)?;
    source.current_density("load", &file.load, &load)?;
    let tap_um = source.at_least(
        "substrate.tap_um",
        &file.substrate.tap_um,
        TAP_MIN_UM,
        "the narrowest ptap1 that passes the kit's DRC",
    )?;

    let dac = source.dac(&file.dac, &tail)?;
    let bias = source.bias(&file.bias)?;

    Ok(Record {
        kit: KIT.to_string(),
        cell: cell.clone(),
        tail,
        input_pair,
        cascode,
        degeneration,
        load,
        substrate: Substrate { tap_um },
        dac,
        bias,
    })
}

// CHECKS

struct Source<'a> {
    path: &'a Path,
    text: &'a str,
}

impl Source<'_> {
    fn line(&self, offset: usize) -> usize {
        let end = offset.min(self.text.len());
        self.text.as_bytes()[..end]
            .iter()
            .filter(|&&byte| byte == b'\n')
            .count()
            + 1
    }

    fn error(&self, span: Range<usize>, message: impl Display) -> anyhow::Error {
        anyhow!(
            "{}:{}: {message}",
            self.path.display(),
            self.line(span.start)
        )
    }

    fn tail(&self, tail: &TailFile) -> anyhow::Result<Tail> {
        let min_ma = *tail.min_ma.get_ref();
        let max_ma = *tail.max_ma.get_ref();
        if !(min_ma > 0.0 && min_ma.is_finite()) {
            return Err(self.error(
                tail.min_ma.span(),
                format!("tail.min_ma = {min_ma} must be above 0"),
            ));
        }
        if max_ma.is_nan() || max_ma > TAIL_MAX_MA {
            return Err(self.error(
                tail.max_ma.span(),
                format!(
                    "tail.max_ma = {max_ma} is above {TAIL_MAX_MA}, the tail budget at gain code 5"
                ),
            ));
        }
        if min_ma >= max_ma {
            return Err(self.error(
                tail.min_ma.span(),
                format!("tail.min_ma = {min_ma} must be below tail.max_ma = {max_ma}"),
            ));
        }
        Ok(Tail { min_ma, max_ma })
    }

    fn pair(&self, table: &str, pair: &PairFile) -> anyhow::Result<Pair> {
        let nx = self.count(
            &format!("{table}.nx"),
            &pair.nx,
            NX_MAX,
            "the range of npn13G2",
        )?;
        let parallel = self.count(
            &format!("{table}.parallel"),
            &pair.parallel,
            PARALLEL_MAX,
            "the devices the netlist names A to D",
        )?;
        Ok(Pair { nx, parallel })
    }

    fn resistor(&self, table: &str, resistor: &ResistorFile) -> anyhow::Result<Resistor> {
        let w_um = self.at_least(
            &format!("{table}.w_um"),
            &resistor.w_um,
            RPPD_W_MIN_UM,
            "the kit's rppd minimum",
        )?;
        let l_um = self.at_least(
            &format!("{table}.l_um"),
            &resistor.l_um,
            RPPD_L_MIN_UM,
            "the kit's rppd minimum",
        )?;
        Ok(Resistor { w_um, l_um })
    }

    /// Each device of a side carries its share of half the tail budget.
    fn ic_over_ikf(&self, table: &str, file: &PairFile, pair: &Pair) -> anyhow::Result<()> {
        let device_ma = SIDE_MAX_MA / pair.parallel as f64;
        let ratio = device_ma / (IKF_PER_NX_MA * pair.nx as f64);
        if ratio > IC_IKF_MAX {
            return Err(self.error(
                file.nx.span(),
                format!(
                    "{table}: {device_ma:.3} mA a device on Nx = {} is IC/IKF {ratio:.3}, above {IC_IKF_MAX}",
                    pair.nx
                ),
            ));
        }
        Ok(())
    }

    fn current_density(&self, table: &str, file: &ResistorFile, resistor: &Resistor) -> anyhow::Result<()> {
        let density = SIDE_MAX_MA / resistor.w_um;
        if density > RPPD_MA_PER_UM_MAX {
            return Err(self.error(
                file.w_um.span(),
                format!(
                    "{table}: {:.2} mA a side in w = {} um is {density:.4} mA per um, above {RPPD_MA_PER_UM_MAX}",
                    SIDE_MAX_MA,
                    resistor.w_um
                ),
            ));
        }
        Ok(())
    }

    fn dac(&self, file: &DacFile, tail: &Tail) -> anyhow::Result<Dac> {
        let units_per_step = self.count("dac.units_per_step", &file.units_per_step, UNITS_MAX, "a sane unit count")?;
        let reference_units = self.count("dac.reference_units", &file.reference_units, UNITS_MAX, "a sane unit count")?;
        let unit = Mos {
            w_um: self.at_least("dac.unit_w_um", &file.unit_w_um, MOS_FINGER_MIN_UM, "the kit's narrowest finger")?,
            l_um: self.at_least("dac.unit_l_um", &file.unit_l_um, MOS_L_MIN_UM, "the kit's sg13_lv_nmos minimum")?,
            ng: self.count("dac.unit_ng", &file.unit_ng, FINGERS_MAX, "a sane finger count")?,
        };
        if unit.w_um / (unit.ng as f64) < MOS_FINGER_MIN_UM {
            return Err(self.error(
                file.unit_ng.span(),
                format!(
                    "dac.unit_ng = {} leaves fingers of {:.3} um, below {MOS_FINGER_MIN_UM}, the kit's narrowest finger",
                    unit.ng,
                    unit.w_um / unit.ng as f64
                ),
            ));
        }
        let reference = Resistor {
            w_um: self.at_least("dac.reference_w_um", &file.reference_w_um, RPPD_W_MIN_UM, "the kit's rppd minimum")?,
            l_um: self.at_least("dac.reference_l_um", &file.reference_l_um, RPPD_L_MIN_UM, "the kit's rppd minimum")?,
        };
        let switch_w_um_per_step = self.at_least(
            "dac.switch_w_um_per_step",
            &file.switch_w_um_per_step,
            MOS_FINGER_MIN_UM,
            "the kit's narrowest finger",
        )?;
        let switch_l_um = self.at_least("dac.switch_l_um", &file.switch_l_um, MOS_L_MIN_UM, "the kit's sg13_lv_nmos minimum")?;
        let switch_fingers_per_step = self.count(
            "dac.switch_fingers_per_step",
            &file.switch_fingers_per_step,
            FINGERS_MAX,
            "a sane finger count",
        )?;
        if switch_w_um_per_step / (switch_fingers_per_step as f64) < MOS_FINGER_MIN_UM {
            return Err(self.error(
                file.switch_fingers_per_step.span(),
                format!(
                    "dac.switch_fingers_per_step = {switch_fingers_per_step} leaves fingers of {:.3} um, below {MOS_FINGER_MIN_UM}, the kit's narrowest finger",
                    switch_w_um_per_step / switch_fingers_per_step as f64
                ),
            ));
        }
        let dac = Dac {
            units_per_step,
            reference_units,
            unit,
            reference,
            switch_w_um_per_step,
            switch_l_um,
            switch_fingers_per_step,
        };

        // I_min must be a whole number of unit devices, so that the base leg is made of the unit too.
        let base = base_steps(tail) * units_per_step as f64;
        if (base - base.round()).abs() > 1e-6 || base.round() < 1.0 {
            return Err(self.error(
                file.units_per_step.span(),
                format!(
                    "dac.units_per_step = {units_per_step} gives a base leg of {base:.3} unit devices for tail.min_ma = {} and tail.max_ma = {}, not a whole number",
                    tail.min_ma, tail.max_ma
                ),
            ));
        }
        let ratio = dac.mirror_ratio(tail);
        if ratio < MIRROR_RATIO_MIN {
            return Err(self.error(
                file.reference_units.span(),
                format!("dac: the mirror ratio is {ratio:.2}, below {MIRROR_RATIO_MIN}"),
            ));
        }

        // The reference current is at most VDD over the resistor at its lowest, with the diode shorted.
        let reference_ohm = kit::rppd_ohm(dac.reference.w_um, dac.reference.l_um) * (1.0 - kit::RPPD_SPREAD);
        let density = VDD_V / reference_ohm * 1000.0 / dac.reference.w_um;
        if density > RPPD_MA_PER_UM_MAX {
            return Err(self.error(
                file.reference_w_um.span(),
                format!(
                    "dac: the reference carries at most {density:.4} mA per um of w = {} um, above {RPPD_MA_PER_UM_MAX}",
                    dac.reference.w_um
                ),
            ));
        }
        Ok(dac)
    }

    fn bias(&self, file: &BiasFile) -> anyhow::Result<Bias> {
        let length = |key: &str, value: &Spanned<f64>| {
            self.at_least(&format!("bias.{key}"), value, RPPD_L_MIN_UM, "the kit's rppd minimum")
        };
        let bias = Bias {
            w_um: self.at_least("bias.w_um", &file.w_um, RPPD_W_MIN_UM, "the kit's rppd minimum")?,
            cascode_top_l_um: length("cascode_top_l_um", &file.cascode_top_l_um)?,
            cascode_bottom_l_um: length("cascode_bottom_l_um", &file.cascode_bottom_l_um)?,
            input_top_l_um: length("input_top_l_um", &file.input_top_l_um)?,
            input_bottom_l_um: length("input_bottom_l_um", &file.input_bottom_l_um)?,
        };

        let input_ohm = bias.input_ohm();
        if input_ohm > INPUT_OHM_MAX {
            return Err(self.error(
                file.input_top_l_um.span(),
                format!(
                    "bias: each input sees {input_ohm:.0} ohm, above {INPUT_OHM_MAX:.0} ohm, where 25 uA of base current drops 0.2 V"
                ),
            ));
        }
        let supply_ma = bias.supply_ma(1.0 - kit::RPPD_SPREAD);
        if supply_ma > BIAS_MA_MAX {
            return Err(self.error(
                file.w_um.span(),
                format!("bias: the networks draw {supply_ma:.4} mA at the fast corner, above {BIAS_MA_MAX} mA, their share of the supply row"),
            ));
        }
        Ok(bias)
    }

    fn count(
        &self,
        key: &str,
        value: &Spanned<u32>,
        max: u32,
        reason: &str,
    ) -> anyhow::Result<u32> {
        let count = *value.get_ref();
        if !(1..=max).contains(&count) {
            return Err(self.error(
                value.span(),
                format!("{key} = {count} is outside 1 to {max}, {reason}"),
            ));
        }
        Ok(count)
    }

    fn at_least(
        &self,
        key: &str,
        value: &Spanned<f64>,
        min: f64,
        reason: &str,
    ) -> anyhow::Result<f64> {
        let length = *value.get_ref();
        if !(length >= min && length.is_finite()) {
            return Err(self.error(
                value.span(),
                format!("{key} = {length} is below {min}, {reason}"),
            ));
        }
        Ok(length)
    }
}
