mod compose;
pub mod geometry;
pub mod mos;
pub mod nets;
pub mod rules;

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use gds21::{
    GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};
use serde::Deserialize;

pub use geometry::{nm, um, Nm, Orientation, Point, Rect, Transform};
pub use mos::{stripe_max_ma, stripe_pad_count, stripe_peak_ma, Fingers, Side, Stripe};
pub use nets::{Member, Nets, Piece};
pub use rules::{clearance, via1_span, vias_for, wire_width, Clearance, DeviceKind, Layer, VIA1_MAX_ROWS};

// DEVICE VIEWS

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ViewFile {
    name: String,
    pcell: String,
    #[allow(dead_code)]
    params: BTreeMap<String, String>,
    dbu_nm: i64,
    bbox: [Nm; 4],
    terminals: BTreeMap<String, TerminalFile>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct TerminalFile {
    layer: String,
    #[serde(rename = "box")]
    rect: [Nm; 4],
}

#[derive(Debug, Clone)]
pub struct Terminal {
    pub layer: Layer,
    pub rect: Rect,
}

/// One device cell written by pcells/devices.py: its GDS and the bounding box and pins beside it.
#[derive(Debug, Clone)]
pub struct DeviceView {
    pub name: String,
    pub kind: DeviceKind,
    pub bbox: Rect,
    pub terminals: BTreeMap<String, Terminal>,
    pub gds: Option<GdsStruct>,
}

impl DeviceView {
    pub fn load(folder: &Path, name: &str) -> Result<DeviceView> {
        let json_path = folder.join(format!("{name}.json"));
        let gds_path = folder.join(format!("{name}.gds"));
        let text = std::fs::read_to_string(&json_path)
            .with_context(|| format!("{}: cannot read the device view", json_path.display()))?;
        let file: ViewFile = serde_json::from_str(&text)
            .map_err(|error| anyhow!("{}:{}: {error}", json_path.display(), error.line()))?;
        if file.name != name {
            bail!("{}: names cell {}, expected {name}", json_path.display(), file.name);
        }
        if file.dbu_nm != 1 {
            bail!("{}: database unit {} nm, expected 1 nm", json_path.display(), file.dbu_nm);
        }
        let kind = DeviceKind::from_pcell(&file.pcell)
            .ok_or_else(|| anyhow!("{}: unknown PCell {}", json_path.display(), file.pcell))?;
        let mut terminals = BTreeMap::new();
        for (terminal, entry) in file.terminals {
            let layer = Layer::from_name(&entry.layer).ok_or_else(|| {
                anyhow!("{}: terminal {terminal} on unknown layer {}", json_path.display(), entry.layer)
            })?;
            terminals.insert(terminal, Terminal { layer, rect: Rect::from_list(entry.rect) });
        }

        let library = GdsLibrary::open(&gds_path)
            .map_err(|error| anyhow!("{}: cannot read GDS: {error:?}", gds_path.display()))?;
        let db_unit = library.units.db_unit();
        if (db_unit - 1e-9).abs() > 1e-15 {
            bail!("{}: database unit {db_unit} m, expected 1e-9 m", gds_path.display());
        }
        if library.structs.len() != 1 {
            bail!("{}: {} cells, expected one flat device cell", gds_path.display(), library.structs.len());
        }
        let gds = library.structs.into_iter().next();
        if gds.as_ref().map(|cell| cell.name.as_str()) != Some(name) {
            bail!("{}: the cell is not named {name}", gds_path.display());
        }
        Ok(DeviceView { name: name.to_string(), kind, bbox: Rect::from_list(file.bbox), terminals, gds })
    }

    /// The bounding boxes of the boundaries that the device's GDS draws on one layer and datatype.
    pub fn drawn(&self, layer: i16, datatype: i16) -> Vec<Rect> {
        let Some(cell) = &self.gds else { return Vec::new() };
        cell.elems
            .iter()
            .filter_map(|element| match element {
                GdsElement::GdsBoundary(boundary) if boundary.layer == layer && boundary.datatype == datatype => {
                    let xs = boundary.xy.iter().map(|point| point.x as Nm);
                    let ys = boundary.xy.iter().map(|point| point.y as Nm);
                    Some(Rect::new(xs.clone().min()?, ys.clone().min()?, xs.max()?, ys.max()?))
                }
                _ => None,
            })
            .collect()
    }

    /// A view with no GDS behind it, for placement studies and tests.
    pub fn outline(name: &str, kind: DeviceKind, bbox: Rect) -> DeviceView {
        DeviceView { name: name.to_string(), kind, bbox, terminals: BTreeMap::new(), gds: None }
    }
}

// PLACEMENT

#[derive(Debug, Clone)]
pub struct Instance {
    pub name: String,
    pub view: usize,
    pub transform: Transform,
}

#[derive(Debug, Clone)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub rect: Rect,
    pub pin: bool,
}

