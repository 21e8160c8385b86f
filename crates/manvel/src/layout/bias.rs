use std::path::Path;

use anyhow::{anyhow, bail, Result};
use tiler::{DeviceKind, DeviceView, Layer, Nm, Orientation, Point, Rect, Tile};

use super::core::BETA_FLOOR;
use super::{find, metal_under, mirror_since, view_name};
use crate::kit;
use crate::netlist::BIAS_CELL;
use crate::record::{Record, Resistor, SIDE_MAX_MA, VDD_V};

/// The lines of vga_core that the bias networks meet, in the core's own coordinates, which vga keeps.
#[derive(Debug, Clone, Copy)]
pub struct Frame {
    /// The top of the supply plate.
    pub top: Nm,
    /// The top of the VSS bar that vga draws under the core, level with the core's tap pad.
    pub bottom: Nm,
    /// The left edge of the core's devices.
    pub inner: Nm,
    /// The base strips of Q1 and of the cascodes.
    pub input: Rect,
    pub cascode: Rect,
}

impl Frame {
    pub fn of(core: &Tile) -> Result<Frame> {
        let label = |text: &str| find(&core.labels, text, &core.name);
        let inner = core
            .instances
            .iter()
            .map(|instance| core.bbox_of(instance).left)
            .min()
            .ok_or_else(|| anyhow!("{} places no devices", core.name))?;
        Ok(Frame {
            top: metal_under(core, label("VDD")?)?.top,
            bottom: metal_under(core, label("VSS")?)?.top,
            inner,
            input: metal_under(core, label("INP")?)?,
            cascode: metal_under(core, label("VCAS")?)?,
        })
    }
}

/// The currents of one side at the fast corner, with the rppd at its lowest and each base at the core's beta
/// floor. An input divider feeds the bases of its side of the input pair, and a cascode half feeds half the
/// cascode bases, which is one side's worth.
#[derive(Debug, Clone, Copy)]
pub struct Currents {
    pub input_ma: f64,
    pub cascode_ma: f64,
    pub base_ma: f64,
}

impl Currents {
    pub fn new(record: &Record) -> Currents {
        let bias = &record.bias;
        let lowest = |resistor: Resistor| kit::rppd_ohm(resistor.w_um, resistor.l_um) * (1.0 - kit::RPPD_SPREAD);
        let input_ohm = lowest(bias.input_top()) + lowest(bias.input_bottom());
        let cascode_ohm = 2.0 * (lowest(bias.cascode_top()) + lowest(bias.cascode_bottom()));
        Currents {
            input_ma: VDD_V / input_ohm * 1000.0,
            cascode_ma: VDD_V / cascode_ohm * 1000.0,
            base_ma: SIDE_MAX_MA / BETA_FLOOR,
        }
    }

    /// RIT and its end of the input joint.
    pub fn input_top_ma(&self) -> f64 {
        self.input_ma + self.base_ma
    }

    /// The top segments and the cascode joint.
    pub fn cascode_top_ma(&self) -> f64 {
        self.cascode_ma + self.base_ma
    }

    /// VDD into one side.
    pub fn supply_ma(&self) -> f64 {
        self.input_top_ma() + self.cascode_top_ma()
    }

    /// VSS out of one side. The base currents leave through the tail.
    pub fn ground_ma(&self) -> f64 {
        self.input_ma + self.cascode_ma
    }
}

/// Draws vga_bias on its own, around a core drawn at the origin as vga places it.
pub fn draw(record: &Record, cells: &Path) -> Result<Tile> {
    let core = super::core::draw(record, cells)?;
    beside(record, cells, &Frame::of(&core)?)
}

