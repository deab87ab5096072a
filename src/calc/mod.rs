//! The delay calculator: stage delays from the written tables, the sequencing inequalities
//! and the SDF of each timed path.

pub mod dcalc;
pub mod function;
pub mod library;
pub mod path;
pub mod sdf;
pub mod side;
pub mod search;
pub mod time;
pub mod walk;
