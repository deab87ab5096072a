//! Setup-hold contours: the contour model, its interpolation across slew pairs and its files.

pub mod model;
