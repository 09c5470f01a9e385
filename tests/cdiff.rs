//! The coil's whole differential capacitance at 3.6 GHz, Cp and the ends' branches
//! as the substrate test takes them, against the field solve of every drawn coil:
//! the box with oxide in place of the silicon, with panels through each metal's
//! thickness, plus what the silicon adds.

mod common;

use common::{coils, number, root, sg13g2, sizes, table};
use luncoil::coil::{draw, model};
use luncoil::sizing::description;

// The panels of the solve give a lower bound on each thick conductor's capacitance.
// Refining its 1 um grid to 0.5 um raised coil_t5w4r80 by 4.8% and the shipped coil
// by 0.4%, and closing the planes up raised them by 3.6% and 2.7%, so the model may
// lie a little under the solve and further over it.
const UNDER: f64 = 0.06;
const OVER: f64 = 0.20;

struct Solve {
    coil: String,
    sizes: model::Sizes,
    frequency: f64,
    total: f64,
}

/// tests/cases/coil_capacitance.csv, written by verify/substrate_table.py --whole.
fn solves() -> Vec<Solve> {
    table(
        "coil_capacitance.csv",
        "coil,w_um,s_um,d_um,nr_r,planes,f_ghz,c_oxide_ff,c_silicon_ff,c_total_ff",
    )
    .iter()
    .map(|fields| Solve {
        coil: fields[0].clone(),
        sizes: sizes(fields),
        frequency: number(&fields[6]) * 1e9,
        total: number(&fields[9]) * 1e-15,
    })
    .collect()
}

/// Whether the model lies no more than UNDER below the solve and OVER above it.
fn holds(model: f64, solve: f64) -> bool {
    let ratio = model / solve;
    ratio >= 1.0 - UNDER && ratio <= 1.0 + OVER
}

/// Cp plus what the ends' branches add across LA and LB, in F.
fn differential(sizes: model::Sizes, frequency: f64) -> f64 {
    let shunt = model::shunt(sizes, sg13g2());
    shunt.cp + shunt.differential(frequency).1
}

#[test]
fn holds_fails_just_past_either_end() {
    assert!(holds(0.9401, 1.0));
    assert!(holds(1.1999, 1.0));
    assert!(!holds(0.9399, 1.0));
    assert!(!holds(1.2001, 1.0));
    assert!(!holds(f64::NAN, 1.0));
    assert!(!holds(1.0, f64::NAN));
}

#[test]
fn solves_cover_every_coil_and_the_sized_vco_with_their_own_sizes() {
    let solves = solves();
    let mut drawn: Vec<(String, model::Sizes)> = coils()
        .into_iter()
        .map(|(_, coil, drawing)| (coil.name, model::Sizes::from(drawing.deck)))
        .collect();
    let text = std::fs::read_to_string(root().join("designs/vco36.sized.toml")).unwrap();
    let vco = description::parse(&text).unwrap();
    let sized = vco.coil(vco.sized.as_ref().unwrap(), vco.coil_name.as_ref().unwrap());
    let drawing = draw(&sized, sg13g2()).unwrap();
    drawn.push((sized.name, model::Sizes::from(drawing.deck)));
    assert_eq!(solves.len(), drawn.len());
    for (name, own) in drawn {
        let found: Vec<&Solve> = solves.iter().filter(|solve| solve.coil == name).collect();
        assert_eq!(found.len(), 1, "{name}: {} solves", found.len());
        assert_eq!(found[0].sizes, own, "{name}");
        assert_eq!(found[0].frequency, 3.6e9, "{name}");
    }
}

#[test]
fn whole_differential_capacitance_holds_to_the_solve_on_every_coil() {
    let mut misses = Vec::new();
    println!("coil                  model fF  solve fF  ratio");
    for solve in solves() {
        let model = differential(solve.sizes, solve.frequency);
        let ratio = model / solve.total;
        println!(
            "{:20}  {:8.2}  {:8.2}  {ratio:.3}",
            solve.coil,
            model * 1e15,
            solve.total * 1e15
        );
        if !holds(model, solve.total) {
            misses.push(format!("{}: ratio {ratio:.3}", solve.coil));
        }
    }
    assert!(
        misses.is_empty(),
        "outside {}% under to {}% over the solve: {misses:?}",
        UNDER * 100.0,
        OVER * 100.0
    );
}
