//! luncoil's Cp: the side capacitance of neighbouring windings against the field
//! solve of TopMetal2 tracks driven against each other, oxide in place of the silicon.

mod common;

use common::{number, sg13g2, table, within};
use luncoil::coil::model;
use luncoil::spec;

struct Section {
    width: f64,
    spacing: f64,
    pair: f64,
    inner: f64,
}

/// tests/cases/side_capacitance.csv, written by verify/side_table.py, in um and F per um.
fn sections() -> Vec<Section> {
    table(
        "side_capacitance.csv",
        "w_um,s_um,grid_um,pair_ff_per_um,inner_ff_per_um",
    )
    .iter()
    .map(|fields| Section {
        width: number(&fields[0]),
        spacing: number(&fields[1]),
        pair: number(&fields[3]) * 1e-15,
        inner: number(&fields[4]) * 1e-15,
    })
    .collect()
}

/// K(k) by the arithmetic-geometric mean.
fn elliptic(k: f64) -> f64 {
    let (mut a, mut b) = (1.0f64, (1.0 - k * k).sqrt());
    while (a - b).abs() > 1e-15 * a {
        (a, b) = ((a + b) / 2.0, (a * b).sqrt());
    }
    std::f64::consts::PI / (2.0 * a)
}

#[test]
fn within_holds_either_way_and_fails_just_past() {
    assert!(within(1.0299, 1.0, 0.03));
    assert!(within(0.9701, 1.0, 0.03));
    assert!(!within(1.0301, 1.0, 0.03));
    assert!(!within(0.9699, 1.0, 0.03));
    assert!(!within(f64::NAN, 1.0, 0.03));
    assert!(!within(1.0, f64::NAN, 0.03));
}

#[test]
fn hilberg_forms_hold_to_the_arithmetic_geometric_mean() {
    for k in [0.01, 0.3, 0.7, 0.72, 0.95, 0.999] {
        let exact = elliptic(k) / elliptic((1.0 - k * k).sqrt());
        let ratio = model::elliptic_ratio(k);
        assert!((ratio / exact - 1.0).abs() < 1e-5, "k {k}: {ratio} against {exact}");
    }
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
    // the solve's grid is 0.5 um, so the widest section is the widest width on it
    assert!(
        width.max - most(|s| s.width) < 0.5,
        "widest section {}",
        most(|s| s.width)
    );
    assert!(sections.len() >= 25, "{} sections", sections.len());
}

#[test]
fn side_capacitance_holds_within_3_percent_of_the_field_solve_on_every_section() {
    let tech = sg13g2();
    let mut misses = Vec::new();
    println!("w um   s um   pair model  pair solve  ratio  inner model  inner solve  ratio");
    for section in sections() {
        let pair = model::side_pair(section.width, section.spacing, tech);
        let inner = model::side_inner(section.width, section.spacing, tech);
        let (pair_ratio, inner_ratio) = (pair / section.pair, inner / section.inner);
        println!(
            "{:5.2}  {:5.2}  {:10.5}  {:10.5}  {pair_ratio:.3}  {:11.5}  {:11.5}  {inner_ratio:.3}",
            section.width,
            section.spacing,
            pair * 1e15,
            section.pair * 1e15,
            inner * 1e15,
            section.inner * 1e15
        );
        if !within(pair, section.pair, 0.03) || !within(inner, section.inner, 0.03) {
            misses.push(format!(
                "w {} s {}: ratios {pair_ratio:.3} and {inner_ratio:.3}",
                section.width, section.spacing
            ));
        }
    }
    assert!(misses.is_empty(), "outside 3% of the solve: {misses:?}");
}

#[test]
fn each_gap_takes_a_pair_alone_in_two_turns_and_tends_to_an_inner_gap() {
    let tech = sg13g2();
    let (pair, inner) = (model::side_pair(8.0, 8.0, tech), model::side_inner(8.0, 8.0, tech));
    assert!(inner < pair);
    assert_eq!(model::side(8.0, 8.0, 2, tech), pair);
    // four turns: two inner gaps and the outer windings' extra shared over three
    let four = model::side(8.0, 8.0, 4, tech);
    assert!((four / ((2.0 * inner + pair) / 3.0) - 1.0).abs() < 1e-12, "{four}");
    assert!(model::side(8.0, 8.0, 5, tech) < four);
}
