pub mod deck;
pub mod geometry;
pub mod model;
pub mod spice;
pub mod views;

pub use geometry::{DeckSizes, Drawing, draw};
