use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context};
use serde::{Deserialize, Serialize};

use crate::kit;
use crate::model::op::{self, Corner, DevicePoint, Role, Side};

pub const FILE: &str = "table.toml";

// GRID

/// The sweep of one npn13G2 of each Nx: its collector current density and its collector-emitter
/// voltage.
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub nx: Vec<u32>,
    pub density_ma: Vec<f64>,
    pub vce_v: Vec<f64>,
}

/// The grid of the sizing search. The densities run from below the smallest code-0 current a device can
/// carry to past IC/IKF = 0.3, and VCE from soft saturation to above the 1.5 V row, finer below 0.8 V
/// where the device leaves saturation.
pub fn grid(nx: &[u32]) -> Grid {
    let points = 25;
    let (low, high) = (0.01_f64, 0.8_f64);
    let density_ma = (0..points).map(|i| low * (high / low).powf(i as f64 / (points - 1) as f64)).collect();
    let vce_v = vec![0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0];
    Grid { nx: nx.to_vec(), density_ma, vce_v }
}

/// The base sits at the input pair's level, so that the collector-substrate junction is reverse-biased
/// by about as much as the input pair's in the block.
pub const BASE_V: f64 = 1.55;

/// Two rppd that each corner runs alone at 1 mA: a wide short one, whose resistance is mostly its contact
/// ends, and a narrow long one, which is mostly sheet. The two give the sheet and end resistance.
const ENDS_PROBE: (f64, f64) = (50.0, 0.5);
const SHEET_PROBE: (f64, f64) = (0.5, 50.0);
const PROBE_A: f64 = 1e-3;

// DECK

/// The deck of one corner. Each device's emitter is pulled by a current source and its collector is held
/// VCE above its emitter, and after each operating point every device's values go to table.txt.
pub fn deck(header: &str, grid: &Grid) -> String {
    let mut deck = String::from("manvel op --table\n");
    deck.push_str(header);
    deck.push_str("\n* DEVICES\n");
    writeln!(deck, "VBASE base 0 {BASE_V}").unwrap();
    for nx in &grid.nx {
        writeln!(deck, "XQ{nx} c{nx} base e{nx} 0 npn13G2 Nx={nx}").unwrap();
        writeln!(deck, "IE{nx} e{nx} 0 dc 1e-4").unwrap();
        writeln!(deck, "EC{nx} held{nx} 0 e{nx} 0 1").unwrap();
        writeln!(deck, "VCE{nx} c{nx} held{nx} dc 1").unwrap();
    }
    deck.push_str("\n* RESISTORS\n");
    for (name, (w, l)) in [("ends", ENDS_PROBE), ("sheet", SHEET_PROBE)] {
        writeln!(deck, "XR{name} r{name} 0 0 rppd w={w}u l={l}u").unwrap();
        writeln!(deck, "I{name} 0 r{name} dc {PROBE_A:e}").unwrap();
    }

    deck.push_str("\n.control\n* ngspice runs two OpenMP threads unless told.\nset num_threads=1\n");
    deck.push_str("echo \"nx density vce key value\" > table.txt\n");
    writeln!(deck, "foreach vce {}", join(&grid.vce_v)).unwrap();
    for nx in &grid.nx {
        writeln!(deck, "  alter vce{nx} dc = $vce").unwrap();
    }
    writeln!(deck, "  foreach density {}", join(&grid.density_ma)).unwrap();
    for nx in &grid.nx {
        writeln!(deck, "    let current = $density * {nx} * 1e-3\n    alter ie{nx} dc = $&current").unwrap();
    }
    deck.push_str("    op\n");
    for nx in &grid.nx {
        let path = format!("xq{nx}");
        let mut echo = |key: &str, expression: &str| {
            writeln!(deck, "    let value = {expression}\n    echo \"{nx} $density $vce {key} $&value\" >> table.txt").unwrap();
        };
        for (quantity, key) in op::DEVICE_VALUES {
            echo(key, &format!("@q.{path}.qnpn13g2[{quantity}]"));
        }
        echo("rise", &format!("v({path}.t)"));
        echo("terminal_vbe", &format!("v(base) - v(e{nx})"));
    }
    deck.push_str("    destroy all\n  end\nend\n\n* CARDS AND RESISTORS\nop\n");
    for nx in &grid.nx {
        for parameter in op::CARD_VALUES {
            writeln!(
                deck,
                "let value = @xq{nx}:npn13g2_nx_vbic[{parameter}]\necho \"{nx} 0 0 {parameter} $&value\" >> table.txt"
            )
            .unwrap();
        }
    }
    for (name, _) in [("ends", ENDS_PROBE), ("sheet", SHEET_PROBE)] {
        writeln!(deck, "let value = v(r{name})\necho \"0 0 0 {name} $&value\" >> table.txt").unwrap();
    }
    deck.push_str(".endc\n\n.end\n");
    deck
}

