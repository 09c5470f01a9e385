//! The coil's loss: the model's Rs and Q against the filament impedance solve, and its SPICE at every corner.

mod common;

use std::f64::consts::PI;
use std::process::Command;

use common::{card_value, coils, instance, ngspice, number, printed, root, sg13g2, sizes, table, NO_CARD};
use luncoil::coil::model::{self, Corner, Sizes};
use luncoil::coil::{spice, views};

const BAND: [f64; 3] = [3.15e9, 3.6e9, 4.05e9];

// Coils whose model Rs misses the solve by more than 10 % in the band. They are
// printed and kept, and don't fail the test.
const LISTED_MISSES: [&str; 0] = [];

struct Solve {
    coil: String,
    sizes: Sizes,
    frequency: f64,
    resistance: f64,
    inductance: f64,
}

fn solves() -> Vec<Solve> {
    table(
        "filament_impedance.csv",
        "coil,w_um,s_um,d_um,nr_r,f_ghz,r_ohm,l_nh,r_dc_tm2_ohm,r_dc_tm1_ohm,r_vias_ohm",
    )
    .iter()
    .map(|fields| Solve {
        coil: fields[0].clone(),
        sizes: sizes(fields),
        frequency: number(&fields[5]) * 1e9,
        resistance: number(&fields[6]),
        inductance: number(&fields[7]) * 1e-9,
    })
    .collect()
}

fn percent(model: f64, reference: f64) -> f64 {
    100.0 * (model / reference - 1.0)
}

#[test]
fn impedance_solves_cover_every_coil_with_its_own_sizes() {
    let solves = solves();
    for (_, coil, drawing) in coils() {
        let own: Vec<&Solve> = solves.iter().filter(|solve| solve.coil == coil.name).collect();
        assert!(!own.is_empty(), "no solve of {}", coil.name);
        for solve in own {
            assert_eq!(solve.sizes, Sizes::from(drawing.deck), "{}", coil.name);
        }
    }
}

#[test]
fn series_resistance_holds_within_10_percent_of_every_solve_in_the_band() {
    let tech = sg13g2();
    let typical = Corner::typical(tech);
    let mut misses = Vec::new();
    let (mut worst_rs, mut worst_q) = (0.0f64, 0.0f64);
    println!("coil                 f/GHz  Rs model  Rs solve  error %   Q model  Q solve  error %");
    for solve in solves() {
        if solve.frequency == 0.0 {
            let direct = model::resistance(solve.sizes, tech, 0.011, 0.018).total();
            assert!(
                percent(direct, solve.resistance).abs() < 2.0,
                "{}: DC {direct} against {}",
                solve.coil,
                solve.resistance
            );
            continue;
        }
        if !BAND.contains(&solve.frequency) {
            continue;
        }
        let rs = model::series(solve.sizes, tech, typical, solve.frequency).total();
        let q = model::quality(solve.sizes, tech, typical, solve.frequency);
        let q_solve = 2.0 * PI * solve.frequency * solve.inductance / solve.resistance;
        let (rs_error, q_error) = (percent(rs, solve.resistance), percent(q, q_solve));
        println!(
            "{:20} {:5.2}  {rs:8.3}  {:8.3}  {rs_error:+7.2}  {q:8.2}  {q_solve:7.2}  {q_error:+7.2}",
            solve.coil,
            solve.frequency / 1e9,
            solve.resistance
        );
        if solve.coil != "coil" {
            worst_rs = if rs_error.abs() > worst_rs.abs() {
                rs_error
            } else {
                worst_rs
            };
            worst_q = if q_error.abs() > worst_q.abs() {
                q_error
            } else {
                worst_q
            };
        }
        if rs_error.abs() > 10.0 && !misses.contains(&solve.coil) {
            misses.push(solve.coil);
        }
    }
    println!("worst over the test coils: Rs {worst_rs:+.2} %, Q {worst_q:+.2} %");
    let unlisted: Vec<&String> = misses
        .iter()
        .filter(|coil| !LISTED_MISSES.contains(&coil.as_str()))
        .collect();
    assert!(unlisted.is_empty(), "Rs outside 10 % of the solve: {unlisted:?}");
}

