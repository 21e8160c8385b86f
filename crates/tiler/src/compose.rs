use anyhow::Result;

use crate::geometry::{Point, Transform};
use crate::{Label, Tile};

impl Tile {
    /// Draws `other` into this tile, moved by `offset`, with its devices placed under the clearance rules
    /// and its instance names prefixed. Its labels are not drawn but returned moved, so that the caller
    /// can name the nets of the joined cell.
    pub fn merge(&mut self, other: &Tile, prefix: &str, offset: Point) -> Result<Vec<Label>> {
        for instance in &other.instances {
            let view = self.add_view(other.views[instance.view].clone());
            let origin = Point::new(instance.transform.origin.x + offset.x, instance.transform.origin.y + offset.y);
            let transform = Transform { origin, orientation: instance.transform.orientation };
            self.place(&format!("{prefix}{}", instance.name), view, transform.origin, transform.orientation)?;
        }
        for &(layer, rect) in &other.shapes {
            self.shapes.push((layer, rect.translate(offset)));
        }
        Ok(other
            .labels
            .iter()
            .map(|label| Label { rect: label.rect.translate(offset), ..label.clone() })
            .collect())
    }
}
