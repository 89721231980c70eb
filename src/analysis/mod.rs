// ---------------------------------------------------------------------------
// mod.rs : analysis module index
// ---------------------------------------------------------------------------

pub mod characterize;
pub mod corner;
pub mod hbt;
pub mod prediction;
pub mod twoport;
