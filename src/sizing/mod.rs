//! Sizing of the coil and core on the first-order model.

pub mod anneal;
pub mod circuit;
pub mod cost;
pub mod description;
pub mod devices;
pub mod report;
pub mod worst;