fn join(values: &[f64]) -> String {
    values.iter().map(|value| format!("{value:.6}")).collect::<Vec<_>>().join(" ")
}

// READING

type Key = (u32, String, String, String);

/// The values of table.txt by Nx, density, VCE and key, as printed. Every line must read, and no key may
/// come twice.
pub fn values(text: &str) -> anyhow::Result<BTreeMap<Key, f64>> {
    let lines = crate::bench::lines(text, &["nx", "density", "vce", "key", "value"]).map_err(|error| anyhow!("table.txt: {error}"))?;
    let mut values = BTreeMap::new();
    for line in &lines {
        let nx = line.count(0, "nx", crate::record::NX_MAX).map_err(|error| anyhow!("table.txt: {error}"))?;
        for column in [1, 2] {
            line.number(column, "the grid").map_err(|error| anyhow!("table.txt: {error}"))?;
        }
        let value = line.number(4, "value").map_err(|error| anyhow!("table.txt: {error}"))?;
        let key = (nx, line.fields[1].to_string(), line.fields[2].to_string(), line.fields[3].to_string());
        if values.insert(key, value).is_some() {
            bail!("table.txt: line {}: {} again", line.number, line.fields[1..4].join(" "));
        }
    }
    Ok(values)
}

// FILE

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TableFile {
    pub base_v: f64,
    pub corner: Vec<CornerTable>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CornerTable {
    pub name: String,
    pub vdd_v: f64,
    pub temperature_c: f64,
    pub rppd_sheet_ohm: f64,
    pub rppd_end_ohm_um: f64,
    pub device: Vec<DeviceTable>,
}

/// One Nx at one corner: its model card, and a column of points for each VCE, in rising current.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DeviceTable {
    pub nx: u32,
    pub re_ohm: f64,
    pub rbx_ohm: f64,
    pub rbi_ohm: f64,
    pub rcx_ohm: f64,
    pub ikf_a: f64,
    pub tf_s: f64,
    pub nf: f64,
    pub xre: f64,
    pub xrbx: f64,
    pub xrcx: f64,
    pub tnom_c: f64,
    pub column: Vec<Column>,
}

/// The quantities of each point of a column, under the keys that the deck echoes.
pub const QUANTITIES: [&str; 13] = ["ic", "ib", "gm", "gpi", "gx", "cbe", "cbc", "cbep", "cbcp", "vbe", "vbc", "rise", "terminal_vbe"];

/// The points of one VCE in rising collector current, a list for each of QUANTITIES, in amperes, siemens,
/// farads, volts and kelvin.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Column {
    pub vce_v: f64,
    #[serde(flatten)]
    pub values: BTreeMap<String, Vec<f64>>,
}

impl Column {
    /// One quantity's list, which `CornerTable::check` has made sure of.
    fn series(&self, key: &str) -> &[f64] {
        &self.values[key]
    }
}

