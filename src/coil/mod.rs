pub mod deck;
pub mod geometry;
pub mod views;

pub use geometry::{DeckSizes, Drawing, draw};
