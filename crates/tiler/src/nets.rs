use std::collections::BTreeMap;

use anyhow::{bail, Result};

use crate::geometry::{Point, Rect};
use crate::rules::Layer;
use crate::Tile;

/// One piece of metal or one cut: a shape of the top cell or a terminal of a placed device.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Piece {
    Shape(usize),
    Terminal { instance: usize },
}

#[derive(Debug, Clone)]
pub struct Member {
    pub piece: Piece,
    pub terminal: Option<String>,
    pub layer: Layer,
    pub rect: Rect,
}

/// The connected groups of a tile's drawn metal, with the names its labels give them.
#[derive(Debug, Clone)]
pub struct Nets {
    pub members: Vec<Member>,
    group: Vec<usize>,
    pub names: BTreeMap<usize, String>,
}

impl Nets {
    /// Joins metal or GatPoly that overlaps or shares an edge on one layer, Metal1 to Metal2 through every
    /// Via1 cut that both cover, and GatPoly to Metal1 through every Cont that both cover. Activ joins
    /// nothing. A label names the group of the metal under its text point. Two labels of different text on
    /// one group, or a label over no metal of its layer, fail.
    pub fn trace(tile: &Tile) -> Result<Nets> {
        let mut members = Vec::new();
        for (index, &(layer, rect)) in tile.shapes.iter().enumerate() {
            members.push(Member { piece: Piece::Shape(index), terminal: None, layer, rect });
        }
        for (index, instance) in tile.instances.iter().enumerate() {
            let view = &tile.views[instance.view];
            for (name, terminal) in &view.terminals {
                members.push(Member {
                    piece: Piece::Terminal { instance: index },
                    terminal: Some(name.clone()),
                    layer: terminal.layer,
                    rect: instance.transform.apply(&terminal.rect),
                });
            }
        }

        // sweep from left to right, so that only pieces whose x spans meet are compared
        let mut order: Vec<usize> = (0..members.len()).collect();
        order.sort_by_key(|&index| members[index].rect.left);
        let mut parent: Vec<usize> = (0..members.len()).collect();
        for (position, &a) in order.iter().enumerate() {
            for &b in &order[position + 1..] {
                if members[b].rect.left > members[a].rect.right {
                    break;
                }
                if joined(&members[a], &members[b]) {
                    union(&mut parent, a, b);
                }
            }
        }
        let group: Vec<usize> = (0..members.len()).map(|index| find(&mut parent, index)).collect();

        let mut names: BTreeMap<usize, String> = BTreeMap::new();
        for label in &tile.labels {
            let at = label.rect.center();
            let under = members
                .iter()
                .position(|member| member.layer == label.layer && member.rect.contains(at));
            let Some(under) = under else {
                bail!("{}: label {} at {} sits on no {:?}", tile.name, label.text, label.rect, label.layer);
            };
            let net = group[under];
            if let Some(known) = names.get(&net) {
                if known != &label.text {
                    bail!("{}: labels {known} and {} name one net", tile.name, label.text);
                }
            }
            names.insert(net, label.text.clone());
        }
        Ok(Nets { members, group, names })
    }

    pub fn group_of(&self, member: usize) -> usize {
        self.group[member]
    }

    /// The name of the net that a device terminal touches, or None where no label names it.
    pub fn terminal_net(&self, instance: usize, terminal: &str) -> Option<&str> {
        let member = self.members.iter().position(|member| {
            member.piece == Piece::Terminal { instance } && member.terminal.as_deref() == Some(terminal)
        })?;
        self.names.get(&self.group[member]).map(String::as_str)
    }

    /// Every member of the net that a label of this text names.
    pub fn net(&self, name: &str) -> Vec<&Member> {
        let Some((&group, _)) = self.names.iter().find(|(_, text)| *text == name) else {
            return Vec::new();
        };
        self.members
            .iter()
            .enumerate()
            .filter(|(index, _)| self.group[*index] == group)
            .map(|(_, member)| member)
            .collect()
    }

    /// The largest top-cell shape of `layer` on the net named `name` that holds `at`.
    pub fn plate(&self, name: &str, layer: Layer, at: Point) -> Option<Rect> {
        self.net(name)
            .into_iter()
            .filter(|member| matches!(member.piece, Piece::Shape(_)) && member.layer == layer && member.rect.contains(at))
            .map(|member| member.rect)
            .max_by_key(|rect| rect.width() * rect.height())
    }
}

fn joined(a: &Member, b: &Member) -> bool {
    if !a.layer.conducts() || !b.layer.conducts() {
        return false;
    }
    let (other, cut, pair) = match (a.layer.joins(), b.layer.joins()) {
        (Some(_), Some(_)) => return false,
        (Some(pair), None) => (b, a, pair),
        (None, Some(pair)) => (a, b, pair),
        (None, None) => return a.layer == b.layer && touches(&a.rect, &b.rect),
    };
    (other.layer == pair.0 || other.layer == pair.1) && covers(&other.rect, &cut.rect)
}

/// Overlap, or a shared edge of some length. Corners that only meet do not join.
fn touches(a: &Rect, b: &Rect) -> bool {
    let x = a.right.min(b.right) - a.left.max(b.left);
    let y = a.top.min(b.top) - a.bottom.max(b.bottom);
    (x > 0 && y >= 0) || (x >= 0 && y > 0)
}

fn covers(outer: &Rect, inner: &Rect) -> bool {
    outer.intersection(inner) == Some(*inner)
}

fn find(parent: &mut [usize], index: usize) -> usize {
    let mut root = index;
    while parent[root] != root {
        root = parent[root];
    }
    let mut walk = index;
    while parent[walk] != root {
        let next = parent[walk];
        parent[walk] = root;
        walk = next;
    }
    root
}

fn union(parent: &mut [usize], a: usize, b: usize) {
    let (a, b) = (find(parent, a), find(parent, b));
    if a != b {
        parent[a.max(b)] = a.min(b);
    }
}
