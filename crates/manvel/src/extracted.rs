use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

// NETLIST

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Resistor {
    pub name: String,
    pub a: String,
    pub b: String,
    pub ohm: f64,
}

/// A flat netlist as `signoff extract` writes it: one subcircuit of devices, wire resistors and capacitors.
#[derive(Debug, Clone, Default)]
pub struct Extracted {
    pub instances: Vec<Instance>,
    pub resistors: Vec<Resistor>,
}

impl Extracted {
    pub fn read(path: &Path) -> Result<Extracted> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the extracted netlist {}", path.display()))?;
        Extracted::parse(&text).with_context(|| path.display().to_string())
    }

    /// Refuses any line that is not a comment, the subcircuit's bounds, an X device, an R or a C.
    pub fn parse(text: &str) -> Result<Extracted> {
        let mut extracted = Extracted::default();
        let mut opened = false;
        let mut closed = false;
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(first) = words.first() else { continue };
            let lower = first.to_ascii_lowercase();
            if first.starts_with('*') {
                continue;
            }
            if lower == ".subckt" {
                if opened {
                    bail!("line {number}: a second .subckt");
                }
                opened = true;
                continue;
            }
            if lower == ".ends" {
                closed = true;
                continue;
            }
            if !opened || closed {
                bail!("line {number}: `{line}` lies outside the subcircuit");
            }
            match lower.chars().next() {
                Some('r') if words.len() == 4 => {
                    let ohm = number_value(words[3]).ok_or_else(|| anyhow!("line {number}: `{}` is not a resistance", words[3]))?;
                    extracted.resistors.push(Resistor {
                        name: first.to_string(),
                        a: words[1].to_string(),
                        b: words[2].to_string(),
                        ohm,
                    });
                }
                Some('c') if words.len() == 4 => {
                    number_value(words[3]).ok_or_else(|| anyhow!("line {number}: `{}` is not a capacitance", words[3]))?;
                }
                Some('x') => {
                    let model_at = words
                        .iter()
                        .position(|word| word.contains('='))
                        .unwrap_or(words.len())
                        .checked_sub(1)
                        .filter(|&at| at >= 2)
                        .ok_or_else(|| anyhow!("line {number}: `{line}` names no nodes and model"))?;
                    extracted.instances.push(Instance {
                        name: first.to_string(),
                        nodes: words[1..model_at].iter().map(|word| word.to_string()).collect(),
                        model: words[model_at].to_ascii_lowercase(),
                    });
                }
                _ => bail!("line {number}: cannot read `{line}`"),
            }
        }
        if !opened || !closed {
            bail!("no complete .subckt");
        }
        Ok(extracted)
    }

    /// The nodes of one net: its name as signoff writes it, and the pieces `NAME__*` that rc extraction adds.
    pub fn is_on(node: &str, net: &str) -> bool {
        let base = node.split("__").next().unwrap_or(node);
        base.eq_ignore_ascii_case(net)
    }

    /// The nodes of `net` that a terminal of a device of `model` sits on, terminal counted from zero.
    pub fn terminals(&self, model: &str, terminal: usize, net: &str) -> Vec<String> {
        let found: BTreeSet<String> = self
            .instances
            .iter()
            .filter(|instance| instance.model == model.to_ascii_lowercase())
            .filter_map(|instance| instance.nodes.get(terminal))
            .filter(|node| Extracted::is_on(node, net))
            .cloned()
            .collect();
        found.into_iter().collect()
    }

    /// The nodes of `net` that either end of a device of `model` sits on (a resistor's two ends are alike).
    pub fn ends(&self, model: &str, net: &str) -> Vec<String> {
        let mut found: BTreeSet<String> = BTreeSet::new();
        for terminal in 0..2 {
            found.extend(self.terminals(model, terminal, net));
        }
        found.into_iter().collect()
    }

    /// The resistance between two groups of nodes through the wire resistors, each group taken as one node.
    pub fn resistance(&self, from: &[String], to: &[String]) -> Result<f64> {
        resistance(&self.resistors, from, to)
    }
}

fn number_value(word: &str) -> Option<f64> {
    word.parse::<f64>().ok().filter(|value| value.is_finite() && *value >= 0.0)
}

// RESISTANCE

