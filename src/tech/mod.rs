pub mod sg13g2;

pub use sg13g2::{Layer, Tech};

/// The technology of a kit name, or None for a kit luncoil does not know.
pub fn lookup(kit: &str) -> Option<&'static Tech> {
    if kit == sg13g2::SG13G2.name {
        Some(&sg13g2::SG13G2)
    } else {
        None
    }
}
