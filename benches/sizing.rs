use std::path::Path;
use std::time::Instant;

use luncoil::sizing::{anneal, cost, description, devices};

const EVALUATIONS: usize = 700;

fn main() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let vco = description::read(&root.join("designs/vco36.toml")).unwrap();
    let tables = devices::committed().unwrap();
    let context = cost::Context::new(&vco, &tables).unwrap();
    let mut schedule = vco.schedule.clone();
    schedule.evaluations = EVALUATIONS;

    let default = std::thread::available_parallelism().map_or(1, |count| count.get());
    let mut counts = vec![1];
    if default > 1 {
        counts.push(default);
    }

    println!("designs/vco36.toml, first-order model only, {EVALUATIONS} evaluations");
    println!(
        "{:>8} {:>12} {:>14} {:>12}",
        "workers", "wall s", "evaluations/s", "best cost"
    );
    for workers in counts {
        let started = Instant::now();
        let outcome = anneal::anneal(&vco.variables, &vco.start, &schedule, workers, false, |values| {
            cost::cost(&context, values)
        })
        .unwrap();
        let seconds = started.elapsed().as_secs_f64();
        println!(
            "{workers:>8} {seconds:>12.3} {:>14.0} {:>12.4}",
            outcome.evaluations as f64 / seconds,
            outcome.best_cost
        );
    }
}
