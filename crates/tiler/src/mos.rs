use anyhow::{anyhow, bail, Result};

use crate::geometry::{um, Nm, Rect};
use crate::rules::{self, Layer};
use crate::Tile;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Above,
    Below,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Stripe {
    Source,
    Drain,
}

/// The fingers of one placed nmos, each list from left to right: the active box, the GatPoly of every gate,
/// and the PCell's 0.16 um Metal1 stripe over every source and drain.
#[derive(Debug, Clone)]
pub struct Fingers {
    pub active: Rect,
    pub gates: Vec<Rect>,
    pub sources: Vec<Rect>,
    pub drains: Vec<Rect>,
}

impl Fingers {
    pub fn stripes(&self, kind: Stripe) -> &[Rect] {
        match kind {
            Stripe::Source => &self.sources,
            Stripe::Drain => &self.drains,
        }
    }

    /// The current of each stripe of `kind` while the device carries `ma`. A stripe between two gates serves
    /// two fingers and a stripe at the end of the row one.
    pub fn stripe_currents(&self, kind: Stripe, ma: f64) -> Vec<f64> {
        let per_finger = ma / self.gates.len() as f64;
        self.stripes(kind)
            .iter()
            .map(|stripe| {
                let left = self.gates.iter().any(|gate| gate.right <= stripe.left);
                let right = self.gates.iter().any(|gate| gate.left >= stripe.right);
                per_finger * (left as u32 + right as u32) as f64
            })
            .collect()
    }
}

/// What the PCell's Metal1 stripe may carry along its length.
pub fn stripe_max_ma(stripe: &Rect) -> f64 {
    let per_um = Layer::Metal1.max_ma_per_um().expect("Metal1 has a current limit");
    per_um * um(stripe.width())
}

/// Via1 pads along a stripe that carries `ma`: enough cuts for the current, enough exits that no length of
/// the stripe carries more than its limit, and one for every STRIPE_PAD_PITCH of its length. With pads evenly
/// spread, a length carries at most ma / (2 x pads).
pub fn stripe_pad_count(stripe: &Rect, ma: f64) -> usize {
    let exits = (ma / (2.0 * stripe_max_ma(stripe)) - 1e-9).ceil().max(1.0) as usize;
    let spread = (stripe.height() / rules::STRIPE_PAD_PITCH) as usize;
    exits.max(rules::vias_for(ma)).max(spread)
}

/// The largest current along a stripe that carries `ma`, fed evenly along its length and leaving at the
/// heights `exits`: up to the first exit and from the last, and half of each stretch between two.
pub fn stripe_peak_ma(stripe: &Rect, ma: f64, exits: &[Nm]) -> f64 {
    let mut heights: Vec<Nm> = exits.iter().map(|&y| y.clamp(stripe.bottom, stripe.top)).collect();
    if heights.is_empty() {
        return f64::INFINITY;
    }
    heights.sort();
    let length = stripe.height() as f64;
    let mut longest = (heights[0] - stripe.bottom).max(stripe.top - heights[heights.len() - 1]) as f64;
    for pair in heights.windows(2) {
        longest = longest.max((pair[1] - pair[0]) as f64 / 2.0);
    }
    ma * longest / length
}

impl Tile {
    /// The fingers of a placed nmos, from its view's terminals `active`, `G1`.., `S1`.. and `D1`...
    pub fn fingers(&self, instance: usize) -> Result<Fingers> {
        let placed = &self.instances[instance];
        let view = &self.views[placed.view];
        let mut active = None;
        let (mut gates, mut sources, mut drains) = (Vec::new(), Vec::new(), Vec::new());
        for (name, terminal) in &view.terminals {
            let rect = placed.transform.apply(&terminal.rect);
            let numbered = |prefix: char| {
                name.strip_prefix(prefix).is_some_and(|rest| !rest.is_empty() && rest.chars().all(|c| c.is_ascii_digit()))
            };
            if name == "active" {
                active = Some(rect);
            } else if numbered('G') {
                gates.push(rect);
            } else if numbered('S') {
                sources.push(rect);
            } else if numbered('D') {
                drains.push(rect);
            }
        }
        let active = active.ok_or_else(|| anyhow!("{}: {} has no active box", self.name, view.name))?;
        if gates.is_empty() || sources.is_empty() || drains.is_empty() {
            bail!("{}: {} has no gates, sources or drains in its view", self.name, view.name);
        }
        for list in [&mut gates, &mut sources, &mut drains] {
            list.sort_by_key(|rect| rect.left);
        }
        Ok(Fingers { active, gates, sources, drains })
    }