#[test]
fn inductance_holds_within_1_percent_of_every_solve_in_the_band() {
    let tech = sg13g2();
    let typical = Corner::typical(tech);
    let mut misses = Vec::new();
    let mut worst = (0.0f64, String::new());
    println!("coil                 f/GHz  L model  L solve  error %  band factor");
    for solve in solves().iter().filter(|solve| BAND.contains(&solve.frequency)) {
        let inductance = model::inductance_at(solve.sizes, tech, typical, solve.frequency).total;
        let error = percent(inductance, solve.inductance);
        println!(
            "{:20} {:5.2}  {:7.4}  {:7.4}  {error:+6.2}  {:.4}",
            solve.coil,
            solve.frequency / 1e9,
            inductance * 1e9,
            solve.inductance * 1e9,
            model::band_factor(solve.sizes, 0.011, solve.frequency)
        );
        if error.abs() > worst.0.abs() {
            worst = (error, format!("{} at {:.2} GHz", solve.coil, solve.frequency / 1e9));
        }
        if error.abs() > 1.0 && !misses.contains(&solve.coil) {
            misses.push(solve.coil.clone());
        }
    }
    println!("worst band error of L: {:+.2} % ({})", worst.0, worst.1);
    assert!(misses.is_empty(), "L outside 1 % of the solve in the band: {misses:?}");
}

#[test]
fn skin_factor_holds_to_every_bar_solve() {
    let rows = table("bar_skin.csv", "layer,w_um,t_um,rsh_ohm,f_ghz,r_ac_over_dc");
    assert!(rows.len() > 100);
    let mut worst = 0.0f64;
    for fields in rows {
        let (width, thickness, sheet, frequency) = (
            number(&fields[1]),
            number(&fields[2]),
            number(&fields[3]),
            number(&fields[4]) * 1e9,
        );
        let error = percent(
            model::skin_factor(width, thickness, sheet, frequency),
            number(&fields[5]),
        );
        worst = worst.max(error.abs());
        assert!(error.abs() < 4.0, "{fields:?}: {error:+.2} %");
    }
    println!("skin factor within {worst:.2} % of the bar solves");
}

#[test]
fn skin_factor_is_one_at_dc_and_rises() {
    assert!((model::skin_factor(10.0, 3.0, 0.011, 1e3) - 1.0).abs() < 1e-9);
    let mut previous = 1.0;
    for frequency in [1e9, 3.6e9, 10e9, 30e9] {
        let factor = model::skin_factor(10.0, 3.0, 0.011, frequency);
        assert!(factor > previous, "{frequency}: {factor}");
        previous = factor;
    }

    // a wider strip crowds more at its edges, a higher sheet resistance less
    let base = model::skin_factor(10.0, 3.0, 0.011, 3.6e9);
    assert!(model::skin_factor(20.0, 3.0, 0.011, 3.6e9) > base);
    assert!(model::skin_factor(5.0, 3.0, 0.011, 3.6e9) < base);
    assert!(model::skin_factor(10.0, 3.0, 0.0145, 3.6e9) < base);
}

#[test]
fn crowding_onset_matches_the_hand_figures() {
    // 3.1 Rsh (w + s) / (2 pi mu0 w^2) at 11 mOhm and s = 2 um: 0.24 GHz at 20 um, 1.2 GHz at 5 um
    let sizes = |width: f64| Sizes {
        width,
        spacing: 2.0,
        inner: 100.0,
        turns: 3,
    };
    let wide = model::critical_frequency(sizes(20.0), 0.011);
    let narrow = model::critical_frequency(sizes(5.0), 0.011);
    println!(
        "crowding onset {:.3} GHz at 20 um, {:.3} GHz at 5 um",
        wide / 1e9,
        narrow / 1e9
    );
    assert!((wide / 1e9 - 0.2375).abs() < 0.002, "{wide}");
    assert!((narrow / 1e9 - 1.209).abs() < 0.005, "{narrow}");
}

#[test]
fn crowding_is_nil_for_one_turn_and_grows_with_turns_and_width() {
    let sizes = Sizes {
        width: 10.0,
        spacing: 2.0,
        inner: 106.0,
        turns: 1,
    };
    assert_eq!(model::crowding(sizes, 0.011, 3.6e9), 0.0);
    let two = model::crowding(Sizes { turns: 2, ..sizes }, 0.011, 3.6e9);
    let four = model::crowding(Sizes { turns: 4, ..sizes }, 0.011, 3.6e9);
    assert!(two > 0.0 && four > two, "{two} {four}");
    let narrow = model::crowding(
        Sizes {
            width: 4.0,
            turns: 2,
            ..sizes
        },
        0.011,
        3.6e9,
    );
    assert!(narrow < two, "{narrow} {two}");
    assert!(model::crowding(Sizes { turns: 2, ..sizes }, 0.011, 1e3) < 1e-9);
}

#[test]
fn loss_depends_on_sheet_over_frequency_only() {
    // the eddy problem scales with Rsh / f, so twice both doubles the metal's loss
    let tech = sg13g2();
    for (_, _, drawing) in coils() {
        let sizes = Sizes::from(drawing.deck);
        let corner = |sheet: f64| Corner {
            topmetal2_sheet: 0.011 * sheet,
            topmetal1_sheet: 0.018 * sheet,
            temperature: 27.0,
        };
        let once = model::series(sizes, tech, corner(1.0), 3.6e9);
        let twice = model::series(sizes, tech, corner(2.0), 7.2e9);
        for (one, two) in [(once.topmetal2, twice.topmetal2), (once.topmetal1, twice.topmetal1)] {
            assert!((two / one - 2.0).abs() < 1e-9, "{one} {two}");
        }
        assert_eq!(once.vias, twice.vias);
    }
}

