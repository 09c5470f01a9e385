//! luncoil: an LC-VCO on IHP SG13G2, sized together with the spiral that it draws.

pub mod coil;
pub mod sizing;
pub mod spec;
pub mod tech;
