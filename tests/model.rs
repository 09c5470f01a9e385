//! The inductor3 model: its SPICE against its Rust, and its figures against hand calculations.

mod common;

use common::{area, card_value, coils, instance, ngspice, number, on, printed, root, sg13g2, sizes, table, NO_CARD};
use luncoil::coil::model::{self, Sizes, EPSILON0};
use luncoil::coil::spice;

fn model_file(name: &str) -> std::path::PathBuf {
    let path = std::env::temp_dir().join(format!("luncoil-inductor3-{name}-{}.spice", std::process::id()));
    std::fs::write(&path, spice::inductor3(sg13g2())).unwrap();
    path
}

/// Inductance of each pair of ports, DC resistance, total Cox, and the capacitance
/// from LA to LB at 1 GHz with LC and B left open, of one inductor3 by ngspice.
/// The last instance's halves take 1 H, so that their admittance is more than five orders
/// below Cp's.
fn simulated(name: &str, sizes: Sizes, card: &str) -> [f64; 6] {
    let model = model_file(name);
    let size = instance(sizes);
    let open = format!(
        "w={}u s={}u d={}u nr_r={} l0=1",
        sizes.width, sizes.spacing, sizes.inner, sizes.turns
    );
    let deck = format!(
        "* inductor3 figures
.param coil_rsh_tm2=0.011 coil_rsh_tm1=0.018
{card}
.include {model}
X1 a1 c1 0 0 inductor3 {size} f0=1 shunt=0
V1 a1 0 dc 0 ac 1
R1 c1 0 1e12
X2 a2 0 b2 0 inductor3 {size} f0=1 shunt=0
V2 a2 0 dc 0 ac 1
R2 b2 0 1e12
X3 t t t 0 inductor3 {size}
V3 t 0 dc 0 ac 1
X4 d c4 0 b4 inductor3 {open}
V4 d 0 dc 0 ac 1
R4 c4 0 1e12
R5 b4 0 1e12
.ac dec 1 1e6 1e9
.control
run
let omega = 2*pi*real(frequency)
let total = imag(v(a1)/(-i(v1)))[0]/omega[0]
let first = imag(v(a2)/(-i(v2)))[0]/omega[0]
let rdc = real(v(a1)/(-i(v1)))[0]
let cox = imag(-i(v3))[0]/omega[0]
let across = imag(-i(v4))[3]/omega[3]
print total first rdc cox across
.endc
.end
",
        model = model.display()
    );
    let text = ngspice(name, &deck);
    std::fs::remove_file(model).unwrap();
    let total = printed(&text, "total");
    let first = printed(&text, "first");
    let mutual = (total - 2.0 * first) / 2.0;
    [
        total,
        first,
        mutual / first,
        printed(&text, "rdc"),
        printed(&text, "cox"),
        printed(&text, "across"),
    ]
}

fn close(what: &str, got: f64, want: f64, tolerance: f64) {
    assert!(
        (got - want).abs() <= tolerance * want.abs(),
        "{what}: {got:e} against {want:e}"
    );
}

#[test]
fn spice_model_computes_what_the_rust_model_does() {
    let tech = sg13g2();
    for (_, coil, drawing) in coils() {
        let sizes = Sizes::from(drawing.deck);
        let [total, first, coupling, rdc, cox, across] = simulated(&coil.name, sizes, NO_CARD);
        let inductance = model::inductance(sizes, tech);
        let name = &coil.name;
        close(&format!("{name} L"), total, inductance.total, 1e-4);
        close(&format!("{name} L1"), first, inductance.half, 1e-4);
        close(&format!("{name} k"), coupling, inductance.coupling, 1e-3);
        let resistance = model::resistance(sizes, tech, 0.011, 0.018);
        close(&format!("{name} Rdc"), rdc, resistance.total(), 1e-3);
        let shunt = model::shunt(sizes, tech);
        close(&format!("{name} Cox"), cox, shunt.cox, 1e-2);
        close(
            &format!("{name} Cp"),
            across,
            shunt.cp + shunt.differential(1e9).1,
            1e-3,
        );
    }
}

