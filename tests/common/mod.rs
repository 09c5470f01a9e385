//! Helpers shared by the integration tests.

#![allow(dead_code)]

use std::path::PathBuf;

use luncoil::coil::draw;
use luncoil::coil::geometry::{Drawing, Polygon};
use luncoil::spec;
use luncoil::tech::{self, Layer, Tech};

pub fn sg13g2() -> &'static Tech {
    tech::lookup("ihp-sg13g2").unwrap()
}

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The descriptions of one folder, sorted by name.
pub fn descriptions(folder: &str) -> Vec<PathBuf> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(root().join(folder))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "toml"))
        .collect();
    files.sort();
    files
}

/// The default coil and every test coil, drawn.
pub fn coils() -> Vec<(PathBuf, spec::CoilDescription, Drawing)> {
    let mut files = vec![root().join("designs/coil.toml")];
    files.extend(descriptions("tests/cases/coils"));
    files
        .into_iter()
        .map(|file| {
            let coil = spec::read(&file).unwrap_or_else(|problem| panic!("{}: {problem}", file.display()));
            let drawing = draw(&coil, sg13g2()).unwrap_or_else(|problem| panic!("{}: {problem}", file.display()));
            (file, coil, drawing)
        })
        .collect()
}

pub fn on(drawing: &Drawing, layers: &[Layer]) -> Vec<Polygon> {
    drawing
        .polygons
        .iter()
        .filter(|polygon| layers.contains(&polygon.layer))
        .cloned()
        .collect()
}
