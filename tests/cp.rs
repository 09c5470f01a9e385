//! luncoil's Cp: the side capacitance of neighbouring windings against the field
//! solve of two TopMetal2 tracks driven against each other.

mod common;

use common::{number, sg13g2, table, within};
use luncoil::coil::model;
use luncoil::spec;

struct Section {
    width: f64,
    spacing: f64,
    side: f64,
}

/// tests/cases/side_capacitance.csv, written by verify/side_table.py, in um and F per um.
fn sections() -> Vec<Section> {
    table(
        "side_capacitance.csv",
        "w_um,s_um,grid_um,ground_ff_per_um,side_ff_per_um",
    )
    .iter()
    .map(|fields| Section {
        width: number(&fields[0]),
        spacing: number(&fields[1]),
        side: number(&fields[4]) * 1e-15,
    })
    .collect()
}

#[test]
fn within_holds_either_way_and_fails_just_past() {
    assert!(within(1.0499, 1.0, 0.05));
    assert!(within(0.9501, 1.0, 0.05));
    assert!(!within(1.0501, 1.0, 0.05));
    assert!(!within(0.9499, 1.0, 0.05));
    assert!(!within(f64::NAN, 1.0, 0.05));
    assert!(!within(1.0, f64::NAN, 0.05));
}

#[test]
fn sections_span_the_drawable_widths_and_spacings() {
    let bounds = spec::bounds(sg13g2());
    let bound = |key: &str| bounds.iter().find(|bound| bound.key == key).unwrap();
    let (width, spacing) = (bound("coil.width"), bound("coil.spacing"));
    let sections = sections();
    let least = |pick: fn(&Section) -> f64| sections.iter().map(pick).fold(f64::INFINITY, f64::min);
    let most = |pick: fn(&Section) -> f64| sections.iter().map(pick).fold(f64::NEG_INFINITY, f64::max);
    assert_eq!(least(|s| s.width), width.min);
    assert_eq!(least(|s| s.spacing), spacing.min);
    assert_eq!(most(|s| s.spacing), spacing.max);
    // the solve's grid is 0.25 um, so the widest section is the widest width on it
    assert!(
        width.max - most(|s| s.width) < 0.25,
        "widest section {}",
        most(|s| s.width)
    );
    assert!(sections.len() >= 25, "{} sections", sections.len());
}

#[test]
fn side_capacitance_holds_within_5_percent_of_the_field_solve_on_every_section() {
    let tech = sg13g2();
    let mut misses = Vec::new();
    println!("w um   s um   model fF/um  solve fF/um  ratio");
    for section in sections() {
        let side = model::side(section.width, section.spacing, tech);
        let ratio = side / section.side;
        println!(
            "{:5.2}  {:5.2}  {:11.5}  {:11.5}  {ratio:.3}",
            section.width,
            section.spacing,
            side * 1e15,
            section.side * 1e15
        );
        if !within(side, section.side, 0.05) {
            misses.push(format!("w {} s {}: ratio {ratio:.3}", section.width, section.spacing));
        }
    }
    assert!(misses.is_empty(), "outside 5% of the solve: {misses:?}");
}
