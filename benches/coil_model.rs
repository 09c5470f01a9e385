//! Times luncoil's coil model against the filament sum and the impedance solve on the coils of the coil bench.
//! Run by `make bench-coil`, which draws the GDS that both read.

use std::hint::black_box;
use std::path::Path;
use std::process::Command;
use std::time::Instant;

use luncoil::coil::{self, model};
use luncoil::{spec, tech};

const COILS: [&str; 6] = [
    "designs/coil.toml",
    "tests/cases/coils/coil_t2w6r50.toml",
    "tests/cases/coils/coil_t2w20r150.toml",
    "tests/cases/coils/coil_t3w10r120.toml",
    "tests/cases/coils/coil_t4w6r100.toml",
    "tests/cases/coils/coil_t5w4r80.toml",
];

// model evaluations per coil, enough to be well above the clock's resolution
const REPEATS: u32 = 100_000;

fn main() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let tech = tech::lookup("ihp-sg13g2").unwrap();
    let typical = model::Corner::typical(tech);
    let (mut model_total, mut filament_total, mut solve_total) = (0.0, 0.0, 0.0);
    println!("{:20} {:>14} {:>14} {:>14}", "coil", "model us", "filaments ms", "solve ms");
    for file in COILS {
        let description = spec::read(&root.join(file)).unwrap();
        let drawing = coil::draw(&description, tech).unwrap();
        let sizes = model::Sizes::from(drawing.deck);

        let started = Instant::now();
        for _ in 0..REPEATS {
            let sizes = black_box(sizes);
            black_box(model::inductance(sizes, tech));
            black_box(model::resistance(sizes, tech, 0.011, 0.018));
            for frequency in [3.15e9, 3.6e9, 4.05e9] {
                black_box(model::series(sizes, tech, typical, frequency));
            }
            black_box(model::shunt(sizes, tech));
        }
        let model_seconds = started.elapsed().as_secs_f64() / REPEATS as f64;

        let gds = root.join("build/gds").join(format!("{}.gds", description.name));
        let filament_seconds = timed(root, "verify/neumann.py", &gds);
        let solve_seconds = timed(root, "verify/impedance.py", &gds);

        println!(
            "{:20} {:>14.3} {:>14.1} {:>14.1}",
            description.name,
            model_seconds * 1e6,
            filament_seconds * 1e3,
            solve_seconds * 1e3
        );
        model_total += model_seconds;
        filament_total += filament_seconds;
        solve_total += solve_seconds;
    }
    println!(
        "the filament sum takes {:.0} times and the impedance solve {:.0} times as long as the model over these {} coils",
        filament_total / model_total,
        solve_total / model_total,
        COILS.len()
    );
}

/// Wall time of one verify/ script on a GDS, Python start-up included.
fn timed(root: &Path, script: &str, gds: &Path) -> f64 {
    let started = Instant::now();
    let run = Command::new(root.join("build/venv/bin/python"))
        .arg(root.join(script))
        .arg(gds)
        .output()
        .expect("make python-packages sets up build/venv");
    let seconds = started.elapsed().as_secs_f64();
    assert!(
        run.status.success(),
        "{script} failed on {}: {}",
        gds.display(),
        String::from_utf8_lossy(&run.stderr)
    );
    seconds
}
