//! The shunt part's substrate network against the field solve of the silicon under every coil.

mod common;

use common::{coils, number, sg13g2, sizes, table, within};
use luncoil::coil::model::{self, Sizes};

struct Solve {
    coil: String,
    sizes: Sizes,
    frequency: f64,
    conductance: f64,
    capacitance: f64,
}

fn solves() -> Vec<Solve> {
    table("substrate.csv", "coil,w_um,s_um,d_um,nr_r,f_ghz,g_diff_us,c_diff_ff")
        .iter()
        .map(|fields| Solve {
            coil: fields[0].clone(),
            sizes: sizes(fields),
            frequency: number(&fields[5]) * 1e9,
            conductance: number(&fields[6]) * 1e-6,
            capacitance: number(&fields[7]) * 1e-15,
        })
        .collect()
}

#[test]
fn within_holds_either_way_and_fails_just_past() {
    assert!(within(1.2999, 1.0, 0.30));
    assert!(within(0.7001, 1.0, 0.30));
    assert!(!within(1.3001, 1.0, 0.30));
    assert!(!within(0.6999, 1.0, 0.30));
    assert!(!within(f64::NAN, 1.0, 0.30));
}

#[test]
fn substrate_solves_cover_every_coil_with_its_own_sizes() {
    let solves = solves();
    for (_, coil, drawing) in coils() {
        let own: Vec<&Solve> = solves.iter().filter(|solve| solve.coil == coil.name).collect();
        assert_eq!(own.len(), 3, "{}: {} solves", coil.name, own.len());
        for solve in own {
            assert_eq!(solve.sizes, Sizes::from(drawing.deck), "{}", coil.name);
        }
    }
}

#[test]
fn differential_substrate_conductance_and_capacitance_hold_within_30_percent_of_the_solve() {
    let tech = sg13g2();
    let mut misses = Vec::new();
    let (mut worst_g, mut worst_c) = (1.0f64, 1.0f64);
    println!("coil                 f/GHz  G model  G solve  ratio  C model  C solve  ratio");
    for solve in solves() {
        let shunt = model::shunt(solve.sizes, tech);
        let (g, c) = shunt.differential(solve.frequency);
        let (g_ratio, c_ratio) = (g / solve.conductance, c / solve.capacitance);
        println!(
            "{:20} {:5.2}  {:7.3}  {:7.3}  {g_ratio:5.2}  {:7.4}  {:7.4}  {c_ratio:5.2}",
            solve.coil,
            solve.frequency / 1e9,
            g * 1e6,
            solve.conductance * 1e6,
            c * 1e15,
            solve.capacitance * 1e15
        );
        if solve.frequency != 3.6e9 {
            continue;
        }
        if (g_ratio - 1.0).abs() > (worst_g - 1.0).abs() {
            worst_g = g_ratio;
        }
        if (c_ratio - 1.0).abs() > (worst_c - 1.0).abs() {
            worst_c = c_ratio;
        }
        if !within(g, solve.conductance, 0.30) || !within(c, solve.capacitance, 0.30) {
            misses.push(solve.coil);
        }
    }
    println!("worst ratio at 3.6 GHz: G {worst_g:.3}, C {worst_c:.3}");
    assert!(misses.is_empty(), "outside 30 % of the solve at 3.6 GHz: {misses:?}");
}

#[test]
fn branch_admittance_against_a_hand_calculation() {
    // 100 fF in series with 1 kOhm parallel to 50 fF at 3.6 GHz
    let branch = model::Branch {
        cox: 100e-15,
        r: 1000.0,
        c: 50e-15,
    };
    let (g, b) = branch.admittance(3.6e9);
    // Y = 1 / (1/(j w Cox) + 1/(1/R + j w C)), by complex arithmetic in Python
    assert!((g / 0.00040892272424648243 - 1.0).abs() < 1e-9, "{g}");
    assert!((b / 0.0008745045940956831 - 1.0).abs() < 1e-9, "{b}");
}