#[derive(Debug, Default)]
pub struct Tile {
    pub name: String,
    pub views: Vec<DeviceView>,
    pub instances: Vec<Instance>,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
}

impl Tile {
    pub fn new(name: &str) -> Tile {
        Tile { name: name.to_string(), ..Default::default() }
    }

    pub fn add_view(&mut self, view: DeviceView) -> usize {
        if let Some(index) = self.views.iter().position(|known| known.name == view.name) {
            return index;
        }
        self.views.push(view);
        self.views.len() - 1
    }

    pub fn bbox_of(&self, instance: &Instance) -> Rect {
        instance.transform.apply(&self.views[instance.view].bbox)
    }

    /// Places a device, refusing any clearance to an earlier device that the kit's DRC rejects.
    pub fn place(&mut self, name: &str, view: usize, origin: Point, orientation: Orientation) -> Result<usize> {
        if self.instances.iter().any(|instance| instance.name == name) {
            bail!("{}: instance {name} placed twice", self.name);
        }
        let instance = Instance { name: name.to_string(), view, transform: Transform { origin, orientation } };
        let bbox = self.bbox_of(&instance);
        let kind = self.views[view].kind;
        for other in &self.instances {
            let other_box = self.bbox_of(other);
            let rule = clearance(kind, self.views[other.view].kind);
            let gap = bbox.gap(&other_box);
            let legal = gap >= rule.min_nm || (rule.abut && gap == 0 && touches_along_edge(&bbox, &other_box));
            if !legal {
                bail!(
                    "{}: {name} at {bbox} is {:.3} um from {} at {other_box}, needs {}{:.3} um",
                    self.name,
                    um(gap),
                    other.name,
                    if rule.abut { "abutment or " } else { "" },
                    um(rule.min_nm)
                );
            }
        }
        self.instances.push(instance);
        Ok(self.instances.len() - 1)
    }

    pub fn terminal(&self, instance: usize, terminal: &str) -> Result<Terminal> {
        let instance = &self.instances[instance];
        let view = &self.views[instance.view];
        let found = view
            .terminals
            .get(terminal)
            .ok_or_else(|| anyhow!("{}: {} has no terminal {terminal}", self.name, view.name))?;
        Ok(Terminal { layer: found.layer, rect: instance.transform.apply(&found.rect) })
    }

    // WIRES

    pub fn rect(&mut self, layer: Layer, rect: Rect) -> Result<()> {
        let narrow = rect.width().min(rect.height());
        if narrow < layer.min_width_nm() {
            bail!("{}: {layer:?} shape {rect} is narrower than {:.3} um", self.name, um(layer.min_width_nm()));
        }
        self.shapes.push((layer, rect));
        Ok(())
    }

    /// A wire whose width across the current flow carries `ma`.
    pub fn wire(&mut self, layer: Layer, rect: Rect, across: Nm, ma: f64) -> Result<()> {
        let need = wire_width(layer, ma);
        if across < need {
            bail!(
                "{}: {layer:?} wire {rect} is {:.3} um wide for {ma:.2} mA, needs {:.3} um",
                self.name,
                um(across),
                um(need)
            );
        }
        self.rect(layer, rect)
    }

    /// Fills `region` with Via1 cuts at the enclosure the kit asks for, and fails when fewer than the
    /// current needs will fit.
    pub fn via1_array(&mut self, region: Rect, ma: f64) -> Result<usize> {
        if region.width() < 2 * rules::VIA1_ENCLOSURE || region.height() < 2 * rules::VIA1_ENCLOSURE {
            bail!("{}: via region {region} is too small", self.name);
        }
        let inner = rules::via1_inner(&region);
        let pitch = rules::VIA1_SIZE + rules::VIA1_SPACE;
        let (columns, rows) = rules::via1_grid(&region);
        let need = vias_for(ma);
        if columns * rows < need {
            bail!(
                "{}: via region {region} holds {} Via1 cuts, {ma:.2} mA needs {need}",
                self.name,
                columns * rows
            );
        }
        let used_width = columns as Nm * pitch - rules::VIA1_SPACE;
        let used_height = rows as Nm * pitch - rules::VIA1_SPACE;
        let left = rules::snap_down(inner.left + (inner.width() - used_width) / 2);
        let bottom = rules::snap_down(inner.bottom + (inner.height() - used_height) / 2);
        for row in 0..rows {
            for column in 0..columns {
                let x = left + column as Nm * pitch;
                let y = bottom + row as Nm * pitch;
                self.shapes.push((Layer::Via1, Rect::new(x, y, x + rules::VIA1_SIZE, y + rules::VIA1_SIZE)));
            }
        }
        Ok(columns * rows)
    }

    // LABELS

    /// A port: text on the pin-text purpose over drawn metal, with a pin box on the same layer.
    pub fn port(&mut self, layer: Layer, text: &str, rect: Rect) {
        self.labels.push(Label { layer, text: text.to_string(), rect, pin: true });
    }

