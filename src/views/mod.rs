// ---------------------------------------------------------------------------
// mod.rs : view writers
// ---------------------------------------------------------------------------

pub mod geometry;
pub mod devices;
pub mod netlist;
pub mod probe;
pub mod layout;
pub mod core;
pub mod stack;
pub mod wiring;
