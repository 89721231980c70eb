// ---------------------------------------------------------------------------
// mod.rs : analysis module index
// ---------------------------------------------------------------------------

pub mod characterize;
pub mod corner;
pub mod darlington;
pub mod feedback_stage;
pub mod hbt;
pub mod kit;
pub mod loopgain;
pub mod nodal;
pub mod passives;
pub mod prediction;
pub mod twoport;
pub mod wiring;
