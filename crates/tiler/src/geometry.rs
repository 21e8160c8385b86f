use std::fmt;

pub type Nm = i64;

pub fn nm(um: f64) -> Nm {
    (um * 1000.0).round() as Nm
}

pub fn um(value: Nm) -> f64 {
    value as f64 / 1000.0
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub left: Nm,
    pub bottom: Nm,
    pub right: Nm,
    pub top: Nm,
}

impl Rect {
    pub fn new(left: Nm, bottom: Nm, right: Nm, top: Nm) -> Self {
        Rect {
            left: left.min(right),
            bottom: bottom.min(top),
            right: left.max(right),
            top: bottom.max(top),
        }
    }

    pub fn from_list(list: [Nm; 4]) -> Self {
        Rect::new(list[0], list[1], list[2], list[3])
    }

    pub fn width(&self) -> Nm {
        self.right - self.left
    }

    pub fn height(&self) -> Nm {
        self.top - self.bottom
    }

    /// The point lies inside or on the edge.
    pub fn contains(&self, point: Point) -> bool {
        self.left <= point.x && point.x <= self.right && self.bottom <= point.y && point.y <= self.top
    }

    pub fn center(&self) -> Point {
        Point::new((self.left + self.right) / 2, (self.bottom + self.top) / 2)
    }

    pub fn translate(&self, by: Point) -> Rect {
        Rect::new(self.left + by.x, self.bottom + by.y, self.right + by.x, self.top + by.y)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.left.min(other.left),
            self.bottom.min(other.bottom),
            self.right.max(other.right),
            self.top.max(other.top),
        )
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let rect = Rect {
            left: self.left.max(other.left),
            bottom: self.bottom.max(other.bottom),
            right: self.right.min(other.right),
            top: self.top.min(other.top),
        };
        (rect.left < rect.right && rect.bottom < rect.top).then_some(rect)
    }

    /// Edge-to-edge clearance: negative when the two overlap, zero when they touch.
    pub fn gap(&self, other: &Rect) -> Nm {
        let x = (other.left - self.right).max(self.left - other.right);
        let y = (other.bottom - self.top).max(self.bottom - other.top);
        if x >= 0 && y >= 0 {
            // diagonal neighbours: the nearer corner decides
            (((x * x + y * y) as f64).sqrt()).floor() as Nm
        } else {
            x.max(y)
        }
    }

    pub fn mirror_y(&self) -> Rect {
        Rect::new(-self.right, self.bottom, -self.left, self.top)
    }
}

impl fmt::Display for Rect {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "({:.3}, {:.3}; {:.3}, {:.3})",
            um(self.left),
            um(self.bottom),
            um(self.right),
            um(self.top)
        )
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Orientation {
    R0,
    MirrorY,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Transform {
    pub origin: Point,
    pub orientation: Orientation,
}

impl Transform {
    pub fn apply(&self, rect: &Rect) -> Rect {
        let turned = match self.orientation {
            Orientation::R0 => *rect,
            Orientation::MirrorY => rect.mirror_y(),
        };
        turned.translate(self.origin)
    }
}
