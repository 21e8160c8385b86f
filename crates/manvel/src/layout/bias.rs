use std::path::Path;

use anyhow::{anyhow, bail, Result};
use tiler::{DeviceKind, DeviceView, Layer, Nm, Orientation, Point, Rect, Tile};

use super::core::BETA_FLOOR;
use super::{find, metal_under, mirror_since, side_ma, view_name};
use crate::kit;
use crate::netlist::BIAS_CELL;
use crate::record::{Record, Resistor, VDD_V};

/// Floating resistors and their pads keep M1.f of a wide plate, with a margin, from the VSS strip.
const STRIP_CLEARANCE: Nm = 600;

/// The lines of vga_core that the bias networks meet, in the core's own coordinates, which vga keeps.
#[derive(Debug, Clone, Copy)]
pub struct Frame {
    /// The top of the supply plate.
    pub top: Nm,
    /// The top of the VSS bar that vga draws under the core, level with the core's tap pad.
    pub bottom: Nm,
    /// The furthest right that an rppd may reach left of the core, clear of every device of the core by the
    /// kit's spacing for its kind, which for Re is the wider spacing of two rppd.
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
            .map(|instance| core.bbox_of(instance).left - tiler::clearance(DeviceKind::Rppd, core.views[instance.view].kind).min_nm)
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
            base_ma: side_ma(record) / BETA_FLOOR,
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
/// side 1. Each side stands in six columns of vertical rppd, one resistor a column, from the core outward: RIB,
/// RIT, RCT A, RCT B, RCB A and RCB B. A Metal1 strip at the top takes VDD to RIT and RCT A, and one at the
/// bottom takes VSS from RIB and RCB B. The others float, and each joint of a chain is a Metal1 jog in the gap
/// between two columns, so that any lengths that fit in the height of the core draw. RCT B ends in the band of
/// the core's cascode base strip, where vga meets it, and RIB ends below that band. Every wire is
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
    let column_right = |column: Nm| frame.inner - column * (width + gap);
    let place = |tile: &mut Tile, name: &str, view: usize, column: Nm, terminal: &str, bottom: Nm| -> Result<usize> {
        let x = column_right(column) - tile.views[view].bbox.right;
        let y = bottom - tile.views[view].terminals[terminal].rect.bottom;
        let left = tile.place(&name.replace('#', "1"), view, Point::new(x, y), Orientation::R0)?;
        tile.place(&name.replace('#', "2"), view, Point::new(-x, y), Orientation::MirrorY)?;
        Ok(left)
    };
    let start = tile.shapes.len();

    // SUPPLY AND GROUND ENDS
    // RIT and RCT A hang from the VDD strip, whose depth the side's whole supply current sets, and RIB and RCB B
    // stand in the VSS strip, which reaches the top of the bar that vga draws under the core.
    let supply_depth = tiler::wire_width(Layer::Metal1, currents.supply_ma());
    let top_ends = frame.top - supply_depth;
    let ground_depth = tiler::wire_width(Layer::Metal1, currents.ground_ma());
    let ground_ends = frame.bottom - ground_depth;
    let rib = place(&mut tile, "RIB#", input_bottom, 0, "A", ground_ends)?;
    let rit = place(&mut tile, "RIT#", input_top, 1, "B", top_ends)?;
    let rct_a = place(&mut tile, "RCT#A", cascode_top, 2, "B", top_ends)?;
    let rcb_b = place(&mut tile, "RCB#B", cascode_bottom, 5, "A", ground_ends)?;
    let vdd = Rect::new(tile.terminal(rct_a, "B")?.rect.left, top_ends, tile.terminal(rit, "B")?.rect.right, frame.top);
    tile.wire(Layer::Metal1, vdd, vdd.height(), currents.supply_ma())?;
    let ground_end = tile.terminal(rib, "A")?.rect;
    let vss = Rect::new(tile.terminal(rcb_b, "A")?.rect.left, ground_ends, ground_end.right, ground_end.top.max(frame.bottom));
    tile.wire(Layer::Metal1, vss, vss.height(), currents.ground_ma())?;