/// The table of one corner from what ngspice wrote.
pub fn collect(values: &BTreeMap<Key, f64>, grid: &Grid, corner: &Corner) -> anyhow::Result<CornerTable> {
    let get = |nx: u32, density: &str, vce: &str, key: &str| -> anyhow::Result<f64> {
        values
            .get(&(nx, density.to_string(), vce.to_string(), key.to_string()))
            .copied()
            .ok_or_else(|| anyhow!("table.txt has no {key} for Nx = {nx} at density {density} and VCE {vce}"))
    };

    // RPPD
    let ends = get(0, "0", "0", "ends")? / PROBE_A;
    let sheet = get(0, "0", "0", "sheet")? / PROBE_A;
    let (rppd_sheet_ohm, rppd_end_ohm_um) = rppd_fit(ends, sheet)?;

    let mut devices = Vec::new();
    for &nx in &grid.nx {
        let card = |key: &str| get(nx, "0", "0", key);
        let mut columns = Vec::new();
        for vce in &grid.vce_v {
            let vce_key = format!("{vce:.6}");
            let mut column = Column { vce_v: *vce, values: BTreeMap::new() };
            for key in QUANTITIES {
                let series = grid
                    .density_ma
                    .iter()
                    .map(|density| get(nx, &format!("{density:.6}"), &vce_key, key))
                    .collect::<anyhow::Result<Vec<f64>>>()?;
                column.values.insert(key.to_string(), series);
            }
            columns.push(column);
        }
        devices.push(DeviceTable {
            nx,
            re_ohm: card("re")?,
            rbx_ohm: card("rbx")?,
            rbi_ohm: card("rbi")?,
            rcx_ohm: card("rcx")?,
            ikf_a: card("ikf")?,
            tf_s: card("tf")?,
            nf: card("nf")?,
            xre: card("xre")?,
            xrbx: card("xrbx")?,
            xrcx: card("xrcx")?,
            tnom_c: card("tnom")?,
            column: columns,
        });
    }
    let table = CornerTable {
        name: corner.name.clone(),
        vdd_v: corner.vdd,
        temperature_c: corner.temp,
        rppd_sheet_ohm,
        rppd_end_ohm_um,
        device: devices,
    };
    table.check()?;
    Ok(table)
}

/// The sheet resistance and the end resistance of rppd from the two probes, with the kit's width gain.
pub fn rppd_fit(ends_ohm: f64, sheet_ohm: f64) -> anyhow::Result<(f64, f64)> {
    // R = sheet l/(w + gain) + 2 end/w for each probe, two equations in sheet and end.
    let row = |(w, l): (f64, f64)| (l / (w + kit::RPPD_WIDTH_GAIN_UM), 2.0 / w);
    let (a1, b1) = row(ENDS_PROBE);
    let (a2, b2) = row(SHEET_PROBE);
    let determinant = a1 * b2 - a2 * b1;
    let sheet = (ends_ohm * b2 - sheet_ohm * b1) / determinant;
    let end = (a1 * sheet_ohm - a2 * ends_ohm) / determinant;
    if !(sheet > 0.0 && end > 0.0 && sheet.is_finite() && end.is_finite()) {
        bail!("the rppd probes read {ends_ohm} and {sheet_ohm} ohm, which give no positive sheet and end resistance");
    }
    Ok((sheet, end))
}

impl CornerTable {
    /// The resistance of an rppd at this corner.
    pub fn rppd_ohm(&self, w_um: f64, l_um: f64) -> f64 {
        self.rppd_sheet_ohm * l_um / (w_um + kit::RPPD_WIDTH_GAIN_UM) + 2.0 * self.rppd_end_ohm_um / w_um
    }

    pub fn device(&self, nx: u32) -> anyhow::Result<&DeviceTable> {
        self.device.iter().find(|device| device.nx == nx).ok_or_else(|| anyhow!("the table of corner {} has no Nx = {nx}", self.name))
    }

    /// Every column must hold one point a density, in rising collector current, and every value must be
    /// finite, so that a table cut short or out of order is refused.
    fn check(&self) -> anyhow::Result<()> {
        for device in &self.device {
            if device.column.is_empty() {
                bail!("corner {}: Nx = {} has no column", self.name, device.nx);
            }
            for pair in device.column.windows(2) {
                if pair[1].vce_v <= pair[0].vce_v {
                    bail!("corner {}: Nx = {} has its columns out of VCE order", self.name, device.nx);
                }
            }
            for column in &device.column {
                let at = format!("corner {}: Nx = {} at VCE {} V", self.name, device.nx, column.vce_v);
                let keys: Vec<&str> = column.values.keys().map(String::as_str).collect();
                let mut expected = QUANTITIES.to_vec();
                expected.sort_unstable();
                if keys != expected {
                    bail!("{at} holds {keys:?} where {expected:?} were expected");
                }
                let count = column.series("ic").len();
                if count < 2 || column.values.values().any(|series| series.len() != count) {
                    bail!("{at} has columns of unequal length or fewer than two points");
                }
                if column.series("ic").windows(2).any(|pair| !(pair[1] > pair[0] && pair[0] > 0.0)) {
                    bail!("{at} has collector currents that do not rise from above zero");
                }
            }
        }
        Ok(())
    }
}