#[test]
fn temperature_scales_the_sheets_by_tc1() {
    let tech = sg13g2();
    let hot = Corner {
        topmetal2_sheet: 0.0145,
        topmetal1_sheet: 0.021,
        temperature: 125.0,
    };
    let (topmetal2, topmetal1) = hot.sheets(tech);
    assert!((topmetal2 - 0.0145 * (1.0 + 0.0038 * 98.0)).abs() < 1e-12);
    assert!((topmetal1 - 0.021 * (1.0 + 0.0037 * 98.0)).abs() < 1e-12);
    let cold = Corner {
        temperature: -40.0,
        ..hot
    };
    assert!(cold.sheets(tech).0 < 0.0145 && topmetal2 > 0.0145);
}

struct LockedCorner {
    name: String,
    corner: Corner,
}

fn locked_corners() -> Vec<LockedCorner> {
    let text = std::fs::read_to_string(root().join("signoff/vco.limits.toml")).unwrap();
    let limits: toml::Table = text.parse().unwrap();
    let corners = limits["corner"].as_array().unwrap();
    assert!(corners.len() >= 5);
    corners
        .iter()
        .map(|corner| {
            let params = corner["params"].as_table().unwrap();
            let float = |value: &toml::Value| value.as_float().or(value.as_integer().map(|v| v as f64)).unwrap();
            LockedCorner {
                name: corner["name"].as_str().unwrap().to_string(),
                corner: Corner {
                    topmetal2_sheet: float(&params["coil_rsh_tm2"]),
                    topmetal1_sheet: float(&params["coil_rsh_tm1"]),
                    temperature: float(&corner["temp"]),
                },
            }
        })
        .collect()
}

/// Rs and L from LA to LB of one inductor3 without its shunt part, by ngspice at f0.
fn simulated_series(name: &str, size: &str, corner: Corner, f0: f64, card: &str) -> (f64, f64) {
    let model = std::env::temp_dir().join(format!("luncoil-loss-{name}-{}.spice", std::process::id()));
    std::fs::write(&model, spice::inductor3(sg13g2())).unwrap();
    let deck = format!(
        "* series resistance at f0
.temp {temperature}
.param coil_rsh_tm2={topmetal2} coil_rsh_tm1={topmetal1}
{card}
.include {model}
X1 a c 0 0 inductor3 {size} f0={f0} shunt=0
V1 a 0 dc 0 ac 1
R1 c 0 1e12
.ac lin 1 {f0} {f0}
.control
run
let rs = real(v(a)/(-i(v1)))
let ls = imag(v(a)/(-i(v1)))/(2*pi*{f0})
print rs ls
.endc
.end
",
        temperature = corner.temperature,
        topmetal2 = corner.topmetal2_sheet,
        topmetal1 = corner.topmetal1_sheet,
        model = model.display()
    );
    let text = ngspice(&format!("loss-{name}"), &deck);
    std::fs::remove_file(model).unwrap();
    (printed(&text, "rs"), printed(&text, "ls"))
}

fn simulated_rs(name: &str, size: &str, corner: Corner, f0: f64, card: &str) -> f64 {
    simulated_series(name, size, corner, f0, card).0
}

#[test]
fn spice_loss_computes_what_the_rust_model_does_at_every_locked_corner() {
    let tech = sg13g2();
    let drawn = coils();
    for locked in locked_corners() {
        for (_, coil, drawing) in drawn.iter().filter(|(_, coil, _)| coil.name != "coil").take(4) {
            let sizes = Sizes::from(drawing.deck);
            let name = format!("{}-{}", locked.name, coil.name);
            let (spice, spice_l) = simulated_series(&name, &instance(sizes), locked.corner, 3.6e9, NO_CARD);
            let rust = model::series(sizes, tech, locked.corner, 3.6e9).total();
            let rust_l = model::inductance_at(sizes, tech, locked.corner, 3.6e9).total;
            println!(
                "{:10} {:20} Rs {spice:.4} ohm L {:.4} nH by ngspice, {rust:.4} ohm {:.4} nH by luncoil",
                locked.name,
                coil.name,
                spice_l * 1e9,
                rust_l * 1e9
            );
            assert!((spice / rust - 1.0).abs() < 1e-3, "{name}: {spice} {rust}");
            assert!((spice_l / rust_l - 1.0).abs() < 1e-4, "{name}: L {spice_l} {rust_l}");
        }
    }
}

