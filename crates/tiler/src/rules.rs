use crate::geometry::Nm;

// DEVICE SPACING
// Bounding-box clearances that the kit's DRC asked for on bare PCell instances.

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum DeviceKind {
    Npn,
    Rppd,
    Ptap,
}

impl DeviceKind {
    pub fn from_pcell(name: &str) -> Option<DeviceKind> {
        match name {
            "npn13G2" => Some(DeviceKind::Npn),
            "rppd" => Some(DeviceKind::Rppd),
            "ptap1" => Some(DeviceKind::Ptap),
            _ => None,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Clearance {
    pub abut: bool,
    pub min_nm: Nm,
}

pub fn clearance(a: DeviceKind, b: DeviceKind) -> Clearance {
    use DeviceKind::*;
    match (a, b) {
        (Npn, Npn) => Clearance { abut: true, min_nm: 310 },
        (Npn, Rppd) | (Rppd, Npn) => Clearance { abut: false, min_nm: 310 },
        (Rppd, Rppd) => Clearance { abut: false, min_nm: 420 },
        // pSD.b below 0.31 um but not at abutment, from make study-tap-spacing
        (Ptap, Npn) | (Npn, Ptap) => Clearance { abut: true, min_nm: 310 },
        // EXTB.c below 0.31 um at the rppd's ends and pSD.b along its sides, from make study-tap-spacing
        (Ptap, Rppd) | (Rppd, Ptap) => Clearance { abut: false, min_nm: 310 },
        // not measured, since a cell has one tap, so the largest measured rule stands in
        (Ptap, Ptap) => Clearance { abut: false, min_nm: 420 },
    }
}

// METALS AND VIAS

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Metal1,
    Via1,
    Metal2,
}

impl Layer {
    pub fn from_name(name: &str) -> Option<Layer> {
        match name {
            "Metal1" => Some(Layer::Metal1),
            "Via1" => Some(Layer::Via1),
            "Metal2" => Some(Layer::Metal2),
            _ => None,
        }
    }

    pub fn gds(&self) -> i16 {
        match self {
            Layer::Metal1 => 8,
            Layer::Via1 => 19,
            Layer::Metal2 => 10,
        }
    }

    /// Wire current limit in mA per um of width (process specification, JMAXM1 and JMAXM2).
    pub fn max_ma_per_um(&self) -> Option<f64> {
        match self {
            Layer::Metal1 => Some(1.0),
            Layer::Metal2 => Some(2.0),
            Layer::Via1 => None,
        }
    }

    pub fn min_width_nm(&self) -> Nm {
        match self {
            Layer::Metal1 => 160,
            Layer::Via1 => VIA1_SIZE,
            Layer::Metal2 => 200,
        }
    }
}

pub const DRAWING: i16 = 0;
pub const PIN: i16 = 2;
pub const TEXT: i16 = 25;

pub const VIA1_SIZE: Nm = 190;
pub const VIA1_SPACE: Nm = 220;
/// Rows of more than three need the wider array space (V1.b1), so arrays stay at three rows.
pub const VIA1_MAX_ROWS: usize = 3;
/// Endcap enclosure on every side, which covers both V1.c1 and M2.c1.
pub const VIA1_ENCLOSURE: Nm = 50;
pub const VIA1_MAX_MA: f64 = 0.4;

pub const GRID: Nm = 5;

/// Narrowest wire that carries `ma` on `layer`, on the 5 nm grid.
pub fn wire_width(layer: Layer, ma: f64) -> Nm {
    let per_um = layer.max_ma_per_um().expect("a via layer has no wire width");
    let width = ((ma / per_um) * 1000.0).ceil() as Nm;
    let width = width.max(layer.min_width_nm());
    snap_up(width)
}

/// The next point of the 5 nm grid at or above `value`.
pub fn snap_up(value: Nm) -> Nm {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

/// Metal length that holds `count` Via1 cuts in a line, enclosure included.
pub fn via1_span(count: usize) -> Nm {
    count as Nm * (VIA1_SIZE + VIA1_SPACE) - VIA1_SPACE + 2 * VIA1_ENCLOSURE
}

pub fn vias_for(ma: f64) -> usize {
    ((ma / VIA1_MAX_MA) - 1e-9).ceil().max(1.0) as usize
}