/// Draws the two sides of vga_bias in the free space left and right of the core, side 2 the mirror image of
/// side 1. Each side stands in four columns of vertical rppd from the core outward: RIB, RIT, the cascode chain
/// (RCT A over RCT B over RCB A) and RCB B. The input joint sits where RIT ends above RIB, the cascode joint
/// between RCT B and RCB A, and a Metal1 strip at the top and one at the bottom take VDD and VSS. Every wire is
/// sized for its current at the fast corner.
pub fn beside(record: &Record, cells: &Path, frame: &Frame) -> Result<Tile> {
    let bias = &record.bias;
    let currents = Currents::new(record);
    let mut tile = Tile::new(BIAS_CELL);

    // VIEWS
    let mut view = |resistor: Resistor| -> Result<usize> {
        let name = view_name("rppd", &[("w", resistor.w_um), ("l", resistor.l_um)]);
        Ok(tile.add_view(DeviceView::load(cells, &name)?))
    };
    let cascode_top = view(bias.cascode_top())?;
    let cascode_bottom = view(bias.cascode_bottom())?;
    let input_top = view(bias.input_top())?;
    let input_bottom = view(bias.input_bottom())?;

    // COLUMNS
    let width = [cascode_top, cascode_bottom, input_top, input_bottom]
        .iter()
        .map(|&view| tile.views[view].bbox.width())
        .max()
        .unwrap_or(0);
    let gap = tiler::clearance(DeviceKind::Rppd, DeviceKind::Rppd).min_nm;
    let column_right = |column: Nm| frame.inner - tiler::clearance(DeviceKind::Rppd, DeviceKind::Npn).min_nm - column * (width + gap);
    let place = |tile: &mut Tile, name: &str, view: usize, column: Nm, anchor: Anchor| -> Result<usize> {
        let x = column_right(column) - tile.views[view].bbox.right;
        let y = match anchor {
            Anchor::End(terminal, bottom) => bottom - tile.views[view].terminals[terminal].rect.bottom,
            Anchor::Under(above) => tile.bbox_of(&tile.instances[above]).bottom - gap - tile.views[view].bbox.top,
        };
        let left = tile.place(&name.replace('#', "1"), view, Point::new(x, y), Orientation::R0)?;
        tile.place(&name.replace('#', "2"), view, Point::new(-x, y), Orientation::MirrorY)?;
        Ok(left)
    };

    // DEVICES
    // RIT and RCT A hang from the VDD strip, whose depth the side's whole supply current sets.
    let supply_depth = tiler::wire_width(Layer::Metal1, currents.supply_ma());
    let top_ends = frame.top - supply_depth;
    let rit = place(&mut tile, "RIT#", input_top, 1, Anchor::End("B", top_ends))?;
    let rct_a = place(&mut tile, "RCT#A", cascode_top, 2, Anchor::End("B", top_ends))?;
    let rct_b = place(&mut tile, "RCT#B", cascode_top, 2, Anchor::Under(rct_a))?;
    let rcb_a = place(&mut tile, "RCB#A", cascode_bottom, 2, Anchor::Under(rct_b))?;

    // RIB meets the lower end of RIT at one height, which takes its lower end down into the VSS bar of vga.
    let input_end = tile.terminal(rit, "A")?.rect;
    let rib = place(&mut tile, "RIB#", input_bottom, 0, Anchor::End("B", input_end.bottom))?;
    let ground_end = tile.terminal(rib, "A")?.rect;
    let rcb_b = place(&mut tile, "RCB#B", cascode_bottom, 3, Anchor::End("A", ground_end.bottom))?;
    let start = tile.shapes.len();

    // SUPPLY AND GROUND
    let vdd = Rect::new(tile.terminal(rct_a, "B")?.rect.left, top_ends, tile.terminal(rit, "B")?.rect.right, frame.top);
    tile.wire(Layer::Metal1, vdd, vdd.height(), currents.supply_ma())?;
    // The strip reaches the top of the bar, so that the bar of vga overlaps it.
    let ground_depth = tiler::wire_width(Layer::Metal1, currents.ground_ma());
    let vss = Rect::new(
        tile.terminal(rcb_b, "A")?.rect.left,
        ground_end.bottom.min(frame.bottom - ground_depth),
        ground_end.right,
        ground_end.top.max(frame.bottom),
    );
    tile.wire(Layer::Metal1, vss, vss.height(), currents.ground_ma())?;
    let chain_end = tile.terminal(rcb_a, "A")?.rect;
    if chain_end.bottom - tiler::rules::METAL1_SPACE < vss.top {
        bail!("{BIAS_CELL}: the cascode chain ends at {chain_end}, on the VSS strip {vss}");
    }

    // INPUT JOINT
    let upper_end = tile.terminal(rib, "B")?.rect;
    let input_depth = tiler::wire_width(Layer::Metal1, currents.input_top_ma()).max(input_end.height());
    let inp = Rect::new(input_end.left, input_end.top - input_depth, upper_end.right, input_end.top);
    tile.wire(Layer::Metal1, inp, inp.height(), currents.input_top_ma())?;

    // CASCODE CHAIN
    let ct_lower = tile.terminal(rct_b, "B")?.rect;
    let ct_upper = tile.terminal(rct_a, "A")?.rect;
    let ct = Rect::new(ct_lower.left, ct_lower.bottom, ct_upper.right, ct_upper.top);
    tile.wire(Layer::Metal1, ct, ct.width(), currents.cascode_top_ma())?;
    let vcas_lower = tile.terminal(rcb_a, "B")?.rect;
    let vcas_upper = tile.terminal(rct_b, "A")?.rect;
    let vcas = Rect::new(vcas_lower.left, vcas_lower.bottom, vcas_upper.right, vcas_upper.top);
    tile.wire(Layer::Metal1, vcas, vcas.width(), currents.cascode_top_ma())?;

    // RCB A ends at the foot of the chain and RCB B at the head of its column, so a Metal1 jog in the gap between
    // the two columns joins them at CB.
    let cascode_ma = currents.cascode_ma;
    let outer_end = tile.terminal(rcb_b, "B")?.rect;
    let jog_width = tiler::wire_width(Layer::Metal1, cascode_ma);
    let jog_left = tiler::rules::snap_down((column_right(3) + column_right(2) - width) / 2 - jog_width / 2);
    let jog = Rect::new(jog_left, chain_end.bottom, jog_left + jog_width, outer_end.top);
    tile.wire(Layer::Metal1, jog, jog.width(), cascode_ma)?;
    let inner_stub = Rect::new(jog.left, chain_end.bottom, chain_end.right, chain_end.top);
    tile.wire(Layer::Metal1, inner_stub, inner_stub.height(), cascode_ma)?;
    let outer_stub = Rect::new(outer_end.left, outer_end.bottom, jog.right, outer_end.top);
    tile.wire(Layer::Metal1, outer_stub, outer_stub.height(), cascode_ma)?;

    // SIDE 2
    mirror_since(&mut tile, start);

    // PORTS
    for (port, rect) in [("VDD", vdd), ("VSS", vss), ("VCAS", vcas), ("INP", inp)] {
        tile.port(Layer::Metal1, port, rect);
        tile.port(Layer::Metal1, if port == "INP" { "INN" } else { port }, rect.mirror_y());
    }
    Ok(tile)
}

/// Where a resistor of a column goes: one of its terminals with its lower edge at a height, or the gap below
/// another resistor.
enum Anchor {
    End(&'static str, Nm),
    Under(usize),
}