#[test]
fn the_card_scales_the_shipped_coil_to_the_solve_at_every_corner() {
    let tech = sg13g2();
    let card = std::fs::read_to_string(root().join("models/coil_card.spice")).unwrap();
    let (_, _, drawing) = coils().into_iter().find(|(_, coil, _)| coil.name == "coil").unwrap();
    let sizes = Sizes::from(drawing.deck);
    let size = instance(sizes);
    let typical = Corner::typical(tech);
    let ratio: Vec<f64> = (1..=3)
        .map(|index| {
            let frequency = card_value(&card, &format!("card_f{index}"));
            card_value(&card, &format!("card_rs{index}")) / model::series(sizes, tech, typical, frequency).total()
        })
        .collect();
    println!("card over model at 3.15, 3.6 and 4.05 GHz: {ratio:.4?}");

    // at the card's own frequencies the typical corner gives the solve
    for (index, frequency) in BAND.iter().enumerate() {
        let want = card_value(&card, &format!("card_rs{}", index + 1));
        let want_l = card_value(&card, &format!("card_ls{}", index + 1));
        let (got, got_l) = simulated_series(&format!("card{index}"), &size, typical, *frequency, &card);
        assert!((got / want - 1.0).abs() < 1e-4, "{frequency}: {got} {want}");
        assert!((got_l / want_l - 1.0).abs() < 1e-4, "{frequency}: L {got_l} {want_l}");
    }

    // linear between them, held beyond, and the model's own corner scaling
    let between = (BAND[0] + BAND[1]) / 2.0;
    let cases = [
        ("between", typical, between, (ratio[0] + ratio[1]) / 2.0),
        ("below", typical, 1e9, ratio[0]),
        ("above", typical, 6e9, ratio[2]),
    ];
    for (name, corner, frequency, scale) in cases {
        let want = scale * model::series(sizes, tech, corner, frequency).total();
        let got = simulated_rs(&format!("card-{name}"), &size, corner, frequency, &card);
        assert!((got / want - 1.0).abs() < 1e-4, "{name}: {got} {want}");
    }
    for locked in locked_corners() {
        let want = ratio[1] * model::series(sizes, tech, locked.corner, 3.6e9).total();
        let got = simulated_rs(&format!("card-{}", locked.name), &size, locked.corner, 3.6e9, &card);
        assert!((got / want - 1.0).abs() < 1e-4, "{}: {got} {want}", locked.name);
    }
}

/// Rs and L from LA to LB at 3.6 GHz by the impedance solve over the coil's own GDS.
fn solved_at(name: &str, drawing: &luncoil::coil::geometry::Drawing, topmetal2: f64, topmetal1: f64) -> (f64, f64) {
    let folder = std::env::temp_dir().join(format!("luncoil-solve-{name}-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let gds = folder.join(format!("{}.gds", drawing.name));
    views::gds(drawing).save(&gds).unwrap();
    let output = Command::new(root().join("build/venv/bin/python"))
        .arg(root().join("verify/impedance.py"))
        .arg(&gds)
        .args(["--whole", "--frequency", "3.6"])
        .args(["--rsh-tm2", &topmetal2.to_string(), "--rsh-tm1", &topmetal1.to_string()])
        .output()
        .expect("build/venv must exist: make python-packages");
    std::fs::remove_dir_all(&folder).unwrap();
    let said = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(
        output.status.success(),
        "{said}{}",
        String::from_utf8_lossy(&output.stderr)
    );
    (printed(&said, "r_3.60ghz_ohm"), printed(&said, "l_3.60ghz_nh") * 1e-9)
}

#[test]
fn model_follows_the_solve_to_the_slow_hot_and_fast_cold_corners() {
    // a second simulation at the two ends of the sheet resistance: the solve at the
    // corner's sheets at temperature against the model at that corner
    let tech = sg13g2();
    let drawn = coils();
    let corners = locked_corners();
    for name in ["slow_hot", "fast_cold"] {
        let locked = corners
            .iter()
            .find(|locked| locked.name == name)
            .unwrap_or_else(|| panic!("no corner {name}"));
        let (topmetal2, topmetal1) = locked.corner.sheets(tech);
        for coil_name in ["coil", "coil_t2w20r150"] {
            let (_, _, drawing) = drawn.iter().find(|(_, coil, _)| coil.name == coil_name).unwrap();
            let (solved, _) = solved_at(&format!("{name}-{coil_name}"), drawing, topmetal2, topmetal1);
            let rs = model::series(Sizes::from(drawing.deck), tech, locked.corner, 3.6e9).total();
            let error = percent(rs, solved);
            println!(
                "{name:10} {coil_name:16} Rs {rs:.4} ohm by the model, {solved:.4} ohm by the solve, {error:+.2} %"
            );
            assert!(error.abs() < 10.0, "{name} {coil_name}: {error:+.2} %");
        }
    }
}