#[test]
fn the_card_replaces_the_expression_only_for_its_own_sizes() {
    let sizes = Sizes {
        width: 10.0,
        spacing: 2.0,
        inner: 106.0,
        turns: 2,
    };
    let card = ".param card_w=10u card_s=2u card_d=106u card_nr=2 card_l1=0.3n card_l2=0.31n card_k=0.55
.param card_f1=1 card_f2=2 card_f3=3 card_rs1=1 card_rs2=1 card_rs3=1
.param card_ls1=0.9454549150n card_ls2=0.9454549150n card_ls3=0.9454549150n";
    // card frequencies of 1 to 3 Hz, where the band factor is 1, so the card's L holds as written
    let [total, first, ..] = simulated("card", sizes, card);
    close("card L1", first, 0.3e-9, 1e-6);
    close(
        "card L",
        total,
        0.3e-9 + 0.31e-9 + 2.0 * 0.55 * (0.3e-9f64 * 0.31e-9).sqrt(),
        1e-6,
    );

    // one grid step away the expression holds
    let near = Sizes { inner: 106.01, ..sizes };
    let [total, ..] = simulated("card_near", near, card);
    close("expression L", total, model::inductance(near, sg13g2()).total, 1e-4);
}

#[test]
fn extraction_holds_the_shunt_part_once() {
    let tech = sg13g2();
    let (_, coil, drawing) = coils().into_iter().next().unwrap();
    let model = model_file("extraction");
    let folder = std::env::temp_dir().join(format!("luncoil-extracted-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let extracted = folder.join("extracted.spice");
    std::fs::write(
        &extracted,
        spice::extracted(&drawing, tech, "designs/coil.toml").replace(".subckt coil ", ".subckt coil_extracted "),
    )
    .unwrap();
    let deck = format!(
        "* schematic against extraction
.param coil_rsh_tm2=0.011 coil_rsh_tm1=0.018
{NO_CARD}
.include {model}
.include {schematic}
.include {extracted}
X1 a1 c1 0 0 coil
V1 a1 0 dc 0 ac 1
R1 c1 0 1e12
X2 a2 c2 0 0 coil_extracted
V2 a2 0 dc 0 ac 1
R2 c2 0 1e12
.ac lin 3 3.6e9 15e9
.control
run
let drawn = v(a1)/(-i(v1))
let own = v(a2)/(-i(v2))
let apart = vecmax(mag(drawn - own)/mag(drawn))
let points = length(frequency)
print apart points
.endc
.end
",
        model = model.display(),
        schematic = root().join("cells/coil.spice").display(),
        extracted = extracted.display(),
    );
    let text = ngspice("extraction", &deck);
    std::fs::remove_file(model).unwrap();
    std::fs::remove_dir_all(folder).unwrap();
    assert_eq!(printed(&text, "points"), 3.0);
    let apart = printed(&text, "apart");
    assert!(apart < 1e-6, "{}: schematic and extraction {apart:e} apart", coil.name);
}

/// Metal area of a layer inside IND for a coil whose leads leave IND as straight runs downwards.
fn area_in_ind(drawing: &luncoil::coil::geometry::Drawing, layer: luncoil::tech::Layer) -> f64 {
    let bottom = drawing.ind.iter().map(|point| point.1).min().unwrap();
    on(drawing, &[layer])
        .iter()
        .map(|polygon| {
            let clipped: Vec<(i64, i64)> = polygon.points.iter().map(|&(x, y)| (x, y.max(bottom))).collect();
            area(&clipped)
        })
        .sum::<f64>()
        / 1e6
}

#[test]
fn dc_resistance_of_the_default_coil_against_squares_on_its_polygons() {
    let tech = sg13g2();
    let (_, _, drawing) = coils().into_iter().next().unwrap();
    let width = drawing.deck.w_um;

    // Squares are area over width squared. Current leaves each metal at the centre
    // of a via array, so half a landing square on each metal carries none, nor
    // does the 2 um of centre tap inside IND.
    let vias = on(&drawing, &[tech.topvia2]).len() as f64;
    let arrays = 2.0 * drawing.deck.nr_r as f64;
    let topmetal2 = area_in_ind(&drawing, tech.topmetal2) / (width * width) - arrays / 2.0 - 2.0 / width;
    let topmetal1 = area_in_ind(&drawing, tech.topmetal1) / (width * width) - arrays / 2.0;
    let hand = 0.011 * topmetal2 + 0.018 * topmetal1 + arrays * 1.1 / (vias / arrays);

    let model = model::resistance(Sizes::from(drawing.deck), tech, 0.011, 0.018).total();
    println!("default coil: {topmetal2:.1} squares of TopMetal2, {topmetal1:.1} of TopMetal1, {vias} vias");
    println!("Rdc by hand {hand:.4} ohm, by the model {model:.4} ohm");
    close("Rdc", model, hand, 0.03);
}

#[test]
fn plate_capacitance_of_the_default_coil_against_a_hand_calculation() {
    let tech = sg13g2();
    let (_, _, drawing) = coils().into_iter().next().unwrap();
    let width = drawing.deck.w_um;
    let topmetal2 = area_in_ind(&drawing, tech.topmetal2);

    // TopMetal1 under TopMetal2: the crossing, four landings, and the two leads under ring 0
    let topmetal1 = area_in_ind(&drawing, tech.topmetal1) - 7.0 * width * width;
    let oxide = 4.1 * EPSILON0;
    let hand = oxide * (topmetal2 / 11.23 + topmetal1 / 6.43) * 1e-6;
    let model = model::plate(Sizes::from(drawing.deck), tech);
    println!(
        "parallel plate by hand {:.2} fF, by the model {:.2} fF",
        hand * 1e15,
        model * 1e15
    );
    close("plate", model, hand, 0.05);
}

struct Sum {
    coil: String,
    sizes: Sizes,
    total: f64,
    coupling: f64,
}

fn filament_sums() -> Vec<Sum> {
    table("filament_sums.csv", "coil,w_um,s_um,d_um,nr_r,l_total_nh,l1_nh,l2_nh,k")
        .iter()
        .map(|fields| Sum {
            coil: fields[0].clone(),
            sizes: sizes(fields),
            total: number(&fields[5]) * 1e-9,
            coupling: number(&fields[8]),
        })
        .collect()
}

#[test]
fn filament_sums_cover_every_coil_with_its_own_sizes() {
    let sums = filament_sums();
    let drawn = coils();
    assert_eq!(sums.len(), drawn.len());
    for (sum, (_, coil, drawing)) in sums.iter().zip(drawn) {
        assert_eq!(sum.coil, coil.name);
        assert_eq!(sum.sizes, Sizes::from(drawing.deck), "{}", coil.name);
    }
}

#[test]
fn corrected_path_sum_holds_within_3_percent_of_every_filament_sum() {
    let mut misses = Vec::new();
    for sum in filament_sums() {
        let bare = model::path_sum(sum.sizes, sg13g2());
        let inductance = model::inductance(sum.sizes, sg13g2());
        let error = 100.0 * (inductance.total / sum.total - 1.0);
        let k_error = inductance.coupling - sum.coupling;
        println!(
            "{:20} path sum {:+6.2} %, corrected {:+6.2} %, k {:+.4}",
            sum.coil,
            100.0 * (bare / sum.total - 1.0),
            error,
            k_error
        );
        if error.abs() > 3.0 || k_error.abs() > 0.03 {
            misses.push(sum.coil);
        }
    }
    assert!(misses.is_empty(), "outside 3 % or 0.03 in k: {misses:?}");
}

#[test]
fn common_mode_resonance_of_the_shipped_coil_lies_near_twice_the_differential_one() {
    let sizes = Sizes {
        width: 10.0,
        spacing: 2.0,
        inner: 106.0,
        turns: 2,
    };
    let model = model_file("common_mode");
    let card = std::fs::read_to_string(root().join("models/coil_card.spice")).unwrap();
    let size = instance(sizes);

    // 1 pF from each end to ground, LC grounded: the differential mode sees L1 + L2 + 2M
    // with 0.5 pF, the common mode (L - M) / 2 with 2 pF
    let deck = format!(
        "* tank modes
.param coil_rsh_tm2=0.011 coil_rsh_tm1=0.018
{card}
.include {model}
X1 a 0 b 0 inductor3 {size} shunt=0
Ca a 0 1p
Cb b 0 1p
Id 0 a dc 0 ac 1
Ie b 0 dc 0 ac 1
X2 c 0 e 0 inductor3 {size} shunt=0
Cc c 0 1p
Ce e 0 1p
Ic 0 c dc 0 ac 1
Ig 0 e dc 0 ac 1
.ac dec 2000 1e9 2e11
.control
run
let differential = mag(v(a) - v(b))
let common = mag(v(c) + v(e))
meas ac fd max_at differential
meas ac fc max_at common
print fd fc
.endc
.end
",
        model = model.display()
    );
    let text = ngspice("common_mode", &deck);
    std::fs::remove_file(model).unwrap();
    let (differential, common) = (printed(&text, "fd"), printed(&text, "fc"));

    // at its default f0 of 3.6 GHz the model scales the card's halves to the solve's L there
    let (first, second, coupling) = (
        card_value(&card, "card_l1"),
        card_value(&card, "card_l2"),
        card_value(&card, "card_k"),
    );
    let low = first + second + 2.0 * coupling * (first * second).sqrt();
    let scale = card_value(&card, "card_ls2") / low;
    let (first, second) = (first * scale, second * scale);
    let mutual = coupling * (first * second).sqrt();
    let hand_differential = 1.0 / (2.0 * std::f64::consts::PI * ((first + second + 2.0 * mutual) * 0.5e-12).sqrt());
    let hand_common = 1.0
        / (2.0
            * std::f64::consts::PI
            * ((first * second - mutual * mutual) / (first + second + 2.0 * mutual) * 2e-12).sqrt());
    println!(
        "differential {:.2} GHz (by hand {:.2}), common mode {:.2} GHz (by hand {:.2})",
        differential / 1e9,
        hand_differential / 1e9,
        common / 1e9,
        hand_common / 1e9
    );
    close("differential", differential, hand_differential, 0.01);
    close("common mode", common, hand_common, 0.01);
    let ratio = common / differential;
    assert!(
        (1.6..=2.2).contains(&ratio),
        "common mode {ratio} times the differential"
    );
}

fn numeric_mutual(first: model::Segment, second: model::Segment) -> f64 {
    // midpoint rule on 4000 by 4000 points, lengths in um
    let steps = 4000;
    let (l, m) = (first.length(), second.length());
    let unit = |segment: model::Segment, length: f64| {
        (
            (segment.end.0 - segment.start.0) / length,
            (segment.end.1 - segment.start.1) / length,
        )
    };
    let (u, v) = (unit(first, l), unit(second, m));
    let mut sum = 0.0;
    for i in 0..steps {
        let a = (i as f64 + 0.5) / steps as f64 * l;
        let p = (first.start.0 + a * u.0, first.start.1 + a * u.1);
        for j in 0..steps {
            let b = (j as f64 + 0.5) / steps as f64 * m;
            let q = (second.start.0 + b * v.0, second.start.1 + b * v.1);
            sum += 1.0 / (p.0 - q.0).hypot(p.1 - q.1);
        }
    }
    1e-7 * 1e-6 * (u.0 * v.0 + u.1 * v.1) * sum * (l / steps as f64) * (m / steps as f64)
}

fn segment(x0: f64, y0: f64, x1: f64, y1: f64) -> model::Segment {
    model::Segment {
        start: (x0, y0),
        end: (x1, y1),
    }
}

#[test]
fn mutual_of_parallel_filaments_against_the_textbook_formula() {
    // two 100 um filaments side by side at 10 um: mu0 l / 2 pi (asinh(l/d) - sqrt(1 + d^2/l^2) + d/l)
    let (l, d) = (100.0f64, 10.0f64);
    let hand = 2e-7 * l * 1e-6 * ((l / d).asinh() - (1.0 + d * d / (l * l)).sqrt() + d / l);
    let first = segment(0.0, 0.0, l, 0.0);
    let second = segment(0.0, d, l, d);
    close("parallel", model::mutual(first, second, 0.1), hand, 1e-9);
    close("parallel, other order", model::mutual(second, first, 0.1), hand, 1e-9);
    close(
        "antiparallel",
        model::mutual(first, segment(l, d, 0.0, d), 0.1),
        -hand,
        1e-9,
    );
    assert_eq!(model::mutual(first, segment(50.0, 5.0, 50.0, 60.0), 0.1), 0.0);
}

#[test]
fn mutual_of_inclined_filaments_against_a_numeric_integral() {
    // an octagon's flat and the next side, touching, and two apart at 45 and 135 degrees
    let cases = [
        (segment(-20.0, -50.0, 20.0, -50.0), segment(20.0, -50.0, 50.0, -20.0)),
        (segment(-20.0, -50.0, 20.0, -50.0), segment(42.0, -18.0, 18.0, -42.0)),
        (segment(0.0, 0.0, 30.0, 0.0), segment(40.0, 15.0, 60.0, 35.0)),
    ];
    for (first, second) in cases {
        let numeric = numeric_mutual(first, second);
        let closed = model::mutual(first, second, 0.1);
        println!("{first:?} {second:?}: closed {closed:e}, numeric {numeric:e}");
        close("inclined", closed, numeric, 2e-3);
        close("inclined, other order", model::mutual(second, first, 0.1), closed, 1e-9);
    }
}
