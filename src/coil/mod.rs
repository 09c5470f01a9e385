pub mod geometry;
pub mod views;

pub use geometry::{draw, DeckSizes, Drawing};
pub mod deck;
