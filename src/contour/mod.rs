//! Setup-hold contours: the tracer's decks, the contour model and its files.

pub mod model;
pub mod trace;
