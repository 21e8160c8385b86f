use std::fmt::Write as _;
use std::path::Path;

use super::confirm::Schematic;
use super::evaluate::Evaluation;
use super::search::{Confirmed, Outcome};
use super::space::Space;
use super::spec::{Figure, Specification};
use crate::kit;
use crate::model::op::CODES;
use crate::record::Record;

pub struct Context<'a> {
    pub command: &'a str,
    pub design: &'a Path,
    pub limits: &'a Path,
    pub space_path: &'a Path,
    pub space: &'a Space,
    pub spec: &'a Specification,
    pub candidates: usize,
    /// The record that the run wrote, whose hash the report carries.
    pub written: Option<&'a Path>,
}

/// The row of the report's output table that holds the written record.
pub const WRITTEN: &str = "written record";

/// Fails unless `report` holds the written record's row for `name` with the hash of the text in `file`.
pub fn check_written(report: &str, name: &Path, file: &Path) -> anyhow::Result<()> {
    let prefix = format!("| {WRITTEN} | `{}` | `", name.display());
    let rows: Vec<&str> = report.lines().filter(|line| line.starts_with(&prefix)).collect();
    let [row] = rows[..] else {
        anyhow::bail!("the report holds {} rows of the written record {} where one was expected", rows.len(), name.display());
    };
    let hash = row[prefix.len()..].strip_suffix("` |").ok_or_else(|| anyhow::anyhow!("`{row}` does not end in a hash"))?;
    let actual = crate::model::op::record_sha256(file)?;
    if hash != actual {
        anyhow::bail!("{} has SHA-256 {actual}, where the sizing report gives {hash} for the record it wrote", file.display());
    }
    Ok(())
}

fn sha256(path: &Path) -> String {
    crate::model::op::record_sha256(path).unwrap_or_else(|_| "unreadable".to_string())
}

fn list<T: std::fmt::Display>(values: &[T]) -> String {
    values.iter().map(|value| value.to_string()).collect::<Vec<_>>().join(", ")
}

