use std::fmt;

// TABLES

/// One operating point of a bench: the label of its `step` line and each device's value.
#[derive(Debug, Clone, PartialEq)]
pub struct Step {
    pub label: String,
    pub values: Vec<(String, f64)>,
}

/// The largest value over every device and step, with where it sits.
#[derive(Debug, Clone, PartialEq)]
pub struct Largest {
    pub value: f64,
    pub device: String,
    pub step: String,
}

#[derive(Debug, Clone, PartialEq)]
pub enum ShowError {
    Garbled { line: usize, text: String, expected: String },
    NotFinite { line: usize, device: String, text: String },
    Unfinished { line: usize },
    NoSteps,
    NoDevices { step: String },
}

impl fmt::Display for ShowError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            ShowError::Garbled { line, text, expected } => {
                write!(f, "line {line}: `{text}` where {expected} was expected")
            }
            ShowError::NotFinite { line, device, text } => {
                write!(f, "line {line}: {device} has `{text}`, which is not a finite number")
            }
            ShowError::Unfinished { line } => write!(f, "line {line}: the table ends before its values"),
            ShowError::NoSteps => write!(f, "no `step` line, so no operating point was read"),
            ShowError::NoDevices { step } => write!(f, "step `{step}` lists no devices"),
        }
    }
}

impl std::error::Error for ShowError {}

// READING

enum Expect {
    Header,
    Devices,
    Models(Vec<String>),
    Values(Vec<String>),
}

/// Reads the output of ngspice `show TYPE : QUANTITY` written after `step LABEL` lines, for
/// example `step tail 2m`. ngspice prints three devices to a table, each table being a header
/// line that starts with the model family (`VBIC:`), a `device` line, a `model` line and a line
/// that starts with the quantity's name. Every other line fails, and so does a step with no device.
pub fn read(text: &str, family: &str, quantity: &str) -> Result<Vec<Step>, ShowError> {
    let header = format!("{family}:");
    let mut steps: Vec<Step> = Vec::new();
    let mut expect = Expect::Header;
    let mut last_line = 0;

    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        last_line = line;
        let trimmed = raw.trim();
        if trimmed.is_empty() {
            continue;
        }
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        let garbled = |expected: &str| ShowError::Garbled {
            line,
            text: trimmed.to_string(),
            expected: expected.to_string(),
        };

        expect = match expect {
            Expect::Header if words[0] == "step" => {
                if words.len() < 2 {
                    return Err(garbled("`step LABEL`"));
                }
                close_step(&steps)?;
                steps.push(Step {
                    label: words[1..].join(" "),
                    values: Vec::new(),
                });
                Expect::Header
            }
            Expect::Header => {
                if steps.is_empty() {
                    return Err(garbled("a `step` line"));
                }
                if words[0] != header {
                    return Err(garbled(&format!("a `step` line or a `{header}` header")));
                }
                Expect::Devices
            }
            Expect::Devices => {
                if words[0] != "device" || words.len() < 2 {
                    return Err(garbled("a `device` line"));
                }
                Expect::Models(words[1..].iter().map(|word| word.to_string()).collect())
            }
            Expect::Models(devices) => {
                if words[0] != "model" || words.len() != devices.len() + 1 {
                    return Err(garbled(&format!("a `model` line for {} devices", devices.len())));
                }
                Expect::Values(devices)
            }
            Expect::Values(devices) => {
                if words[0] != quantity || words.len() != devices.len() + 1 {
                    return Err(garbled(&format!("a `{quantity}` line for {} devices", devices.len())));
                }
                let step = steps.last_mut().expect("a table follows a step");
                for (device, word) in devices.into_iter().zip(&words[1..]) {
                    let value = word
                        .parse::<f64>()
                        .map_err(|_| garbled(&format!("a number for {device}")))?;
                    if !value.is_finite() {
                        return Err(ShowError::NotFinite {
                            line,
                            device,
                            text: word.to_string(),
                        });
                    }
                    step.values.push((device, value));
                }
                Expect::Header
            }
        };
    }

    if !matches!(expect, Expect::Header) {
        return Err(ShowError::Unfinished { line: last_line });
    }
    if steps.is_empty() {
        return Err(ShowError::NoSteps);
    }
    close_step(&steps)?;
    Ok(steps)
}

fn close_step(steps: &[Step]) -> Result<(), ShowError> {
    match steps.last() {
        Some(step) if step.values.is_empty() => Err(ShowError::NoDevices {
            step: step.label.clone(),
        }),
        _ => Ok(()),
    }
}

/// The largest value of all steps. On a tie the first one read is kept.
pub fn largest(steps: &[Step]) -> Option<Largest> {
    let mut best: Option<Largest> = None;
    for step in steps {
        for (device, value) in &step.values {
            if best.as_ref().is_none_or(|best| *value > best.value) {
                best = Some(Largest {
                    value: *value,
                    device: device.clone(),
                    step: step.label.clone(),
                });
            }
        }
    }
    best
}
