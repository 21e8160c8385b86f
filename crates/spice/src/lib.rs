use std::fmt;

// DEVICES

/// An npn13G2 transistor, written as a call of the kit's subcircuit.
#[derive(Debug, Clone, PartialEq)]
pub struct Npn {
    pub name: String,
    pub c: String,
    pub b: String,
    pub e: String,
    pub sub: String,
    pub nx: u32,
}

/// An rppd resistor. The kit's LVS knows `rppd` with w and l, and refuses `res_rppd`.
#[derive(Debug, Clone, PartialEq)]
pub struct Rppd {
    pub name: String,
    pub a: String,
    pub b: String,
    pub sub: String,
    pub w_um: f64,
    pub l_um: f64,
}

/// An sg13_lv_nmos transistor. `w_um` is the total width over all `ng` fingers.
#[derive(Debug, Clone, PartialEq)]
pub struct Nmos {
    pub name: String,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub w_um: f64,
    pub l_um: f64,
    pub ng: u32,
}

/// A call of another cell of the project, such as `xcore` for vga_core.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub cell: String,
}

/// A device instance. Every kit device is a subcircuit, so the writer puts
/// an `X` before the name: `Q1A` is written as `XQ1A`. A cell instance is
/// written as named, and its name must begin with `x`.
#[derive(Debug, Clone, PartialEq)]
pub enum Device {
    Npn(Npn),
    Rppd(Rppd),
    Nmos(Nmos),
    Instance(Instance),
}

impl fmt::Display for Device {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Device::Npn(q) => write!(
                f,
                "X{} {} {} {} {} npn13G2 Nx={}",
                q.name, q.c, q.b, q.e, q.sub, q.nx
            ),
            Device::Rppd(r) => write!(
                f,
                "X{} {} {} {} rppd w={} l={}",
                r.name,
                r.a,
                r.b,
                r.sub,
                microns(r.w_um),
                microns(r.l_um)
            ),
            Device::Nmos(m) => write!(
                f,
                "X{} {} {} {} {} sg13_lv_nmos w={} l={} ng={} m=1",
                m.name,
                m.d,
                m.g,
                m.s,
                m.b,
                microns(m.w_um),
                microns(m.l_um),
                m.ng
            ),
            Device::Instance(x) => write!(f, "{} {} {}", x.name, x.nets.join(" "), x.cell),
        }
    }
}

/// A length in micrometres as ngspice reads it: 60 gives `60u`, 1.85 gives `1.85u`.
pub fn microns(value: f64) -> String {
    format!("{value}u")
}

// SUBCIRCUIT

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

impl fmt::Display for Subckt {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, ".subckt {}", self.name)?;
        for port in &self.ports {
            write!(f, " {port}")?;
        }
        writeln!(f)?;
        for device in &self.devices {
            writeln!(f, "{device}")?;
        }
        writeln!(f, ".ends {}", self.name)
    }
}

// NAME = VALUE READER

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum ReadFault {
    NotNameValue,
    NotFinite,
}

/// A line that is neither blank nor `name = value` with a finite value.
#[derive(Debug, Clone, PartialEq)]
pub struct ReadError {
    pub line: usize,
    pub text: String,
    pub fault: ReadFault,
}

impl fmt::Display for ReadError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let reason = match self.fault {
            ReadFault::NotNameValue => "cannot read it as name = value",
            ReadFault::NotFinite => "its value is not a finite number",
        };
        write!(f, "line {}: `{}`: {reason}", self.line, self.text)
    }
}

impl std::error::Error for ReadError {}

/// Reads lines such as `vce_v = 1.376842e+00`, in the order given. Blank lines are skipped.
/// Any other line fails, and so does nan or inf, so that a value that was not printed or not
/// computed never reads as missing, zero or a pass.
pub fn read_values(text: &str) -> Result<Vec<(String, f64)>, ReadError> {
    let mut values = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() {
            continue;
        }
        let failure = |fault| ReadError {
            line: index + 1,
            text: trimmed.to_string(),
            fault,
        };
        let (name, value) = trimmed
            .split_once('=')
            .ok_or_else(|| failure(ReadFault::NotNameValue))?;
        let name = name.trim();
        if name.is_empty() || name.contains(char::is_whitespace) {
            return Err(failure(ReadFault::NotNameValue));
        }
        let value: f64 = value
            .trim()
            .parse()
            .map_err(|_| failure(ReadFault::NotNameValue))?;
        if !value.is_finite() {
            return Err(failure(ReadFault::NotFinite));
        }
        values.push((name.to_string(), value));
    }
    Ok(values)
}