    /// One GatPoly strap across every gate finger of `instances` on `side` of their active, with one Cont
    /// centred on each finger and a Metal1 bar over the Conts, 0.27 um clear of the stripes. Returns the bar.
    pub fn gate_strap(&mut self, instances: &[usize], side: Side) -> Result<Rect> {
        let mut gates = Vec::new();
        let mut edge: Option<Nm> = None;
        let mut finger_end: Option<Nm> = None;
        for &instance in instances {
            let fingers = self.fingers(instance)?;
            let active_edge = match side {
                Side::Above => fingers.active.top,
                Side::Below => fingers.active.bottom,
            };
            if edge.is_some_and(|known| known != active_edge) {
                bail!("{}: {} does not line up with the other devices of its gate strap", self.name, self.instances[instance].name);
            }
            edge = Some(active_edge);
            for gate in fingers.gates {
                let end = match side {
                    Side::Above => gate.top,
                    Side::Below => gate.bottom,
                };
                finger_end = Some(finger_end.map_or(end, |known: Nm| match side {
                    Side::Above => known.min(end),
                    Side::Below => known.max(end),
                }));
                gates.push(gate);
            }
        }
        let (Some(edge), Some(finger_end)) = (edge, finger_end) else {
            bail!("{}: a gate strap needs at least one device", self.name);
        };
        gates.sort_by_key(|gate| gate.left);

        // heights above the active edge, turned over for a strap below
        let bar_near = rules::STRAP_METAL1_CLEAR;
        let cont_near = bar_near + rules::CONT_METAL1_ENDCAP;
        let cont_far = cont_near + rules::CONT_SIZE;
        let bar_far = cont_far + rules::CONT_METAL1_ENDCAP;
        let reach = (finger_end - edge).abs();
        let poly_near = reach.min(cont_near - rules::CONT_POLY_ENCLOSURE);
        let poly_far = cont_far + rules::CONT_POLY_ENCLOSURE;
        let at = |offset: Nm| match side {
            Side::Above => edge + offset,
            Side::Below => edge - offset,
        };

        let half = rules::CONT_SIZE / 2;
        let first = gates[0].center().x - half;
        let last = gates[gates.len() - 1].center().x + half;
        self.rect(
            Layer::GatPoly,
            Rect::new(first - rules::CONT_POLY_ENCLOSURE, at(poly_near), last + rules::CONT_POLY_ENCLOSURE, at(poly_far)),
        )?;
        for gate in &gates {
            let x = gate.center().x;
            self.rect(Layer::Cont, Rect::new(x - half, at(cont_near), x + half, at(cont_far)))?;
        }
        let bar = Rect::new(first - rules::CONT_METAL1_ENDCAP, at(bar_near), last + rules::CONT_METAL1_ENDCAP, at(bar_far));
        self.rect(Layer::Metal1, bar)?;
        Ok(bar)
    }

    /// Via1 pads spread evenly along one stripe that carries `ma`, each with 0.29 um of Metal1 and Metal2.
    /// Returns the cuts.
    pub fn stripe_pads(&mut self, stripe: Rect, ma: f64) -> Result<Vec<Rect>> {
        let count = stripe_pad_count(&stripe, ma);
        let pitch = stripe.height() / count as Nm;
        let least = rules::STRIPE_PAD + rules::METAL1_SPACE;
        if pitch < least {
            bail!(
                "{}: stripe {stripe} needs {count} Via1 pads for {ma:.3} mA, and they do not fit",
                self.name
            );
        }
        let x = stripe.center().x;
        let pad = rules::STRIPE_PAD / 2;
        let cut = rules::VIA1_SIZE / 2;
        let mut cuts = Vec::new();
        for index in 0..count as Nm {
            let y = rules::snap_down(stripe.bottom + pitch * index + pitch / 2);
            let pad_rect = Rect::new(x - pad, y - pad, x + pad, y + pad);
            self.rect(Layer::Metal1, pad_rect)?;
            self.rect(Layer::Metal2, pad_rect)?;
            let cut_rect = Rect::new(x - cut, y - cut, x + cut, y + cut);
            self.shapes.push((Layer::Via1, cut_rect));
            cuts.push(cut_rect);
        }
        Ok(cuts)
    }

    /// Pads along every stripe of `kind` of one nmos that carries `ma`, and a Metal2 strip over each stripe
    /// from its far end to `to_y`, sized for that stripe's share. Returns the strips.
    pub fn join_stripes(&mut self, instance: usize, kind: Stripe, ma: f64, to_y: Nm) -> Result<Vec<Rect>> {
        let fingers = self.fingers(instance)?;
        let currents = fingers.stripe_currents(kind, ma);
        let mut strips = Vec::new();
        for (stripe, stripe_ma) in fingers.stripes(kind).iter().zip(currents) {
            let far = if to_y <= stripe.bottom {
                stripe.top
            } else if to_y >= stripe.top {
                stripe.bottom
            } else {
                bail!("{}: a join of {} ends inside its stripe {stripe}", self.name, self.instances[instance].name);
            };
            self.stripe_pads(*stripe, stripe_ma)?;
            let x = stripe.center().x;
            let strip = Rect::new(x - rules::STRIPE_PAD / 2, far, x + rules::STRIPE_PAD / 2, to_y);
            self.wire(Layer::Metal2, strip, strip.width(), stripe_ma)?;
            strips.push(strip);
        }
        Ok(strips)
    }
}
