//! The delay calculator: stage delays from the written tables, the sequencing inequalities
//! and the SDF of each timed path.

pub mod path;
pub mod sdf;
