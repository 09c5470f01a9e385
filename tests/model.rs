//! The first inductor3 model against the current-sheet expression worked by hand.

use std::process::Command;

const DECK: &str = "* inductor3 model, half inductance of the default coil
.include MODEL
.include CELL
X1 a 0 b 0 coil
V1 a 0 dc 0 ac 1
R1 b 0 1g
.ac lin 1 1e9 1e9
.control
run
let half = imag(v(a)/(-i(v1)))/(2*pi*1e9)
print half
.endc
.end
";

/// Mohan's current-sheet expression for an octagon, in H.
fn current_sheet(outer: f64, inner: f64, turns: f64) -> f64 {
    let average = (outer + inner) / 2.0;
    let fill = (outer - inner) / (outer + inner);
    4e-7 * std::f64::consts::PI * turns * turns * average * 1.07 / 2.0 * ((2.29 / fill).ln() + 0.19 * fill * fill)
}

#[test]
fn half_of_the_default_coil_is_half_the_current_sheet_inductance() {
    let root = env!("CARGO_MANIFEST_DIR");
    let folder = std::env::temp_dir().join(format!("luncoil-model-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let deck = DECK
        .replace("MODEL", &format!("{root}/models/inductor3.spice"))
        .replace("CELL", &format!("{root}/cells/coil.spice"));
    std::fs::write(folder.join("half.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("half.sp")
        .current_dir(&folder)
        .output()
        .expect("ngspice must be installed");
    let text = String::from_utf8_lossy(&output.stdout);
    let half: f64 = text
        .lines()
        .find_map(|line| line.trim().strip_prefix("half = "))
        .unwrap_or_else(|| panic!("ngspice printed no half inductance:\n{text}"))
        .split(',')
        .next()
        .unwrap()
        .trim()
        .parse()
        .unwrap();
    std::fs::remove_dir_all(&folder).unwrap();

    // default coil: radius 75 um, 2 turns of 10 um at 2 um
    let whole = current_sheet(150e-6, 150e-6 - 2.0 * 2.0 * 10e-6 - 2.0 * 2e-6, 2.0);
    assert!(
        (half - whole / 2.0).abs() < 0.01 * whole / 2.0,
        "model {half:e} H, by hand {:e} H",
        whole / 2.0
    );
}
