use std::collections::BTreeMap;
use std::path::PathBuf;

use anyhow::{anyhow, bail};

use super::confirm::{self, Schematic};
use super::evaluate::{Evaluation, Model, Shifts, RULES};
use super::space::Candidate;
use super::spec::Specification;
use crate::record::Record;

// RANKING

/// Every candidate through the model on `jobs` threads, in the candidates' order. A candidate that misses
/// keeps its misses alone, so that a large space fits in memory.
pub fn evaluate_all(model: &Model, candidates: &[Candidate], shifts: &Shifts, jobs: usize) -> Vec<Evaluation> {
    crate::jobs::each(candidates, jobs, |candidate| {
        let mut evaluation = model.evaluate(candidate, shifts);
        if !evaluation.feasible() {
            evaluation.record = None;
            evaluation.corners = Vec::new();
        }
        evaluation
    })
}

/// The order of two candidates that both meet every row: less supply first, then the larger slack.
pub fn better(a: &Evaluation, b: &Evaluation) -> std::cmp::Ordering {
    a.objective_ma.total_cmp(&b.objective_ma).then(b.slack.total_cmp(&a.slack))
}

/// The indices of the candidates that meet every row, least supply first. Equal supplies go to the larger
/// slack, then to the earlier candidate.
pub fn ranking(evaluations: &[Evaluation]) -> Vec<usize> {
    let mut order: Vec<usize> = (0..evaluations.len()).filter(|&index| evaluations[index].feasible()).collect();
    order.sort_by(|&a, &b| better(&evaluations[a], &evaluations[b]));
    order
}

/// How many candidates miss each row or rule, counting a candidate once for each row it misses.
pub fn misses_by_row(evaluations: &[Evaluation]) -> BTreeMap<String, usize> {
    let mut counts = BTreeMap::new();
    for evaluation in evaluations {
        let mut rows: Vec<&str> = evaluation.misses.iter().map(|miss| miss.row.as_str()).collect();
        rows.sort_unstable();
        rows.dedup();
        for row in rows {
            *counts.entry(row.to_string()).or_insert(0) += 1;
        }
    }
    counts
}

/// The row or rule that binds a search where no candidate meets every row: the one that the most
/// candidates miss, and of those the first in the specification's order, then the rules'.
pub fn binding(spec: &Specification, evaluations: &[Evaluation]) -> Option<(String, usize)> {
    let counts = misses_by_row(evaluations);
    let order: Vec<String> = spec.rows.iter().map(|row| row.name.clone()).chain(RULES.iter().map(|rule| rule.to_string())).collect();
    let mut best: Option<(String, usize)> = None;
    for name in order {
        if let Some(&count) = counts.get(&name) {
            if best.as_ref().map_or(true, |(_, most)| count > *most) {
                best = Some((name, count));
            }
        }
    }
    best
}

/// The message of a search that found nothing.
pub fn nothing_meets(spec: &Specification, evaluations: &[Evaluation]) -> String {
    let counts = misses_by_row(evaluations);
    let listed = counts.iter().map(|(row, count)| format!("{row} {count}")).collect::<Vec<_>>().join(", ");
    match binding(spec, evaluations) {
        Some((row, count)) => {
            let reason = evaluations
                .iter()
                .flat_map(|evaluation| &evaluation.misses)
                .find(|miss| miss.row == row && !miss.reason.is_empty())
                .map(|miss| format!(", first for this reason: {}", miss.reason))
                .unwrap_or_default();
            format!(
                "no candidate meets every row: {row} binds, missed by {count} of {} candidates (misses by row: {listed}){reason}",
                evaluations.len()
            )
        }
        None => format!("no candidate meets every row among {} candidates", evaluations.len()),
    }
}

// SHIFTS

/// The model's figure less the schematic's for every predicted row at every corner, which moves the targets
/// of the next round.
pub fn shifts(spec: &Specification, evaluation: &Evaluation, schematic: &Schematic) -> anyhow::Result<Shifts> {
    let mut shifts = Shifts::default();
    for row in spec.rows.iter().filter(|row| row.figure.predicted()) {
        for corner in &spec.corners {
            let model = evaluation
                .figure(&corner.name, row.figure)
                .ok_or_else(|| anyhow!("the model has no {} at {}", row.name, corner.name))?;
            let measured = schematic.value(&corner.name, row.figure)?;
            shifts.by_row.insert((row.name.clone(), corner.name.clone()), model - measured);
        }
    }
    Ok(shifts)
}

