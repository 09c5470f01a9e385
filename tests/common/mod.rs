//! Helpers shared by the integration tests.

#![allow(dead_code)]

use std::path::PathBuf;

use luncoil::coil::draw;
use luncoil::coil::geometry::{Drawing, Polygon};
use luncoil::coil::model::{self, Sizes};
use luncoil::coil::views;
use luncoil::spec;
use luncoil::tech::{self, Layer, Tech};

/// A card for sizes that no coil has, so that inductor3 keeps to its expressions.
pub const NO_CARD: &str = ".param card_w=1u card_s=1u card_d=1u card_nr=9 card_l1=1n card_l2=1n card_k=0.5
.param card_f1=3.15e9 card_f2=3.6e9 card_f3=4.05e9 card_rs1=1 card_rs2=1 card_rs3=1 card_ls1=1n card_ls2=1n card_ls3=1n";

/// The sizes of an inductor3 instance and the model's inductance, as SPICE parameters.
pub fn instance(sizes: Sizes) -> String {
    format!(
        "w={}u s={}u d={}u nr_r={} l0={}",
        sizes.width,
        sizes.spacing,
        sizes.inner,
        sizes.turns,
        views::inductance_value(model::inductance(sizes, sg13g2()).total)
    )
}

/// One parameter of a model card, as `name=value`, with an `n` suffix read as 1e-9.
pub fn card_value(card: &str, name: &str) -> f64 {
    let start = card
        .find(&format!("{name}="))
        .unwrap_or_else(|| panic!("no {name} in the card"))
        + name.len()
        + 1;
    let word = card[start..].split_whitespace().next().unwrap();
    match word.strip_suffix('n') {
        Some(nano) => nano.parse::<f64>().unwrap() * 1e-9,
        None => word.parse().unwrap(),
    }
}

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

/// Runs an ngspice deck in a folder of its own and returns what it printed.
pub fn ngspice(name: &str, deck: &str) -> String {
    let folder = std::env::temp_dir().join(format!("luncoil-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let output = std::process::Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&folder)
        .output()
        .expect("ngspice must be installed");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(
        output.status.success()
            && !text
                .lines()
                .any(|line| line.trim_start().to_lowercase().starts_with("error")),
        "ngspice failed on {name}:\n{text}"
    );
    std::fs::remove_dir_all(&folder).unwrap();
    text
}

/// The value that a deck printed as `name = value`.
pub fn printed(text: &str, name: &str) -> f64 {
    text.lines()
        .find_map(|line| line.trim().strip_prefix(&format!("{name} = ")))
        .unwrap_or_else(|| panic!("nothing printed as {name}:\n{text}"))
        .split(',')
        .next()
        .unwrap()
        .trim()
        .parse()
        .unwrap_or_else(|_| panic!("{name} is not a number:\n{text}"))
}

/// Area of a simple polygon, in nm2.
pub fn area(points: &[(i64, i64)]) -> f64 {
    let twice: i64 = points
        .iter()
        .zip(points.iter().cycle().skip(1))
        .map(|(&(x0, y0), &(x1, y1))| x0 * y1 - x1 * y0)
        .sum();
    twice.abs() as f64 / 2.0
}

/// The rows of a table of ours in tests/cases, after its comment lines and the header it must have.
pub fn table(name: &str, header: &str) -> Vec<Vec<String>> {
    let text = std::fs::read_to_string(root().join("tests/cases").join(name)).unwrap();
    let mut lines = text.lines().filter(|line| !line.starts_with('#'));
    assert_eq!(lines.next(), Some(header), "{name}");
    let columns = header.split(',').count();
    lines
        .map(|line| {
            let fields: Vec<String> = line.split(',').map(str::to_string).collect();
            assert_eq!(fields.len(), columns, "{line}");
            fields
        })
        .collect()
}

/// A number of such a table.
pub fn number(field: &str) -> f64 {
    field.parse().unwrap_or_else(|_| panic!("not a number: {field}"))
}

/// The sizes in columns 1 to 4 of such a table (w_um, s_um, d_um, nr_r).
pub fn sizes(fields: &[String]) -> Sizes {
    Sizes {
        width: number(&fields[1]),
        spacing: number(&fields[2]),
        inner: number(&fields[3]),
        turns: number(&fields[4]) as u32,
    }
}

/// Whether a model figure lies within a fraction of the reference's, either way.
pub fn within(model: f64, reference: f64, fraction: f64) -> bool {
    (model / reference - 1.0).abs() <= fraction
}