pub fn write(path: &Path, table: &TableFile) -> anyhow::Result<()> {
    let text = format!("# manvel op --table wrote this file from ngspice\n{}", toml::to_string(table)?);
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

/// Reads a table and refuses a garbled file, a missing field, a value that is not finite and a corner
/// whose supply or temperature is not that of the limits file.
pub fn load(path: &Path, corners: &[Corner]) -> anyhow::Result<TableFile> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read op table {}", path.display()))?;
    let table: TableFile = toml::from_str(&text).map_err(|error| anyhow!("{}: {}", path.display(), error.message().trim()))?;
    if let Some(field) = op::not_finite(&toml::Value::try_from(&table)?, "") {
        bail!("{}: {field} is not a finite number", path.display());
    }
    for corner in corners {
        let found = table
            .corner
            .iter()
            .find(|table| table.name == corner.name)
            .ok_or_else(|| anyhow!("{}: no corner {}", path.display(), corner.name))?;
        if (found.vdd_v - corner.vdd).abs() > 1e-9 || (found.temperature_c - corner.temp).abs() > 1e-9 {
            bail!(
                "{}: corner {} is at {} V and {} C, and the limits put it at {} V and {} C",
                path.display(),
                corner.name,
                found.vdd_v,
                found.temperature_c,
                corner.vdd,
                corner.temp
            );
        }
        found.check().with_context(|| path.display().to_string())?;
    }
    Ok(table)
}

impl TableFile {
    pub fn corner(&self, name: &str) -> anyhow::Result<&CornerTable> {
        self.corner.iter().find(|corner| corner.name == name).ok_or_else(|| anyhow!("the op table has no corner {name}"))
    }

    /// A table without one of the search's Nx at a corner is refused before the search, since each
    /// candidate of that Nx would otherwise miss as if the device had left the table.
    pub fn check_nx(&self, nx: &[u32]) -> anyhow::Result<()> {
        for corner in &self.corner {
            for wanted in nx {
                corner.device(*wanted).context("run manvel op --table for the search space again")?;
            }
        }
        Ok(())
    }
}

// INTERPOLATION

/// One device of Nx `nx` at its collector current and terminal collector-emitter voltage, with the terminal
/// base-emitter voltage that the dc solution needs beside it.
#[derive(Debug, Clone, PartialEq)]
pub struct Sample {
    pub point: DevicePoint,
    pub terminal_vbe_v: f64,
}

/// Linear in VCE between the two columns that bracket it and in the logarithm of IC along each.
/// Quantities that are positive at both ends are interpolated in their logarithm, since most scale with
/// the current. A point outside the table is refused.
pub fn sample(device: &DeviceTable, ic_a: f64, vce_v: f64) -> anyhow::Result<Sample> {
    let (below, above, share) = columns_around(device, vce_v)?;
    let a = along(below, ic_a, device.nx)?;
    let b = along(above, ic_a, device.nx)?;
    let mix = |key: &str| {
        let index = QUANTITIES.iter().position(|quantity| *quantity == key).expect("a quantity of the table");
        blend(a[index], b[index], share)
    };

    let point = DevicePoint {
        name: format!("table nx={}", device.nx),
        role: Role::Input,
        side: Side::P,
        nx: device.nx,
        ic_a: mix("ic"),
        ib_a: mix("ib"),
        gm_s: mix("gm"),
        gpi_s: mix("gpi"),
        gx_s: mix("gx"),
        cbe_f: mix("cbe"),
        cbc_f: mix("cbc"),
        cbep_f: mix("cbep"),
        cbcp_f: mix("cbcp"),
        vbe_v: mix("vbe"),
        vbc_v: mix("vbc"),
        rise_k: mix("rise"),
        re_ohm: device.re_ohm,
        rbx_ohm: device.rbx_ohm,
        rbi_ohm: device.rbi_ohm,
        rcx_ohm: device.rcx_ohm,
        ikf_a: device.ikf_a,
        tf_s: device.tf_s,
        nf: device.nf,
        xre: device.xre,
        xrbx: device.xrbx,
        xrcx: device.xrcx,
        tnom_c: device.tnom_c,
    };
    Ok(Sample { point, terminal_vbe_v: mix("terminal_vbe") })
}