/// The rows that the schematic misses with their bands, as `row at corner: value against target`.
pub fn schematic_misses(spec: &Specification, schematic: &Schematic) -> anyhow::Result<Vec<String>> {
    let mut misses = Vec::new();
    for row in &spec.rows {
        for corner in &spec.corners {
            let value = schematic.value(&corner.name, row.figure)?;
            let target = row.target(0.0);
            if row.margin(value, target) < 0.0 {
                misses.push(format!("{} at {}: {value:.4} against {target:.4} {}", row.name, corner.name, row.unit));
            }
        }
    }
    Ok(misses)
}

// DRAWING

/// A round tries at most this many of its best candidates in search of the ones it runs.
pub const DRAW_TRIES: usize = 64;

/// The folder of a candidate in a round, by its place in the ranking.
fn job(number: usize, evaluation: &Evaluation, evaluations: &[Evaluation], order: &[usize], settings: &Settings) -> confirm::Job {
    let rank = order.iter().position(|&index| evaluations[index].record == evaluation.record).unwrap_or(usize::MAX);
    confirm::Job {
        folder: settings.out.join(format!("round{number}_rank{rank}")),
        record: evaluation.record.clone().expect("a feasible candidate has a record"),
        heading: format!("manvel size drew and ran this candidate in round {number}"),
    }
}

/// What the generators made of each record that a round tried, so that no record is drawn twice.
pub type Drawings = Vec<(Record, Result<(), String>)>;

/// The first `wanted` candidates in ranking order that the layout generators draw, `jobs` drawings at a
/// time and at most DRAW_TRIES, with the reason of each that does not draw.
fn draw_best(
    evaluations: &[Evaluation],
    order: &[usize],
    drawings: &mut Drawings,
    wanted: usize,
    number: usize,
    settings: &Settings,
) -> (Vec<usize>, Vec<(String, String)>) {
    let mut drawn = Vec::new();
    let mut refused = Vec::new();
    for batch in order[..order.len().min(DRAW_TRIES)].chunks(settings.jobs.max(1)) {
        if drawn.len() >= wanted {
            break;
        }
        let known = |drawings: &Drawings, index: usize| {
            let record = evaluations[index].record.as_ref();
            drawings.iter().find(|(seen, _)| Some(seen) == record).map(|(_, result)| result.clone())
        };
        let earlier: Vec<Option<Result<(), String>>> = batch.iter().map(|&index| known(drawings, index)).collect();
        let tries: Vec<(usize, &Option<Result<(), String>>)> = batch.iter().copied().zip(&earlier).collect();
        let results = crate::jobs::each(&tries, settings.jobs, |&(index, earlier)| {
            earlier.clone().unwrap_or_else(|| {
                confirm::draw(&job(number, &evaluations[index], evaluations, order, settings)).map_err(|error| format!("{error:#}"))
            })
        });
        for ((&index, result), earlier) in batch.iter().zip(results).zip(&earlier) {
            if earlier.is_none() {
                let record = evaluations[index].record.clone().expect("a feasible candidate has a record");
                drawings.push((record, result.clone()));
            }
            if drawn.len() >= wanted {
                continue;
            }
            match result {
                Ok(()) => drawn.push(index),
                Err(reason) => refused.push((evaluations[index].candidate.label(), reason)),
            }
        }
    }
    (drawn, refused)
}

// ROUNDS

pub struct Settings {
    pub rounds: usize,
    pub confirm: usize,
    pub jobs: usize,
    pub out: PathBuf,
}

