pub mod extracted;
pub mod kit;
pub mod layout;
pub mod netlist;
pub mod record;
pub mod show;
