pub mod confirm;
pub mod evaluate;
pub mod faults;
pub mod search;
pub mod space;
pub mod report;
pub mod spec;

/// The search space that `manvel size` and `manvel op --table` read unless told.
pub const SPACE: &str = "designs/vga_search.toml";
