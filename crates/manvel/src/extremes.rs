use anyhow::{anyhow, Context};

use crate::kit;
use crate::model::size::space::{self, Candidate, Space};
use crate::record::{self, Pair, Record, Resistor, BIAS_MA_MAX, INPUT_OHM_MAX, VDD_V};

// CASCODE SPLIT
// The cascode windows of doc/sizing.md run from 0.7841 to 0.8231 of VDD. The smallest record takes the split at
// 0.83, the shortest top segment, and the largest at 0.77, the longest, so that both lie outside every window
// seen so far.

pub const SMALLEST_CASCODE_RATIO: f64 = 0.83;
pub const LARGEST_CASCODE_RATIO: f64 = 0.77;

/// The record of a point of the space with the base record's bias networks. Every record here comes through
/// this one call of `derive`.
pub fn record_of(base: &Record, candidate: &Candidate) -> Record {
    let networks = space::Networks {
        cascode_ratio: base.bias.cascode_v() / VDD_V,
        cascode_ohm: base.bias.cascode_ohm(),
        input_ohm: base.bias.input_ohm(),
    };
    space::derive(base, candidate, &networks)
}

/// The cascode network's segments at `ratio` of VDD over the base record's series resistance.
fn cascode_split(base: &Record, ratio: f64) -> (f64, f64) {
    let series_ohm = space::cascode_series_ohm(base);
    space::cascode_lengths(base.bias.w_um, ratio, series_ohm * ratio * (1.0 - ratio))
}

/// The smallest and the largest record of the space: the least and the greatest value of every list, with the
/// bias networks at the ends of what the loader accepts. Where the loader refuses the least device count at the
/// least Nx, as IC/IKF does for two Nx = 6 devices, the smallest takes the least count that it accepts.
pub fn extremes(base: &Record, space: &Space) -> anyhow::Result<(Record, Record)> {
    let least = |values: &[f64]| values.iter().copied().fold(f64::INFINITY, f64::min);
    let greatest = |values: &[f64]| values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let least_pair = |nx: &[u32], parallel: &[u32]| -> anyhow::Result<Pair> {
        let nx = *nx.iter().min().ok_or_else(|| anyhow!("an empty Nx list"))?;
        let mut counts = parallel.to_vec();
        counts.sort_unstable();
        counts
            .into_iter()
            .map(|parallel| Pair { nx, parallel })
            .find(|pair| ic_over_ikf(pair) <= record::IC_IKF_MAX)
            .ok_or_else(|| anyhow!("no device count of the space keeps Nx = {nx} within IC/IKF {}", record::IC_IKF_MAX))
    };
    let greatest_pair = |nx: &[u32], parallel: &[u32]| Pair {
        nx: nx.iter().copied().max().unwrap_or(0),
        parallel: parallel.iter().copied().max().unwrap_or(0),
    };

    let smallest = Candidate {
        input: least_pair(&space.input_nx, &space.input_parallel)?,
        cascode: least_pair(&space.cascode_nx, &space.cascode_parallel)?,
        degeneration: Resistor { w_um: least(&space.degeneration_w_um), l_um: least(&space.degeneration_l_um) },
        load: Resistor { w_um: least(&space.load_w_um), l_um: least(&space.load_l_um) },
        max_ma: least(&space.max_ma),
        base_units: space.base_units.iter().copied().min().unwrap_or(0),
    };
    let largest = Candidate {
        input: greatest_pair(&space.input_nx, &space.input_parallel),
        cascode: greatest_pair(&space.cascode_nx, &space.cascode_parallel),
        degeneration: Resistor { w_um: greatest(&space.degeneration_w_um), l_um: greatest(&space.degeneration_l_um) },
        load: Resistor { w_um: greatest(&space.load_w_um), l_um: greatest(&space.load_l_um) },
        max_ma: greatest(&space.max_ma),
        base_units: space.base_units.iter().copied().max().unwrap_or(0),
    };

    let mut small = record_of(base, &smallest);
    small.bias = shortest_bias(base)?;
    let mut large = record_of(base, &largest);
    large.bias = longest_bias(base);
    Ok((small, large))
}

fn ic_over_ikf(pair: &Pair) -> f64 {
    record::SIDE_MAX_MA / pair.parallel as f64 / (record::IKF_PER_NX_MA * pair.nx as f64)
}

