use crate::geometry::{Nm, Rect};

// DEVICE SPACING
// Bounding-box clearances that the kit's DRC asked for on bare PCell instances.

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum DeviceKind {
    Npn,
    Rppd,
    Ptap,
    Nmos,
}

impl DeviceKind {
    pub fn from_pcell(name: &str) -> Option<DeviceKind> {
        match name {
            "npn13G2" => Some(DeviceKind::Npn),
            "rppd" => Some(DeviceKind::Rppd),
            "ptap1" => Some(DeviceKind::Ptap),
            "nmos" => Some(DeviceKind::Nmos),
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
        // Act.b across the fingers and Gat.b along them, from make study-nmos-spacing. Abutment fails Cnt.b and
        // M1.b across the fingers, and along them it passes but joins the two devices' gates.
        (Nmos, Nmos) => Clearance { abut: false, min_nm: 210 },
        // npnG2.d.N_Activ across the fingers
        (Nmos, Npn) | (Npn, Nmos) => Clearance { abut: false, min_nm: 310 },
        // Sal.d across the fingers and pSD.j along them
        (Nmos, Rppd) | (Rppd, Nmos) => Clearance { abut: false, min_nm: 200 },
        // pSD.d and Act.b across the fingers and pSD.j along them
        (Nmos, Ptap) | (Ptap, Nmos) => Clearance { abut: false, min_nm: 180 },
    }
}

// METALS AND VIAS

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Via1,
    Metal2,
}

impl Layer {
    pub fn from_name(name: &str) -> Option<Layer> {
        match name {
            "Activ" => Some(Layer::Activ),
            "GatPoly" => Some(Layer::GatPoly),
            "Cont" => Some(Layer::Cont),
            "Metal1" => Some(Layer::Metal1),
            "Via1" => Some(Layer::Via1),
            "Metal2" => Some(Layer::Metal2),
            _ => None,
        }
    }

    pub fn gds(&self) -> i16 {
        match self {
            Layer::Activ => 1,
            Layer::GatPoly => 5,
            Layer::Cont => 6,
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
            Layer::Activ | Layer::GatPoly | Layer::Cont | Layer::Via1 => None,
        }
    }

    pub fn min_width_nm(&self) -> Nm {
        match self {
            Layer::Activ => 150,
            Layer::GatPoly => 130,
            Layer::Cont => CONT_SIZE,
            Layer::Metal1 => 160,
            Layer::Via1 => VIA1_SIZE,
            Layer::Metal2 => 200,
        }
    }

    /// The two layers that a cut joins where both cover it.
    pub fn joins(&self) -> Option<(Layer, Layer)> {
        match self {
            Layer::Cont => Some((Layer::GatPoly, Layer::Metal1)),
            Layer::Via1 => Some((Layer::Metal1, Layer::Metal2)),
            _ => None,
        }
    }

    /// Activ is drawn only inside device cells, where a view gives it as an outline, so it joins nothing.
    pub fn conducts(&self) -> bool {
        !matches!(self, Layer::Activ)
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

// GATE STRAP
// The recipe of the kit notes: a GatPoly strap past the end of the fingers, one Cont per finger, and Metal1 over
// the Conts kept 0.27 um clear of the source and drain stripes.

pub const CONT_SIZE: Nm = 160;
/// Cnt.d
pub const CONT_POLY_ENCLOSURE: Nm = 70;
/// M1.c1
pub const CONT_METAL1_ENDCAP: Nm = 50;
pub const STRAP_METAL1_CLEAR: Nm = 270;

/// Metal1 and Metal2 pads over one Via1 cut on a 0.16 um stripe. Both stay under 0.3 um, where the wider
/// spacing of M1.e would start.
pub const STRIPE_PAD: Nm = 290;

/// Pads sit about 1 um apart along a stripe whatever its current, so that every unit of a mirror has the same
/// low resistance to its strip. With only the pads that the current needs, the reference had two and each
/// unit one, and the extracted vga_dac mirrored 1.1 % low at code 0, against 0.3 % with a pad every 1 um.
pub const STRIPE_PAD_PITCH: Nm = 1000;

/// M1.b
pub const METAL1_SPACE: Nm = 180;

pub const GRID: Nm = 5;

/// Narrowest wire that carries `ma` on `layer`, on the 5 nm grid.
pub fn wire_width(layer: Layer, ma: f64) -> Nm {
    let per_um = layer.max_ma_per_um().expect("a via layer has no wire width");
    let width = ((ma / per_um) * 1000.0).ceil() as Nm;
    let width = width.max(layer.min_width_nm());
    snap_up(width)
}

/// The point of the 5 nm grid at or below `value`.
pub fn snap_down(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}

/// The next point of the 5 nm grid at or above `value`.
pub fn snap_up(value: Nm) -> Nm {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

/// Metal length that holds `count` Via1 cuts in a line, enclosure included.
pub fn via1_span(count: usize) -> Nm {
    count as Nm * (VIA1_SIZE + VIA1_SPACE) - VIA1_SPACE + 2 * VIA1_ENCLOSURE
}

/// The part of a region where Via1 cuts may sit, inside the enclosure.
pub fn via1_inner(region: &Rect) -> Rect {
    Rect::new(
        region.left + VIA1_ENCLOSURE,
        region.bottom + VIA1_ENCLOSURE,
        region.right - VIA1_ENCLOSURE,
        region.top - VIA1_ENCLOSURE,
    )
}

/// Columns and rows of Via1 cuts that fit in a region, at most three rows.
pub fn via1_grid(region: &Rect) -> (usize, usize) {
    let pitch = VIA1_SIZE + VIA1_SPACE;
    let fit = |length: Nm| -> usize {
        if length < VIA1_SIZE {
            0
        } else {
            ((length - VIA1_SIZE) / pitch + 1) as usize
        }
    };
    let inner = via1_inner(region);
    let columns = if region.width() < 2 * VIA1_ENCLOSURE { 0 } else { fit(inner.width()) };
    let rows = if region.height() < 2 * VIA1_ENCLOSURE { 0 } else { fit(inner.height()).min(VIA1_MAX_ROWS) };
    (columns, rows)
}

pub fn vias_for(ma: f64) -> usize {
    ((ma / VIA1_MAX_MA) - 1e-9).ceil().max(1.0) as usize
}
