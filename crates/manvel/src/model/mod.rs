pub mod op;
pub mod predict;
pub mod size;
pub mod table;
pub mod trust;