    /// An inner net named in the top cell so that benches can probe it, with no pin box.
    pub fn net_label(&mut self, layer: Layer, text: &str, rect: Rect) {
        self.labels.push(Label { layer, text: text.to_string(), rect, pin: false });
    }

    /// The spans of x between `left` and `right` that keep `gap` from every shape and device terminal of
    /// `layer` that comes within `gap` of the band from `bottom` to `top`, from left to right.
    pub fn free_spans(&self, layer: Layer, bottom: Nm, top: Nm, left: Nm, right: Nm, gap: Nm) -> Vec<(Nm, Nm)> {
        let shapes = self.shapes.iter().filter(|(on, _)| *on == layer).map(|(_, rect)| *rect);
        let terminals = self.instances.iter().flat_map(|instance| {
            self.views[instance.view]
                .terminals
                .values()
                .filter(|terminal| terminal.layer == layer)
                .map(|terminal| instance.transform.apply(&terminal.rect))
        });
        let mut blocked: Vec<(Nm, Nm)> = shapes
            .chain(terminals)
            .filter(|rect| rect.bottom < top + gap && rect.top > bottom - gap)
            .map(|rect| (rect.left - gap, rect.right + gap))
            .collect();
        blocked.sort();

        let mut free = Vec::new();
        let mut from = left;
        for (start, end) in blocked {
            if start > from {
                free.push((from, start.min(right)));
            }
            from = from.max(end);
            if from >= right {
                break;
            }
        }
        if from < right {
            free.push((from, right));
        }
        free.retain(|(start, end)| end > start);
        free
    }

    pub fn bbox(&self) -> Option<Rect> {
        let devices = self.instances.iter().map(|instance| self.bbox_of(instance));
        let shapes = self.shapes.iter().map(|(_, rect)| *rect);
        devices.chain(shapes).reduce(|a, b| a.union(&b))
    }

    // GDS

    pub fn to_gds(&self) -> Result<GdsLibrary> {
        let mut library = GdsLibrary::new(&self.name);
        library.units = GdsUnits::new(1e-3, 1e-9);
        for (index, view) in self.views.iter().enumerate() {
            if !self.instances.iter().any(|instance| instance.view == index) {
                continue;
            }
            let cell = view
                .gds
                .clone()
                .ok_or_else(|| anyhow!("{}: {} has no GDS", self.name, view.name))?;
            library.structs.push(cell);
        }

        let mut top = GdsStruct::new(&self.name);
        for instance in &self.instances {
            let strans = match instance.transform.orientation {
                Orientation::R0 => None,
                // reflect about x, then turn by 180 degrees: a mirror about the y axis
                Orientation::MirrorY => Some(GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() }),
            };
            top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: self.views[instance.view].name.clone(),
                xy: point(instance.transform.origin.x, instance.transform.origin.y)?,
                strans,
                ..Default::default()
            }));
        }
        for (layer, rect) in &self.shapes {
            top.elems.push(boundary(layer.gds(), rules::DRAWING, rect)?);
        }
        for label in &self.labels {
            if label.pin {
                top.elems.push(boundary(label.layer.gds(), rules::PIN, &label.rect)?);
            }
            let center = label.rect.center();
            top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: label.layer.gds(),
                texttype: rules::TEXT,
                xy: point(center.x, center.y)?,
                ..Default::default()
            }));
        }
        library.structs.push(top);

        // a fixed stamp keeps two builds of one record byte for byte equal
        library.set_all_dates(&[1970, 1, 1, 0, 0, 0]);
        Ok(library)
    }

    pub fn write_gds(&self, path: &Path) -> Result<()> {
        if let Some(folder) = path.parent() {
            std::fs::create_dir_all(folder).with_context(|| format!("{}: cannot create", folder.display()))?;
        }
        self.to_gds()?
            .save(path)
            .map_err(|error| anyhow!("{}: cannot write GDS: {error:?}", path.display()))
    }
}

fn touches_along_edge(a: &Rect, b: &Rect) -> bool {
    let x_touch = a.right == b.left || b.right == a.left;
    let y_touch = a.top == b.bottom || b.top == a.bottom;
    let x_overlap = a.left < b.right && b.left < a.right;
    let y_overlap = a.bottom < b.top && b.bottom < a.top;
    (x_touch && y_overlap) || (y_touch && x_overlap)
}


fn point(x: Nm, y: Nm) -> Result<GdsPoint> {
    let x = i32::try_from(x).map_err(|_| anyhow!("coordinate {x} nm out of GDS range"))?;
    let y = i32::try_from(y).map_err(|_| anyhow!("coordinate {y} nm out of GDS range"))?;
    Ok(GdsPoint::new(x, y))
}

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> Result<GdsElement> {
    let corners = [
        (rect.left, rect.bottom),
        (rect.right, rect.bottom),
        (rect.right, rect.top),
        (rect.left, rect.top),
        (rect.left, rect.bottom),
    ];
    let xy = corners.iter().map(|&(x, y)| point(x, y)).collect::<Result<Vec<_>>>()?;
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }))
}