    // FLOATING SEGMENTS
    // The A end of RCT B sits in the middle of the band of the cascode base strip, and its pad fills the band.
    // RCB A ends level with it where it then clears the VSS strip, and otherwise stands just above the strip.
    let band = frame.cascode;
    let end_height = tile.views[cascode_top].terminals["A"].rect.height();
    let rct_b = place(&mut tile, "RCT#B", cascode_top, 3, "A", band.center().y - end_height / 2)?;
    let lowest = vss.top + STRIP_CLEARANCE - tile.views[cascode_bottom].bbox.bottom + tile.views[cascode_bottom].terminals["A"].rect.bottom;
    let level = tile.terminal(rct_b, "A")?.rect.bottom - tile.views[cascode_bottom].terminals["B"].rect.bottom
        + tile.views[cascode_bottom].terminals["A"].rect.bottom;
    let rcb_a = place(&mut tile, "RCB#A", cascode_bottom, 4, "A", level.max(lowest))?;

    // FIT
    for (index, name) in [(rit, "RIT"), (rct_a, "RCT A"), (rct_b, "RCT B"), (rcb_a, "RCB A")] {
        let bbox = tile.bbox_of(&tile.instances[index]);
        if bbox.bottom < vss.top + STRIP_CLEARANCE || bbox.top > frame.top {
            bail!(
                "{BIAS_CELL}: {name} at {bbox} does not fit between the VSS strip at {:.3} um and the top of the core at {:.3} um",
                tiler::um(vss.top),
                tiler::um(frame.top)
            );
        }
    }
    // vga takes the input joint to the input strip in column 0 and the cascode joint across it at the band.
    let joint_end = tile.terminal(rib, "B")?.rect;
    if joint_end.top + STRIP_CLEARANCE > band.bottom {
        bail!("{BIAS_CELL}: RIB ends at {joint_end}, in the way of the cascode base band {band}");
    }

    // JOINTS
    let jog = |tile: &mut Tile, column: Nm, ends: [(usize, &str); 2], ma: f64| -> Result<()> {
        let jog_width = tiler::wire_width(Layer::Metal1, ma);
        let centre = (column_right(column + 1) + column_right(column) - width) / 2;
        let left = tiler::rules::snap_down(centre - jog_width / 2);
        let mut pads = Vec::new();
        for (index, terminal) in ends {
            let end = tile.terminal(index, terminal)?.rect;
            let depth = tiler::wire_width(Layer::Metal1, ma).max(end.height());
            let (bottom, top) = if terminal == "A" { (end.top - depth, end.top) } else { (end.bottom, end.bottom + depth) };
            let pad = Rect::new(end.left.min(left), bottom, end.right.max(left + jog_width), top);
            tile.wire(Layer::Metal1, pad, pad.height(), ma)?;
            pads.push(pad);
        }
        let run = Rect::new(left, pads[0].bottom.min(pads[1].bottom), left + jog_width, pads[0].top.max(pads[1].top));
        tile.wire(Layer::Metal1, run, run.width(), ma)
    };
    jog(&mut tile, 0, [(rit, "A"), (rib, "B")], currents.input_top_ma())?;
    jog(&mut tile, 2, [(rct_a, "A"), (rct_b, "B")], currents.cascode_top_ma())?;
    jog(&mut tile, 3, [(rct_b, "A"), (rcb_a, "B")], currents.cascode_top_ma())?;
    jog(&mut tile, 4, [(rcb_a, "A"), (rcb_b, "B")], currents.cascode_ma)?;

    // The input joint's pad over RIB and the cascode joint's pad over RCT B, where vga meets them
    let input_end = tile.terminal(rib, "B")?.rect;
    let input_depth = tiler::wire_width(Layer::Metal1, currents.input_top_ma()).max(input_end.height());
    let inp = Rect::new(input_end.left, input_end.bottom, input_end.right, input_end.bottom + input_depth);
    tile.wire(Layer::Metal1, inp, inp.height(), currents.input_top_ma())?;
    let cascode_end = tile.terminal(rct_b, "A")?.rect;
    let vcas = Rect::new(cascode_end.left, band.bottom.min(cascode_end.bottom), cascode_end.right, band.top.max(cascode_end.top));
    tile.wire(Layer::Metal1, vcas, vcas.width(), currents.cascode_top_ma())?;

    // SIDE 2
    mirror_since(&mut tile, start);

    // PORTS
    for (port, rect) in [("VDD", vdd), ("VSS", vss), ("VCAS", vcas), ("INP", inp)] {
        tile.port(Layer::Metal1, port, rect);
        tile.port(Layer::Metal1, if port == "INP" { "INN" } else { port }, rect.mirror_y());
    }
    Ok(tile)
}