/// Drives `from` at 1 V against `to` at 0 V and returns 1 V over the current that flows.
pub fn resistance(resistors: &[Resistor], from: &[String], to: &[String]) -> Result<f64> {
    if from.is_empty() || to.is_empty() {
        bail!("no nodes to measure between ({from:?} to {to:?})");
    }
    if from.iter().any(|node| to.contains(node)) {
        bail!("{from:?} and {to:?} share a node, so no resistance lies between them");
    }

    // group the nodes: 0 is the source, 1 the sink, the rest inner
    let mut index: BTreeMap<&str, usize> = BTreeMap::new();
    for node in from {
        index.insert(node, 0);
    }
    for node in to {
        index.insert(node, 1);
    }
    let mut count = 2;
    for resistor in resistors {
        for node in [&resistor.a, &resistor.b] {
            index.entry(node).or_insert_with(|| {
                count += 1;
                count - 1
            });
        }
    }

    // keep only what the source reaches
    let mut neighbours: Vec<Vec<usize>> = vec![Vec::new(); count];
    for resistor in resistors {
        if resistor.ohm <= 0.0 {
            bail!("{} has {} ohm", resistor.name, resistor.ohm);
        }
        let (a, b) = (index[resistor.a.as_str()], index[resistor.b.as_str()]);
        neighbours[a].push(b);
        neighbours[b].push(a);
    }
    let mut reached = vec![false; count];
    let mut stack = vec![0];
    reached[0] = true;
    while let Some(node) = stack.pop() {
        for &next in &neighbours[node] {
            if !reached[next] {
                reached[next] = true;
                stack.push(next);
            }
        }
    }
    if !reached[1] {
        bail!("no wire resistor joins {from:?} to {to:?}");
    }

    // nodal equations for the inner nodes, with the source at 1 V and the sink at 0 V
    let inner: Vec<usize> = (2..count).filter(|&node| reached[node]).collect();
    let place: BTreeMap<usize, usize> = inner.iter().enumerate().map(|(row, &node)| (node, row)).collect();
    let size = inner.len();
    let mut matrix = vec![vec![0.0; size + 1]; size];
    let mut source_current = 0.0;
    let mut source_links: Vec<(usize, f64)> = Vec::new();
    for resistor in resistors {
        let (a, b) = (index[resistor.a.as_str()], index[resistor.b.as_str()]);
        if !reached[a] || a == b {
            continue;
        }
        let conductance = 1.0 / resistor.ohm;
        for (here, there) in [(a, b), (b, a)] {
            if let Some(&row) = place.get(&here) {
                matrix[row][row] += conductance;
                match there {
                    0 => matrix[row][size] += conductance,
                    1 => {}
                    _ => matrix[row][place[&there]] -= conductance,
                }
            }
        }
        match (a, b) {
            (0, 1) | (1, 0) => source_current += conductance,
            (0, other) | (other, 0) if other > 1 => source_links.push((other, conductance)),
            _ => {}
        }
    }
    let voltages = solve(matrix)?;
    for (node, conductance) in source_links {
        source_current += conductance * (1.0 - voltages[place[&node]]);
    }
    if !(source_current.is_finite() && source_current > 0.0) {
        bail!("no current flows from {from:?} to {to:?}");
    }
    Ok(1.0 / source_current)
}

/// Gaussian elimination with partial pivoting on an augmented matrix.
fn solve(mut matrix: Vec<Vec<f64>>) -> Result<Vec<f64>> {
    let size = matrix.len();
    for column in 0..size {
        let pivot = (column..size)
            .max_by(|&a, &b| matrix[a][column].abs().total_cmp(&matrix[b][column].abs()))
            .expect("a column has rows");
        if matrix[pivot][column].abs() < 1e-300 {
            bail!("the wire network is singular");
        }
        matrix.swap(column, pivot);
        for row in column + 1..size {
            let factor = matrix[row][column] / matrix[column][column];
            if factor != 0.0 {
                for entry in column..=size {
                    matrix[row][entry] -= factor * matrix[column][entry];
                }
            }
        }
    }
    let mut values = vec![0.0; size];
    for row in (0..size).rev() {
        let known: f64 = (row + 1..size).map(|column| matrix[row][column] * values[column]).sum();
        values[row] = (matrix[row][size] - known) / matrix[row][row];
    }
    Ok(values)
}