/// doc/sizing.md, or the report of a run on the model alone.
pub fn report(context: &Context, outcome: &Outcome) -> anyhow::Result<String> {
    let mut text = String::new();
    let spec = context.spec;
    let model_only = outcome.confirmed.is_empty();

    // HEADING
    writeln!(text, "# Sizing of vga\n").unwrap();
    writeln!(
        text,
        "`{}` wrote this report. Its figures come from that run. It read these files.\n",
        context.command
    )
    .unwrap();
    writeln!(text, "| input | file | SHA-256 |\n|---|---|---|").unwrap();
    for (what, path) in [("base record", context.design), ("limits", context.limits), ("search space", context.space_path)] {
        writeln!(text, "| {what} | `{}` | `{}` |", path.display(), sha256(path)).unwrap();
    }
    writeln!(text).unwrap();
    if let Some(path) = context.written {
        writeln!(
            text,
            "It wrote the record of the chosen point. A test holds the committed record to this hash, so that a \
record edited by hand does not pass as sized.\n\n| output | file | SHA-256 |\n|---|---|---|\n| {WRITTEN} | `{}` | `{}` |\n",
            path.display(),
            sha256(path)
        )
        .unwrap();
    }

    // SEARCH
    text.push_str("## The search\n\n");
    text.push_str(
        "The model ranks every candidate of the search space at every corner of the limits file. A candidate \
must meet every binding row with its guard band, the project's vbc and tail_budget rows, IC/IKF at most 0.3 \
for every npn13G2 and Re at least the input device's own emitter resistance. It must also pass the record \
loader. The least code-5 supply current at the worst corner ranks first, to 0.1 mA, and the larger slack \
over the rows, each over its band, breaks a tie.\n\n",
    );
    if model_only {
        text.push_str("This run used the model alone, with one round and no schematic run.\n\n");
    } else {
        text.push_str(
            "ngspice runs the base record on its schematic first, and then the best candidates of each \
round, with the ac, dc, twotone and ramp benches at every corner. The model's figure less the schematic's, \
at the base record for round 1 and at the best of the round after that, moves every target of the next \
round, so that the guard bands are left for the difference between schematic and extracted layout.\n\n",
        );
    }
    text.push_str("| row | figure | limit | guard band |\n|---|---|---|---|\n");
    for row in &spec.rows {
        let (bench, name) = row.figure.bench();
        let unit = if row.unit == "dBm" { "dB" } else { row.unit.as_str() };
        let band = if row.figure.predicted() { format!("{:.3} {unit}", row.band()) } else { "none, run on the schematic only".to_string() };
        writeln!(text, "| {} | `{bench}.{name}` | {} | {band} |", row.name, row.limit_text()).unwrap();
    }
    writeln!(text).unwrap();
    if !spec.stretch.is_empty() {
        writeln!(text, "The stretch rows ({}) gate nothing, and the search leaves them out.\n", spec.stretch.join(", ")).unwrap();
    }

    // SPACE
    let space = context.space;
    text.push_str("## Search space\n\n| variable | values |\n|---|---|\n");
    let rows = [
        ("Q1, Q2 Nx", list(&space.input_nx)),
        ("Q1, Q2 devices a side", list(&space.input_parallel)),
        ("Q3, Q4 Nx", list(&space.cascode_nx)),
        ("Q3, Q4 devices a side", list(&space.cascode_parallel)),
        ("Re w, um", list(&space.degeneration_w_um)),
        ("Re l, um", list(&space.degeneration_l_um)),
        ("RL w, um", list(&space.load_w_um)),
        ("RL l, um", list(&space.load_l_um)),
        ("I_max, mA", list(&space.max_ma)),
        ("base leg, unit devices", list(&space.base_units)),
    ];
    for (name, values) in rows {
        writeln!(text, "| {name} | {values} |").unwrap();
    }
    writeln!(text, "\nThat is {} candidates a round.\n", context.candidates).unwrap();

    // ROUNDS
    text.push_str("## Rounds\n\n| round | candidates | meet every row | best that draws | code-5 supply, model |\n|---|---|---|---|---|\n");
    for round in &outcome.rounds {
        let best = round.best.first().map(|e| (e.candidate.label(), format!("{:.1} mA", e.objective_ma))).unwrap_or_default();
        writeln!(text, "| {} | {} | {} | {} | {} |", round.number, round.evaluated, round.feasible, best.0, best.1).unwrap();
    }
    writeln!(text).unwrap();
    text.push_str(
        "A candidate is judged in stages: the record loader, the dc rows and rules, code 5's \
gain and IIP3, and then the other codes and the bandwidth. It stops at the first stage where it misses, so a \
row of a later stage counts only the candidates that reached it.\n\n",
    );
    for round in &outcome.rounds {
        let misses: Vec<String> = round.misses_by_row.iter().map(|(row, count)| format!("{row} {count}")).collect();
        writeln!(text, "- Round {}: the candidates that miss each row or rule are {}.", round.number, misses.join(", ")).unwrap();
        if let Some(best) = round.best.first() {
            let below: Vec<String> = round.below_by_row.iter().map(|(row, count)| format!("{row} {count}")).collect();
            writeln!(
                text,
                "  Of the {} candidates of less I_max than the best's {} mA, {} meet every row, and they miss {}.",
                round.below,
                best.candidate.max_ma,
                round.below_feasible,
                if below.is_empty() { "nothing".to_string() } else { below.join(", ") }
            )
            .unwrap();
        }
    }
    writeln!(text).unwrap();
    let refused: Vec<String> = outcome
        .rounds
        .iter()
        .flat_map(|round| round.refused.iter().map(move |(label, reason)| format!("| {} | {label} | {} |", round.number, reason.replace('|', "/"))))
        .collect();
    for round in outcome.rounds.iter().filter(|round| round.undrawn) {
        writeln!(
            text,
            "None of the first {} candidates of round {} drew, so its best went on without a drawing.\n",
            super::search::DRAW_TRIES,
            round.number
        )
        .unwrap();
    }
    if refused.is_empty() {
        text.push_str("The layout generators drew every candidate that the search took to run, before it ran. No DRC ran on them.\n\n");
    } else {
        text.push_str("The layout generators draw each candidate before it runs, in ranking order, and these ranked above the ones that ran but do not draw. No DRC ran on the ones that drew.\n\n| round | candidate | why it does not draw |\n|---|---|---|\n");
        text.push_str(&refused.join("\n"));
        text.push_str("\n\n");
    }
    if !model_only {
        shift_table(&mut text, spec, outcome);
        text.push_str("| round | candidate | on the schematic |\n|---|---|---|\n");
        writeln!(text, "| 0 | the base record | {} |", verdict(&outcome.record)).unwrap();
        for done in &outcome.confirmed {
            writeln!(text, "| {} | {} | {} |", done.round, done.evaluation.candidate.label(), verdict(done)).unwrap();
        }
        writeln!(text).unwrap();
    }

    // CHOSEN POINT
    let chosen: Option<&Evaluation> = match outcome.chosen {
        Some(index) => Some(&outcome.confirmed[index].evaluation),
        None if model_only => outcome.model_choice.as_ref(),
        None => None,
    };
    text.push_str("## Chosen point\n\n");
    match chosen {
        Some(chosen) => {
            if model_only {
                text.push_str("The model's first candidate that draws stands here, since nothing ran on the schematic.\n\n");
            } else {
                text.push_str(
                    "The chosen point is the confirmed candidate of least code-5 supply current that meets every row \
with its guard band on the schematic at every corner.\n\n",
                );
            }
            point_table(&mut text, chosen, &outcome.record.evaluation, spec, &outcome.windows);
        }
        None => text.push_str("No confirmed candidate meets every row on the schematic.\n\n"),
    }

    // ROWS ON THE MODEL
    if let (true, Some(chosen)) = (model_only, chosen) {
        text.push_str("## Rows on the model

Each margin is the model's figure against the limit and its guard band.

");
        let done = Confirmed { round: 1, evaluation: chosen.clone(), schematic: Schematic::default(), misses: Vec::new() };
        row_table(&mut text, spec, &done);
        error_table(&mut text, spec, chosen, &done.schematic);
    }

    // ROWS ON THE SCHEMATIC
    if !model_only {
        text.push_str("## Rows on the schematic\n\n");
        text.push_str(
            "Each margin is the schematic's figure against the limit and its guard band, positive where the row \
is met. The model's figure of the same point stands beside it.\n\n",
        );
        if let Some(index) = outcome.chosen {
            writeln!(text, "### Chosen point\n").unwrap();
            row_table(&mut text, spec, &outcome.confirmed[index]);
        }
        writeln!(text, "### Base record\n").unwrap();
        row_table(&mut text, spec, &outcome.record);

        text.push_str("## Model error of each code\n\n");
        text.push_str(
            "The small-signal gain of each code from the model against the ac bench, which reads the level pair \
of the worst code-5 gain, and IIP3 at code 5 against the twotone bench's worst pair. The model runs the \
detector's 1.2/0 V levels.\n\n",
        );
        if let Some(index) = outcome.chosen {
            writeln!(text, "### Chosen point\n").unwrap();
            error_table(&mut text, spec, &outcome.confirmed[index].evaluation, &outcome.confirmed[index].schematic);
        }
        writeln!(text, "### Base record\n").unwrap();
        error_table(&mut text, spec, &outcome.record.evaluation, &outcome.record.schematic);
    }

    // PLANTED FAULTS
    super::faults::section(&mut text, &outcome.faults);
    Ok(text)
}

fn verdict(done: &Confirmed) -> String {
    if done.misses.is_empty() {
        "meets every row with its band".to_string()
    } else {
        format!("misses {}", done.misses.join("; "))
    }
}

fn shift_table(text: &mut String, spec: &Specification, outcome: &Outcome) {
    text.push_str("The targets of each round moved by the model's error, model less schematic, in each row's unit.\n\n");
    let corners: Vec<&str> = spec.corners.iter().map(|c| c.name.as_str()).collect();
    write!(text, "| round | row |").unwrap();
    for corner in &corners {
        write!(text, " {corner} |").unwrap();
    }
    text.push_str("\n|---|---|");
    text.push_str(&"---|".repeat(corners.len()));
    text.push('\n');
    for round in &outcome.rounds {
        for row in spec.rows.iter().filter(|row| row.figure.predicted()) {
            write!(text, "| {} | {} |", round.number, row.name).unwrap();
            for corner in &corners {
                write!(text, " {:+.3} |", round.shifts.of(&row.name, corner)).unwrap();
            }
            text.push('\n');
        }
    }
    text.push('\n');
}

fn point_table(text: &mut String, chosen: &Evaluation, record: &Evaluation, spec: &Specification, windows: &[(String, (f64, f64))]) {
    let (Some(point), Some(hand)) = (chosen.record.as_ref(), record.record.as_ref()) else {
        return;
    };
    text.push_str("| | chosen point | base record |\n|---|---|---|\n");
    let describe: [(&str, fn(&Record) -> String); 14] = [
        ("Q1, Q2", |r| format!("{} x Nx = {}", r.input_pair.parallel, r.input_pair.nx)),
        ("Q3, Q4", |r| format!("{} x Nx = {}", r.cascode.parallel, r.cascode.nx)),
        ("Re", |r| format!("{} x {} um, {:.2} ohm", r.degeneration.w_um, r.degeneration.l_um, kit::rppd_ohm(r.degeneration.w_um, r.degeneration.l_um))),
        ("RL", |r| format!("{} x {} um, {:.2} ohm", r.load.w_um, r.load.l_um, kit::rppd_ohm(r.load.w_um, r.load.l_um))),
        ("I_min", |r| format!("{:.4} mA", r.tail.min_ma)),
        ("I_max", |r| format!("{:.4} mA", r.tail.max_ma)),
        ("mirror unit", |r| format!("w = {} um", r.dac.unit.w_um)),
        ("base leg", |r| format!("{} units", r.dac.base_units(&r.tail))),
        ("RREF", |r| format!("l = {} um, {:.0} ohm", r.dac.reference.l_um, kit::rppd_ohm(r.dac.reference.w_um, r.dac.reference.l_um))),
        ("switches a step", |r| format!("{} um", r.dac.switch_w_um_per_step)),
        ("cascode network", |r| format!("top {} um, bottom {} um", r.bias.cascode_top_l_um, r.bias.cascode_bottom_l_um)),
        ("cascode level, no load", |r| format!("{:.3} V, {:.0} ohm", r.bias.cascode_v(), r.bias.cascode_ohm())),
        ("input dividers", |r| format!("top {} um, bottom {} um", r.bias.input_top_l_um, r.bias.input_bottom_l_um)),
        ("input level, no load", |r| format!("{:.3} V, {:.0} ohm", r.bias.input_v(), r.bias.input_ohm())),
    ];
    for (name, value) in describe {
        writeln!(text, "| {name} | {} | {} |", value(point), value(hand)).unwrap();
    }
    let worst = spec
        .corners
        .iter()
        .max_by(|a, b| {
            let supply = |e: &Evaluation, c: &str| e.figure(c, Figure::Supply).unwrap_or(f64::NEG_INFINITY);
            supply(chosen, &a.name).total_cmp(&supply(chosen, &b.name))
        })
        .map(|c| c.name.clone())
        .unwrap_or_default();
    writeln!(
        text,
        "| code-5 supply on the model, {worst} | {:.1} mA | {:.1} mA |\n",
        chosen.objective_ma, record.objective_ma
    )
    .unwrap();
    text.push_str(
        "The DAC's units and switches keep the base record's current density, and RREF carries I_max over the \
mirror ratio with the base record's drop across it. Each input divider sits at 1.55 V with the source resistance \
that the base current of the largest code-5 tail drops 0.2 V across, capped at the record loader's 8 kohm. The \
cascode network keeps the base record's series resistance, and so its current, and takes its ratio in the \
middle of the window, from which its source resistance follows. The model judges every candidate with its own \
networks, and the schematic runs run them as written.\n\n",
    );
    window_table(text, windows, &[hand, point]);
}

/// The cascode window of each point beside its network.
fn window_table(text: &mut String, windows: &[(String, (f64, f64))], points: &[&Record]) {
    text.push_str(
        "The cascode window is the range of the cascode network's ratio of VDD that keeps the VCE rows, the \
ramp's among them, and vbc with their bands at every code and corner, from one dc solution of the model a point \
with its own network.\n\n",
    );
    text.push_str("| point | window, ratio of VDD | network's ratio | network | source resistance |\n|---|---|---|---|---|\n");
    for ((name, (lowest, highest)), point) in windows.iter().zip(points) {
        let bias = &point.bias;
        writeln!(
            text,
            "| {name} | {lowest:.4} to {highest:.4} | {:.4} | top {} um, bottom {} um | {:.0} ohm |",
            bias.cascode_v() / crate::record::VDD_V,
            bias.cascode_top_l_um,
            bias.cascode_bottom_l_um,
            bias.cascode_ohm()
        )
        .unwrap();
    }
    text.push('\n');
}

fn row_table(text: &mut String, spec: &Specification, done: &Confirmed) {
    text.push_str("| row | corner | limit and band | model | schematic | margin |\n|---|---|---|---|---|---|\n");
    for row in &spec.rows {
        for corner in &spec.corners {
            let schematic = done.schematic.value(&corner.name, row.figure).ok();
            let model = done.evaluation.figure(&corner.name, row.figure);
            let target = row.target(0.0);
            let cell = |value: Option<f64>| value.map_or("not run".to_string(), |v| format!("{v:.4}"));
            let judged = if done.schematic.figures.is_empty() { model } else { schematic };
            let margin = judged.map_or("not run".to_string(), |v| format!("{:+.4}", row.margin(v, target)));
            let limit = format!("{} {:.4} {}", super::evaluate::bound_word(row), target, row.unit);
            writeln!(text, "| {} | {} | {} | {} | {} | {} |", row.name, corner.name, limit.trim_end(), cell(model), cell(schematic), margin).unwrap();
        }
    }
    text.push('\n');
}

fn error_table(text: &mut String, spec: &Specification, evaluation: &Evaluation, schematic: &Schematic) {
    text.push_str("| corner | code | gain, model | gain, schematic | difference | IIP3, model | IIP3, schematic | difference |\n|---|---|---|---|---|---|---|---|\n");
    for corner in &spec.corners {
        let Some(figures) = evaluation.corners.iter().find(|c| c.corner == corner.name) else { continue };
        let measured = schematic.gains(&corner.name).unwrap_or_default();
        for code in 0..CODES as usize {
            let model = figures.gain_db[code];
            let bench = measured.get(code).copied();
            let (iip3_model, iip3_bench) = if code == CODES as usize - 1 {
                (figures.values.get(&Figure::Iip3).copied(), schematic.value(&corner.name, Figure::Iip3).ok())
            } else {
                (None, None)
            };
            let show = |v: Option<f64>, unit: &str| v.map_or(String::new(), |v| format!("{v:.2} {unit}"));
            let difference = |a: Option<f64>, b: Option<f64>| match (a, b) {
                (Some(a), Some(b)) => format!("{:+.2} dB", a - b),
                _ => String::new(),
            };
            writeln!(
                text,
                "| {} | {code} | {model:.2} dB | {} | {} | {} | {} | {} |",
                corner.name,
                show(bench, "dB"),
                difference(Some(model), bench),
                show(iip3_model, "dBm"),
                show(iip3_bench, "dBm"),
                difference(iip3_model, iip3_bench)
            )
            .unwrap();
        }
    }
    text.push('\n');
}
