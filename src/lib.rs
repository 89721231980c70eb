// ---------------------------------------------------------------------------
// lib.rs : letloop crate root
// ---------------------------------------------------------------------------

pub mod analysis;
pub mod design;
pub mod measure;
pub mod report;
pub mod spice;
pub mod views;
