//! Liberty: a reader for the kit's files and the writer of our own library.

pub mod interdependence;
pub mod parse;
pub mod write;