/// The cascode network at the smallest split and the input networks at the record's level, every segment
/// shortened by one factor until both draw the loader's 0.4 mA at the fast corner. Each length is then rounded
/// up, which keeps the current under it.
fn shortest_bias(base: &Record) -> anyhow::Result<record::Bias> {
    let (top, bottom) = cascode_split(base, SMALLEST_CASCODE_RATIO);
    let scaled = |factor: f64| {
        let mut bias = base.bias.clone();
        bias.cascode_top_l_um = space::snap_up((top * factor).max(record::RPPD_L_MIN_UM));
        bias.cascode_bottom_l_um = space::snap_up((bottom * factor).max(record::RPPD_L_MIN_UM));
        bias.input_top_l_um = space::snap_up((base.bias.input_top_l_um * factor).max(record::RPPD_L_MIN_UM));
        bias.input_bottom_l_um = space::snap_up((base.bias.input_bottom_l_um * factor).max(record::RPPD_L_MIN_UM));
        bias
    };
    let draws = |factor: f64| scaled(factor).supply_ma(1.0 - kit::RPPD_SPREAD);
    let (mut low, mut high) = (0.0, 1.0);
    if draws(high) > BIAS_MA_MAX {
        high = 4.0;
    }
    for _ in 0..60 {
        let middle = (low + high) / 2.0;
        if draws(middle) > BIAS_MA_MAX {
            low = middle;
        } else {
            high = middle;
        }
    }
    let bias = scaled(high);
    if draws(high) > BIAS_MA_MAX {
        return Err(anyhow!("no shortening of the bias networks stays within {BIAS_MA_MAX} mA"));
    }
    Ok(bias)
}

/// Each input network at the loader's 8 kohm at the record's level, rounded down to stay under it, and the
/// cascode network at the largest split of the record's total length.
fn longest_bias(base: &Record) -> record::Bias {
    let mut bias = base.bias.clone();
    let ratio = base.bias.input_v() / VDD_V;
    let w = bias.w_um;
    bias.input_top_l_um = space::snap_down(kit::rppd_length_um(w, INPUT_OHM_MAX / ratio));
    bias.input_bottom_l_um = space::snap_down(kit::rppd_length_um(w, INPUT_OHM_MAX / (1.0 - ratio)));
    let (top, bottom) = cascode_split(base, LARGEST_CASCODE_RATIO);
    bias.cascode_top_l_um = top;
    bias.cascode_bottom_l_um = bottom;
    bias
}

// SAMPLE

/// Points spread over the space for the drawing test: both extremes, then thirteen points in which point k takes
/// value k of every list, counted from the list's start for some lists and from its end for others, so that every
/// value of every list is drawn with small and large neighbours, and four points that the generators refused
/// before.
pub fn sample(base: &Record, space: &Space) -> anyhow::Result<Vec<Record>> {
    let (smallest, largest) = extremes(base, space)?;
    let mut records = vec![smallest, largest];
    let longest = [
        space.input_nx.len(),
        space.input_parallel.len(),
        space.cascode_nx.len(),
        space.cascode_parallel.len(),
        space.degeneration_w_um.len(),
        space.load_l_um.len(),
        space.max_ma.len(),
        space.base_units.len(),
    ]
    .into_iter()
    .max()
    .unwrap_or(0);
    for k in 0..longest {
        let at = |length: usize| k % length;
        let back = |length: usize| length - 1 - k % length;
        let candidate = Candidate {
            input: Pair { nx: space.input_nx[at(space.input_nx.len())], parallel: space.input_parallel[back(space.input_parallel.len())] },
            cascode: Pair {
                nx: space.cascode_nx[back(space.cascode_nx.len())],
                parallel: space.cascode_parallel[at(space.cascode_parallel.len())],
            },
            degeneration: Resistor {
                w_um: space.degeneration_w_um[at(space.degeneration_w_um.len())],
                l_um: space.degeneration_l_um[at(space.degeneration_l_um.len())],
            },
            load: Resistor { w_um: space.load_w_um[at(space.load_w_um.len())], l_um: space.load_l_um[back(space.load_l_um.len())] },
            max_ma: space.max_ma[at(space.max_ma.len())],
            base_units: space.base_units[back(space.base_units.len())],
        };
        if ic_over_ikf(&candidate.input) <= record::IC_IKF_MAX && ic_over_ikf(&candidate.cascode) <= record::IC_IKF_MAX {
            records.push(record_of(base, &candidate));
        }
    }
    // Points that the generators refused before, in doc/sizing.md and signoff/pending
    let earlier = [
        ((6, 3), (8, 3), 35.0, 2.5, 16.0, 8),
        ((6, 3), (10, 4), 35.0, 2.5, 16.0, 10),
        ((10, 3), (6, 3), 47.5, 2.3, 15.0, 6),
        ((8, 3), (10, 3), 60.0, 2.5, 13.0, 12),
    ];
    for (input, cascode, re_w, rl_l, max_ma, base_units) in earlier {
        let candidate = Candidate {
            input: Pair { nx: input.0, parallel: input.1 },
            cascode: Pair { nx: cascode.0, parallel: cascode.1 },
            degeneration: Resistor { w_um: re_w, l_um: 0.5 },
            load: Resistor { w_um: 12.0, l_um: rl_l },
            max_ma,
            base_units,
        };
        records.push(record_of(base, &candidate));
    }
    Ok(records)
}

/// Writes a record as the loader reads it and loads it back, so that a record the loader refuses fails here.
pub fn write(record: &Record, heading: &str, path: &std::path::Path) -> anyhow::Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("cannot make {}", folder.display()))?;
    }
    std::fs::write(path, space::text(record, heading)).with_context(|| format!("cannot write {}", path.display()))?;
    record::load(path)?;
    Ok(())
}
