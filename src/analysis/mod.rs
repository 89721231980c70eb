// ---------------------------------------------------------------------------
// mod.rs : analysis module index
// ---------------------------------------------------------------------------

pub mod corner;
pub mod darlington;
pub mod feedback_stage;
pub mod hbt;
pub mod prediction;
pub mod twoport;
