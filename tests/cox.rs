//! luncoil's Cox of the default coil against Magic's extraction and a 2D field solve.

mod common;

use std::process::Command;

use common::{coils, root, sg13g2};
use luncoil::coil::model::{self, PERIMETER, Sizes};
use luncoil::coil::views;

/// A SPICE capacitance such as 36.3652f or 0.1273p, in F.
fn farads(text: &str) -> Option<f64> {
    let (number, scale) = match text.chars().last()? {
        'f' => (&text[..text.len() - 1], 1e-15),
        'p' => (&text[..text.len() - 1], 1e-12),
        'n' => (&text[..text.len() - 1], 1e-9),
        _ => (text, 1.0),
    };
    number.parse::<f64>().ok().map(|value| value * scale)
}

/// All capacitance in a netlist that Magic wrote, which must hold some.
fn magic_total(netlist: &str) -> Result<f64, String> {
    let mut total = 0.0;
    let mut found = 0;
    for line in netlist.lines().filter(|line| line.starts_with('C')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let value = words
            .get(3)
            .and_then(|word| farads(word))
            .ok_or_else(|| format!("unreadable capacitor '{line}'"))?;
        total += value;
        found += 1;
    }
    if found == 0 {
        return Err("Magic wrote no capacitor".into());
    }
    Ok(total)
}

#[test]
fn magic_netlists_are_read_or_refused() {
    assert_eq!(
        magic_total("C0 LC B 36.5f\nC1 LA B 0.0015p\n").unwrap(),
        36.5e-15 + 1.5e-15
    );
    assert!(magic_total("* no capacitor\n").is_err());
    assert!(magic_total("C0 LC B lots\n").is_err());
    assert!(magic_total("C0 LC B\n").is_err());
}

fn magic_capacitance(name: &str) -> f64 {
    let (_, coil, drawing) = coils().into_iter().find(|(_, coil, _)| coil.name == name).unwrap();
    let folder = std::env::temp_dir().join(format!("luncoil-magic-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let gds = folder.join(format!("{}.gds", coil.name));
    views::gds(&drawing).save(&gds).unwrap();
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let output = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(format!("{pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"))
        .arg(root().join("verify/magic_cap.tcl"))
        .env("COIL_GDS", &gds)
        .env("COIL_CELL", &coil.name)
        .current_dir(&folder)
        .output()
        .expect("magic must be installed");
    let said = String::from_utf8_lossy(&output.stdout);
    assert!(said.contains("magic_cap: done"), "Magic failed:\n{said}");
    let netlist = std::fs::read_to_string(folder.join("coil_cap.spice")).unwrap();
    std::fs::remove_dir_all(&folder).unwrap();
    magic_total(&netlist).unwrap()
}

#[test]
fn cox_of_the_default_coil_against_magic() {
    let (_, _, drawing) = coils().into_iter().next().unwrap();
    let cox = model::shunt(Sizes::from(drawing.deck), sg13g2()).cox;
    let magic = magic_capacitance("coil");
    let ratio = cox / magic;
    println!(
        "default coil: Cox {:.1} fF by luncoil, {:.1} fF by Magic, ratio {ratio:.2}",
        cox * 1e15,
        magic * 1e15
    );

    // Magic counts far less fringe than the field solve below, which puts luncoil
    // near twice Magic; half or double luncoil's Cox would leave this window.
    assert!((1.4..=2.8).contains(&ratio), "ratio {ratio}");
}

#[test]
fn cox_of_the_default_coil_against_a_field_solve() {
    let (_, _, drawing) = coils().into_iter().next().unwrap();
    let sizes = Sizes::from(drawing.deck);
    let cox = model::shunt(sizes, sg13g2()).cox;
    let output = Command::new("python3")
        .arg(root().join("verify/laplace.py"))
        .args(["--strips", "2", "--width", "10", "--gap", "2"])
        .output()
        .expect("python3 must be installed");
    let said = String::from_utf8_lossy(&output.stdout);
    assert!(
        output.status.success(),
        "{said}{}",
        String::from_utf8_lossy(&output.stderr)
    );
    let per_um: f64 = said
        .trim()
        .strip_prefix("c_per_um_ff = ")
        .and_then(|value| value.parse().ok())
        .unwrap_or_else(|| panic!("unreadable field solve: {said}"));

    // the cross-section of both windings, along the mean perimeter of the band
    let band = sizes.radius() - (2.0 * sizes.width + sizes.spacing) / 2.0;
    let solved = per_um * PERIMETER * band * 1e-15;
    let ratio = cox / solved;
    println!(
        "default coil: Cox {:.1} fF by luncoil, {:.1} fF by the 2D field solve, ratio {ratio:.2}",
        cox * 1e15,
        solved * 1e15
    );
    assert!((0.75..=1.5).contains(&ratio), "ratio {ratio}");
}