/// The base current and terminal base-emitter voltage alone, which each step of the dc solution needs, on
/// the same interpolation as `sample`.
pub fn bias(device: &DeviceTable, ic_a: f64, vce_v: f64) -> anyhow::Result<(f64, f64)> {
    let (below, above, share) = columns_around(device, vce_v)?;
    let pick = |column: &Column| -> anyhow::Result<(f64, f64)> {
        let (index, along_share) = bracket(column, ic_a, device.nx)?;
        let (base, vbe) = (column.series("ib"), column.series("terminal_vbe"));
        Ok((blend(base[index - 1], base[index], along_share), blend(vbe[index - 1], vbe[index], along_share)))
    };
    let (a, b) = (pick(below)?, pick(above)?);
    Ok((blend(a.0, b.0, share), blend(a.1, b.1, share)))
}

/// The two columns that bracket `vce_v` and the share of the way from the lower to the upper.
fn columns_around(device: &DeviceTable, vce_v: f64) -> anyhow::Result<(&Column, &Column, f64)> {
    let columns = &device.column;
    let (first, last) = (columns[0].vce_v, columns[columns.len() - 1].vce_v);
    if !(vce_v >= first - 1e-9 && vce_v <= last + 1e-9) {
        bail!("VCE {vce_v:.3} V of Nx = {} is outside the table's {first} to {last} V", device.nx);
    }
    let upper = columns.iter().position(|column| column.vce_v >= vce_v - 1e-12).unwrap_or(columns.len() - 1).max(1);
    let (below, above) = (&columns[upper - 1], &columns[upper]);
    Ok((below, above, ((vce_v - below.vce_v) / (above.vce_v - below.vce_v)).clamp(0.0, 1.0)))
}

fn blend(a: f64, b: f64, share: f64) -> f64 {
    if a > 0.0 && b > 0.0 {
        a * (b / a).powf(share)
    } else {
        a + share * (b - a)
    }
}

/// The index of the first point at or above `ic_a` in a column, at least 1, and the share of the way to it
/// from the point below in the logarithm of the current.
fn bracket(column: &Column, ic_a: f64, nx: u32) -> anyhow::Result<(usize, f64)> {
    let currents = column.series("ic");
    let (low, high) = (currents[0], currents[currents.len() - 1]);
    if !(ic_a >= low * (1.0 - 1e-9) && ic_a <= high * (1.0 + 1e-9)) {
        bail!(
            "IC {:.4} mA of Nx = {nx} at VCE {} V is outside the table's {:.4} to {:.4} mA",
            ic_a * 1e3,
            column.vce_v,
            low * 1e3,
            high * 1e3
        );
    }
    let upper = currents.iter().position(|&current| current >= ic_a).unwrap_or(currents.len() - 1).max(1);
    let share = ((ic_a / currents[upper - 1]).ln() / (currents[upper] / currents[upper - 1]).ln()).clamp(0.0, 1.0);
    Ok((upper, share))
}

/// The values of one column at `ic_a`, in the order of QUANTITIES.
fn along(column: &Column, ic_a: f64, nx: u32) -> anyhow::Result<[f64; 13]> {
    let (upper, share) = bracket(column, ic_a, nx)?;
    Ok(QUANTITIES.map(|key| {
        let series = column.series(key);
        blend(series[upper - 1], series[upper], share)
    }))
}

// RUN

/// Runs the table deck of one corner in `folder` and returns its table.
pub fn run(folder: &Path, header: &str, grid: &Grid, corner: &Corner, pdk_root: &Path) -> anyhow::Result<CornerTable> {
    op::ngspice(folder, "table", &deck(header, grid), "", pdk_root)?;
    let text = std::fs::read_to_string(folder.join("table.txt")).with_context(|| format!("ngspice wrote no table.txt in {}", folder.display()))?;
    collect(&values(&text)?, grid, corner)
}