/// A point that ngspice ran, with the model's view of it in the round that chose it.
#[derive(Debug, Clone)]
pub struct Confirmed {
    pub round: usize,
    pub evaluation: Evaluation,
    pub schematic: Schematic,
    pub misses: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct Round {
    pub number: usize,
    pub shifts: Shifts,
    pub evaluated: usize,
    pub feasible: usize,
    pub misses_by_row: BTreeMap<String, usize>,
    /// The candidates of less I_max than the round's best, and how many of them miss each row, which
    /// says what binds the best.
    pub below: usize,
    pub below_feasible: usize,
    pub below_by_row: BTreeMap<String, usize>,
    pub best: Vec<Evaluation>,
    /// The candidates ranked above the last of `best` that the generators could not draw, with the reason.
    pub refused: Vec<(String, String)>,
    /// None of the round's first DRAW_TRIES candidates drew, and its best went on undrawn.
    pub undrawn: bool,
    pub confirmed: Vec<usize>,
}

#[derive(Debug, Clone)]
pub struct Outcome {
    pub record: Confirmed,
    pub rounds: Vec<Round>,
    pub confirmed: Vec<Confirmed>,
    pub chosen: Option<usize>,
    pub model_choice: Option<Evaluation>,
    /// The cascode window of the record and of the point chosen, as the lowest and highest ratio of VDD
    /// for the cascode network with the guard bands and no model error.
    pub windows: Vec<(String, (f64, f64))>,
    /// Each planted fault's predicted figure and catch margin at the chosen point and the record.
    pub faults: Vec<super::faults::Point>,
}

/// The record through the model as it is written.
pub fn record_evaluation(model: &Model, record: &Record) -> anyhow::Result<Evaluation> {
    let candidate = super::space::of_record(record);
    let corners = model
        .spec
        .corners
        .iter()
        .map(|corner| model.corner(record, &corner.name))
        .collect::<anyhow::Result<Vec<_>>>()?;
    Ok(Evaluation {
        candidate,
        record: Some(record.clone()),
        objective_ma: super::evaluate::objective_ma(&corners),
        corners,
        misses: Vec::new(),
        slack: f64::NAN,
    })
}

/// The search: the record is run on its schematic first, and its model error sets the targets of round 1.
/// Each round ranks every candidate, the layout generators draw the best in turn until `confirm` of them
/// draw, and ngspice runs those that it has not run yet. The
/// model error at the round's best moves the targets of the next. The search stops after `rounds`, when
/// the best of a round have all run, or when a round finds nothing after an earlier one found points to
/// run. With `confirm` 0 it is one round on the model alone, whose choice is the best that draws. Where none
/// of a round's first DRAW_TRIES draws, its best go on undrawn.
pub fn search(model: &Model, candidates: &[Candidate], settings: &Settings, progress: &mut dyn FnMut(&str)) -> anyhow::Result<Outcome> {
    let spec = model.spec;
    let mut confirmed: Vec<Confirmed> = Vec::new();

    // ROUND 0
    let record_model = record_evaluation(model, model.base)?;
    let record = if settings.confirm > 0 {
        progress("round 0: the base record on its schematic");
        let job = confirm::Job {
            folder: settings.out.join("record"),
            record: model.base.clone(),
            heading: "manvel size ran this copy of the base record".to_string(),
        };
        let schematic = confirm::run(&[job], spec, settings.jobs)?.remove(0);
        let misses = schematic_misses(spec, &schematic)?;
        Confirmed { round: 0, evaluation: record_model, schematic, misses }
    } else {
        Confirmed { round: 0, evaluation: record_model, schematic: Schematic::default(), misses: Vec::new() }
    };
    let mut shifts =
        if settings.confirm > 0 { self::shifts(spec, &record.evaluation, &record.schematic)? } else { Shifts::default() };

    let rounds = if settings.confirm == 0 { 1 } else { settings.rounds };
    let mut drawings: Drawings = Vec::new();
    let mut history = Vec::new();
    let mut model_choice = None;
    for number in 1..=rounds {
        let evaluations = evaluate_all(model, candidates, &shifts, settings.jobs);
        let order = ranking(&evaluations);
        let mut round = Round {
            number,
            shifts: shifts.clone(),
            evaluated: evaluations.len(),
            feasible: order.len(),
            misses_by_row: misses_by_row(&evaluations),
            below: 0,
            below_feasible: 0,
            below_by_row: BTreeMap::new(),
            best: Vec::new(),
            refused: Vec::new(),
            undrawn: false,
            confirmed: Vec::new(),
        };
        let Some(&first) = order.first() else {
            let message = nothing_meets(spec, &evaluations);
            progress(&format!("round {number}: {message}"));
            if confirmed.is_empty() {
                bail!("{message}");
            }
            history.push(round);
            break;
        };
        progress(&format!(
            "round {number}: {} candidates, {} meet every row, best {} at {:.1} mA",
            evaluations.len(),
            order.len(),
            evaluations[first].candidate.label(),
            evaluations[first].objective_ma
        ));
        let below: Vec<Evaluation> = evaluations
            .iter()
            .filter(|evaluation| evaluation.candidate.max_ma < evaluations[first].candidate.max_ma)
            .cloned()
            .collect();
        round.below = below.len();
        round.below_feasible = below.iter().filter(|evaluation| evaluation.feasible()).count();
        round.below_by_row = misses_by_row(&below);

        // DRAWING
        let wanted = settings.confirm.max(1);
        let (mut drawn, refused) = draw_best(&evaluations, &order, &mut drawings, wanted, number, settings);
        for (label, reason) in &refused {
            progress(&format!("  {label}: the generators do not draw it: {reason}"));
        }
        // vga_bias draws only the hand-written record's split of the cascode network so far, so a derived
        // network need not draw. Where none of the first DRAW_TRIES draws, the best run undrawn and the report
        // says so, rather than the search stopping at the layout.
        if drawn.is_empty() {
            progress(&format!("round {number}: none of the first {DRAW_TRIES} candidates draws, and the best go on undrawn"));
            drawn = order.iter().copied().take(wanted).collect();
            round.undrawn = true;
        }
        let best: Vec<Evaluation> = drawn.iter().map(|&index| evaluations[index].clone()).collect();
        round.best = best.clone();
        round.refused = refused;
        let Some(top) = best.first() else {
            let message = format!("none of the first {DRAW_TRIES} candidates of round {number} draws");
            progress(&format!("round {number}: {message}"));
            history.push(round);
            if confirmed.is_empty() {
                bail!("{message}");
            }
            break;
        };
        if settings.confirm == 0 {
            model_choice = Some(top.clone());
            history.push(round);
            break;
        }

        // CONFIRMATION
        let new: Vec<&Evaluation> = best
            .iter()
            .filter(|evaluation| !confirmed.iter().any(|done| done.evaluation.record == evaluation.record))
            .collect();
        if new.is_empty() {
            progress(&format!("round {number}: its best have all run on the schematic, and the search stops"));
            history.push(round);
            break;
        }
        let jobs: Vec<confirm::Job> = new.iter().map(|evaluation| job(number, evaluation, &evaluations, &order, settings)).collect();
        let schematics = confirm::run(&jobs, spec, settings.jobs)?;
        for (evaluation, schematic) in new.into_iter().zip(schematics) {
            let misses = schematic_misses(spec, &schematic)?;
            progress(&format!(
                "  {}: {}",
                evaluation.candidate.label(),
                if misses.is_empty() { "meets every row on the schematic".to_string() } else { format!("misses {}", misses.join("; ")) }
            ));
            round.confirmed.push(confirmed.len());
            confirmed.push(Confirmed { round: number, evaluation: evaluation.clone(), schematic, misses });
        }

        // The round's best has run, now or in an earlier round.
        let reference = confirmed
            .iter()
            .find(|done| done.evaluation.record == best[0].record)
            .expect("the round's best has run");
        shifts = self::shifts(spec, &best[0], &reference.schematic)?;
        history.push(round);
    }

    let chosen = confirmed
        .iter()
        .enumerate()
        .filter(|(_, done)| done.misses.is_empty())
        .min_by(|(_, a), (_, b)| better(&a.evaluation, &b.evaluation))
        .map(|(index, _)| index);

    let mut windows = vec![("base record".to_string(), model.window(model.base, &Shifts::default())?)];
    let point = chosen.map(|index| &confirmed[index].evaluation).or(model_choice.as_ref());
    if let Some(record) = point.and_then(|evaluation| evaluation.record.as_ref()) {
        windows.push(("chosen point".to_string(), model.window(record, &Shifts::default())?));
    }
    let mut outcome = Outcome { record, rounds: history, confirmed, chosen, model_choice, windows, faults: Vec::new() };
    outcome.faults = super::faults::points(model, &outcome)?;
    Ok(outcome)
}
