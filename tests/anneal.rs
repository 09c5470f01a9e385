//! The annealer: repeatable runs, candidates on their grid, known minima, re-annealing and refusals.

use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

use luncoil::sizing::anneal::{Outcome, Schedule, Variable, anneal};

fn schedule(seed: u64, evaluations: usize) -> Schedule {
    Schedule {
        seed,
        evaluations,
        batch: 8,
        reanneal_every: 50,
        temperature_ratio: 1e-5,
        anneal_scale: 100.0,
        cost_precision: 1e-12,
    }
}

// two integers, two reals in a shifted quadratic, and a Rosenbrock valley in two more
fn space() -> Vec<Variable> {
    vec![
        Variable::integer("turns", 1, 8),
        Variable::integer("fingers", 2, 40),
        Variable::real("radius", -5.0, 5.0, 1e-4),
        Variable::real("width", -5.0, 5.0, 1e-4),
        Variable::real("valley_x", -2.0, 2.0, 1e-5),
        Variable::real("valley_y", -1.0, 3.0, 1e-5),
    ]
}

const MINIMUM: [f64; 6] = [5.0, 17.0, 1.25, -0.5, 1.0, 1.0];

fn bowl(x: &[f64]) -> f64 {
    let quadratic =
        (x[0] - 5.0).powi(2) + ((x[1] - 17.0) / 4.0).powi(2) + (x[2] - 1.25).powi(2) + 2.0 * (x[3] + 0.5).powi(2);
    let valley = (1.0 - x[4]).powi(2) + 100.0 * (x[5] - x[4] * x[4]).powi(2);
    quadratic + valley
}

fn start() -> Vec<f64> {
    vec![1.0, 40.0, -4.0, 4.0, -1.5, 2.5]
}

// four reals whose costs differ by three decades each
fn scaled_space() -> Vec<Variable> {
    ["a", "b", "c", "d"]
        .iter()
        .map(|name| Variable::real(name, 0.0, 1.0, 1e-6))
        .collect()
}

fn scaled(x: &[f64]) -> f64 {
    1e6 * (x[0] - 0.3).powi(2) + 1e3 * (x[1] - 0.6).powi(2) + (x[2] - 0.7).powi(2) + 1e-3 * (x[3] - 0.2).powi(2)
}

fn bits(outcome: &Outcome) -> Vec<u64> {
    let mut bits: Vec<u64> = outcome.best.iter().map(|x| x.to_bits()).collect();
    bits.extend(outcome.temperatures.iter().map(|t| t.to_bits()));
    bits.push(outcome.best_cost.to_bits());
    bits.push(outcome.acceptance_temperature.to_bits());
    bits.extend([outcome.evaluations, outcome.accepted, outcome.reanneals].map(|count| count as u64));
    bits
}

fn distance(a: &[f64], b: &[f64]) -> f64 {
    a.iter().zip(b).map(|(x, y)| (x - y).powi(2)).sum::<f64>().sqrt()
}

fn on_grid(variable: &Variable, value: f64) -> bool {
    let steps = (value - variable.min) / variable.step;
    value >= variable.min && value <= variable.max && (steps - steps.round()).abs() < 1e-6
}

/// Every point evaluated by a run, in the order the cost saw them.
fn recorded(variables: &[Variable], start: &[f64], schedule: &Schedule, workers: usize) -> (Outcome, Vec<Vec<f64>>) {
    let points = Mutex::new(Vec::new());
    let outcome = anneal(variables, start, schedule, workers, false, |x| {
        points.lock().unwrap().push(x.to_vec());
        bowl(x)
    })
    .unwrap();
    (outcome, points.into_inner().unwrap())
}

/// The same for any variables, with the sum of the values as the cost.
fn recorded_plain(variables: &[Variable], start: &[f64], schedule: &Schedule) -> (Outcome, Vec<Vec<f64>>) {
    let points = Mutex::new(Vec::new());
    let outcome = anneal(variables, start, schedule, 1, false, |x| {
        points.lock().unwrap().push(x.to_vec());
        x.iter().sum()
    })
    .unwrap();
    (outcome, points.into_inner().unwrap())
}

fn refusal(variables: &[Variable], start: &[f64], schedule: &Schedule, workers: usize) -> String {
    match anneal(variables, start, schedule, workers, false, |_| 0.0) {
        Ok(outcome) => panic!("ran to cost {} instead of refusing", outcome.best_cost),
        Err(message) => message,
    }
}

#[test]
fn same_seed_same_outcome_with_any_workers() {
    let plan = schedule(7, 20_000);
    let single = anneal(&space(), &start(), &plan, 1, false, bowl).unwrap();
    assert!(single.reanneals > 0);
    for workers in [2, 3] {
        let outcome = anneal(&space(), &start(), &plan, workers, false, bowl).unwrap();
        assert_eq!(bits(&outcome), bits(&single), "{workers} workers");
    }

    // odd batch and more workers than candidates
    let mut odd = schedule(11, 3_001);
    odd.batch = 3;
    odd.reanneal_every = 7;
    let single = anneal(&space(), &start(), &odd, 1, false, bowl).unwrap();
    for workers in [2, 3, 5] {
        let outcome = anneal(&space(), &start(), &odd, workers, false, bowl).unwrap();
        assert_eq!(bits(&outcome), bits(&single), "{workers} workers, batch of 3");
    }
}

#[test]
fn uneven_evaluation_times_change_nothing() {
    // Some points take a few hundred times longer, so the threads finish out of order.
    let slow = |x: &[f64]| {
        let spins = x.iter().map(|value| value.to_bits()).fold(0, |sum, bits| sum ^ bits) % 5 * 20_000;
        let mut sum = 0u64;
        for turn in 0..spins {
            sum = std::hint::black_box(sum.wrapping_add(turn));
        }
        std::hint::black_box(sum);
        bowl(x)
    };
    let plan = schedule(8, 2_000);
    let single = anneal(&space(), &start(), &plan, 1, false, bowl).unwrap();
    for workers in [2, 3, 4] {
        let outcome = anneal(&space(), &start(), &plan, workers, false, slow).unwrap();
        assert_eq!(bits(&outcome), bits(&single), "{workers} workers");
    }
}

#[test]
#[should_panic(expected = "broken cost")]
fn panicking_cost_reaches_the_caller() {
    let plan = schedule(1, 1_000);
    let _ = anneal(&space(), &start(), &plan, 3, false, |x| {
        if x[0] == 2.0 {
            panic!("broken cost");
        }
        bowl(x)
    });
}

#[test]
fn progress_bar_changes_nothing() {
    let plan = schedule(3, 2_000);
    let quiet = anneal(&space(), &start(), &plan, 2, false, bowl).unwrap();
    let shown = anneal(&space(), &start(), &plan, 2, true, bowl).unwrap();
    assert_eq!(bits(&quiet), bits(&shown));
}

#[test]
fn another_seed_takes_another_path() {
    let (first, first_path) = recorded(&space(), &start(), &schedule(1, 2_000), 1);
    let (second, second_path) = recorded(&space(), &start(), &schedule(2, 2_000), 1);
    assert_eq!(first_path[0], start());
    assert_eq!(second_path[0], start());
    assert_ne!(first_path[1], second_path[1]);
    let shared = first_path.iter().zip(&second_path).filter(|(a, b)| a == b).count();
    assert!(shared < 10, "{shared} points in common");
    assert_ne!(bits(&first), bits(&second));

    // the path itself does not depend on the workers
    let (_, threaded_path) = recorded(&space(), &start(), &schedule(1, 2_000), 3);
    let mut sorted = threaded_path.clone();
    let mut expected = first_path.clone();
    sorted.sort_by(|a, b| a.partial_cmp(b).unwrap());
    expected.sort_by(|a, b| a.partial_cmp(b).unwrap());
    assert_eq!(sorted, expected);
}

#[test]
fn candidates_stay_on_grid_and_within_bounds() {
    let variables = vec![
        Variable::integer("turns", 1, 8),
        Variable::real("odd_top", 0.0, 1.0, 0.3),
        Variable::real("narrow", 0.25, 0.32, 0.1),
        Variable::fixed("fixed", 2.5),
        Variable::real("fine", -1.0, 1.0, 1e-7),
        Variable::real("coarse", 10.0, 20.0, 2.5),
    ];
    let start = [8.0, 0.9, 0.25, 2.5, 0.0, 10.0];
    let points = Mutex::new(Vec::new());
    let mut plan = schedule(5, 6_000);
    plan.reanneal_every = 10;
    let outcome = anneal(&variables, &start, &plan, 3, false, |x| {
        points.lock().unwrap().push(x.to_vec());
        (x[0] - 3.0).powi(2) + (x[1] - 0.95).powi(2) + x[2] + (x[4] - 0.123_456_7).powi(2) + (x[5] - 13.0).abs()
    })
    .unwrap();
    assert!(outcome.reanneals > 0);

    let points = points.into_inner().unwrap();
    assert_eq!(points.len(), 6_000);
    for point in &points {
        for (variable, &value) in variables.iter().zip(point) {
            assert!(on_grid(variable, value), "{} = {value}", variable.name);
        }
        assert_eq!(point[2], 0.25);
        assert_eq!(point[3], 2.5);
    }
    for value in [1.0, 8.0] {
        assert!(points.iter().any(|point| point[0] == value), "turns never {value}");
    }
    for steps in 0..4 {
        let value = steps as f64 * 0.3;
        assert!(
            points.iter().any(|point| (point[1] - value).abs() < 1e-12),
            "odd_top never {value}"
        );
    }
    assert_eq!(outcome.best[0], 3.0);
    assert!((outcome.best[1] - 0.9).abs() < 1e-12);
    assert_eq!(outcome.best[5], 12.5);
    assert_eq!(outcome.temperatures[2], 0.0);
    assert_eq!(outcome.temperatures[3], 0.0);
}

#[test]
fn finds_known_minimum() {
    // The Rosenbrock valley sets the pace, and 200 000 evaluations reach 2e-3 or better
    // over seeds 1 to 8.
    let outcome = anneal(&space(), &start(), &schedule(1, 200_000), 2, false, bowl).unwrap();
    assert_eq!(outcome.best[0], 5.0);
    assert_eq!(outcome.best[1], 17.0);
    let away = distance(&outcome.best, &MINIMUM);
    assert!(away < 5e-3, "{away} from the minimum at cost {}", outcome.best_cost);
    assert_eq!(outcome.best_cost, bowl(&outcome.best));

    // the scaled bowl lands exactly on its grid minimum
    let outcome = anneal(
        &scaled_space(),
        &[0.9, 0.1, 0.1, 0.9],
        &schedule(1, 20_000),
        1,
        false,
        scaled,
    )
    .unwrap();
    assert!(
        distance(&outcome.best, &[0.3, 0.6, 0.7, 0.2]) < 1e-9,
        "{:?}",
        outcome.best
    );
}

#[test]
fn non_finite_costs_never_become_best() {
    // The smooth minimum at the origin is fenced off by infinite, NaN and minus infinite costs.
    let variables = vec![
        Variable::real("x", -1.0, 1.0, 1e-4),
        Variable::real("y", -1.0, 1.0, 1e-4),
    ];
    let fenced = |x: &[f64]| {
        if x[0] < -0.3 {
            f64::NAN
        } else if x[0] < 0.0 {
            f64::NEG_INFINITY
        } else if x[0] < 0.3 {
            f64::INFINITY
        } else {
            x[0] * x[0] + x[1] * x[1]
        }
    };
    let outcome = anneal(&variables, &[0.9, 0.9], &schedule(2, 20_000), 3, false, fenced).unwrap();
    assert!(outcome.best_cost.is_finite());
    assert!(outcome.best[0] >= 0.3);
    assert!(distance(&outcome.best, &[0.3, 0.0]) < 1e-3, "{:?}", outcome.best);

    // and in the other order, buildable only below zero
    let mirrored = |x: &[f64]| fenced(&[-x[0], x[1]]);
    let outcome = anneal(&variables, &[-0.9, 0.9], &schedule(2, 20_000), 3, false, mirrored).unwrap();
    assert!(outcome.best[0] <= -0.3);
    assert!(distance(&outcome.best, &[-0.3, 0.0]) < 1e-3, "{:?}", outcome.best);

    // nothing but the start can be built
    let lonely = |x: &[f64]| if x == [0.5, 0.5] { 1.0 } else { f64::INFINITY };
    let outcome = anneal(&variables, &[0.5, 0.5], &schedule(2, 2_000), 2, false, lonely).unwrap();
    assert_eq!(outcome.best, vec![0.5, 0.5]);
    assert_eq!(outcome.best_cost, 1.0);
}

#[test]
fn start_that_cannot_be_built_is_refused() {
    for bad in [f64::INFINITY, f64::NAN, f64::NEG_INFINITY] {
        let calls = AtomicUsize::new(0);
        let result = anneal(&space(), &start(), &schedule(1, 100), 2, false, |_| {
            calls.fetch_add(1, Ordering::Relaxed);
            bad
        });
        let message = result.unwrap_err();
        assert!(message.contains("start"), "{message}");
        assert_eq!(calls.load(Ordering::Relaxed), 1);
    }
}

#[test]
fn evaluation_count_is_exact() {
    // Sensitivities take one evaluation per free variable, and a re-annealing that
    // would overrun the count is skipped.
    for (evaluations, batch, every) in [
        (1, 8, 5),
        (2, 8, 5),
        (5, 1, 1),
        (6, 8, 1),
        (7, 3, 2),
        (13, 4, 1),
        (1_001, 8, 5),
        (5_000, 7, 3),
    ] {
        let calls = AtomicUsize::new(0);
        let mut plan = schedule(9, evaluations);
        plan.batch = batch;
        plan.reanneal_every = every;
        let outcome = anneal(&space(), &start(), &plan, 3, false, |x| {
            calls.fetch_add(1, Ordering::Relaxed);
            bowl(x)
        })
        .unwrap();
        assert_eq!(outcome.evaluations, evaluations);
        assert_eq!(
            calls.load(Ordering::Relaxed),
            evaluations,
            "{evaluations} evaluations in batches of {batch}"
        );
    }

    // only the start
    let outcome = anneal(&space(), &start(), &schedule(1, 1), 1, false, bowl).unwrap();
    assert_eq!(outcome.best, start());
    assert_eq!(outcome.accepted, 0);
    assert_eq!(outcome.temperatures, vec![1.0; 6]);
}

#[test]
fn reannealing_heats_insensitive_variables() {
    let start = [0.9, 0.1, 0.1, 0.9];
    let mut plan = schedule(4, 10_000);

    plan.reanneal_every = 0;
    let plain = anneal(&scaled_space(), &start, &plan, 2, false, scaled).unwrap();
    assert_eq!(plain.reanneals, 0);
    assert!(plain.temperatures.iter().all(|&t| t == plain.temperatures[0]));

    plan.reanneal_every = 50;
    let outcome = anneal(&scaled_space(), &start, &plan, 2, false, scaled).unwrap();
    assert!(outcome.reanneals >= 5, "{} re-annealings", outcome.reanneals);
    let t = &outcome.temperatures;
    assert!(t[0] < t[1] && t[1] < t[2] && t[2] < t[3], "{t:?}");

    // the same variables listed the other way round
    let reversed_space: Vec<Variable> = scaled_space().into_iter().rev().collect();
    let reversed = |x: &[f64]| scaled(&[x[3], x[2], x[1], x[0]]);
    let outcome = anneal(&reversed_space, &[0.9, 0.1, 0.1, 0.9], &plan, 2, false, reversed).unwrap();
    let t = &outcome.temperatures;
    assert!(t[0] > t[1] && t[1] > t[2] && t[2] > t[3], "{t:?}");
}

#[test]
fn reannealing_helps_a_badly_scaled_cost() {
    for seed in 1..=3 {
        let mut plan = schedule(seed, 20_000);
        let helped = anneal(&scaled_space(), &[0.9, 0.1, 0.1, 0.9], &plan, 1, false, scaled).unwrap();
        plan.reanneal_every = 0;
        let plain = anneal(&scaled_space(), &[0.9, 0.1, 0.1, 0.9], &plan, 1, false, scaled).unwrap();
        assert!(
            helped.best_cost < plain.best_cost,
            "seed {seed}: {} against {}",
            helped.best_cost,
            plain.best_cost
        );
    }
}

#[test]
fn flat_variable_keeps_its_temperature() {
    // "flat" never moves the cost and "faint" moves it by less than the cost precision
    // over its finite difference, so both cool on the plain schedule through every
    // re-annealing, as does "steep", the most sensitive variable.
    let variables = vec![
        Variable::real("steep", 0.0, 1.0, 1e-6),
        Variable::real("flat", 0.0, 1.0, 1e-6),
        Variable::real("faint", 0.0, 1.0, 1e-6),
    ];
    let cost = |x: &[f64]| 1e3 * (x[0] - 0.4).powi(2) + 1e-12 * x[2];
    let mut plan = schedule(6, 5_000);
    plan.cost_precision = 1e-14;
    let outcome = anneal(&variables, &[0.9, 0.5, 0.5], &plan, 2, false, cost).unwrap();
    assert!(outcome.reanneals > 0);

    let dimension = 3.0;
    let scale = -plan.temperature_ratio.ln() * (-plan.anneal_scale.ln() / dimension).exp();
    let generated = (outcome.evaluations - 1 - 3 * outcome.reanneals) as f64;
    let expected = (-scale * generated.powf(1.0 / dimension)).exp();
    for temperature in &outcome.temperatures {
        assert!(
            (temperature / expected - 1.0).abs() < 1e-9,
            "{temperature} against {expected}"
        );
    }

    // without the precision, "faint" counts as sensitive and is heated
    plan.cost_precision = 0.0;
    let outcome = anneal(&variables, &[0.9, 0.5, 0.5], &plan, 2, false, cost).unwrap();
    let t = &outcome.temperatures;
    assert!(t[2] > 1e3 * t[0] && t[1] < t[2], "{t:?}");
}

#[test]
fn refuses_what_cannot_run() {
    let variables = space();
    let start = start();
    let good = schedule(1, 100);
    assert!(anneal(&variables, &start, &good, 1, false, bowl).is_ok());

    let mut plan = good.clone();
    plan.evaluations = 0;
    assert!(refusal(&variables, &start, &plan, 1).contains("evaluations"));
    let mut plan = good.clone();
    plan.batch = 0;
    assert!(refusal(&variables, &start, &plan, 1).contains("batch"));
    assert!(refusal(&variables, &start, &good, 0).contains("workers"));
    for ratio in [0.0, 1.0, -1e-5, f64::NAN] {
        let mut plan = good.clone();
        plan.temperature_ratio = ratio;
        assert!(refusal(&variables, &start, &plan, 1).contains("temperature ratio"));
    }
    for scale in [0.0, -100.0, f64::INFINITY] {
        let mut plan = good.clone();
        plan.anneal_scale = scale;
        assert!(refusal(&variables, &start, &plan, 1).contains("anneal scale"));
    }
    for precision in [-1e-12, f64::NAN] {
        let mut plan = good.clone();
        plan.cost_precision = precision;
        assert!(refusal(&variables, &start, &plan, 1).contains("cost precision"));
    }

    // garbled variables
    let garbled = [
        Variable::real("radius", 5.0, -5.0, 1e-4),
        Variable::real("radius", -5.0, 5.0, 0.0),
        Variable::real("radius", -5.0, 5.0, -1e-4),
        Variable::real("radius", -5.0, 5.0, f64::NAN),
        Variable::real("radius", f64::NEG_INFINITY, 5.0, 1e-4),
        Variable::real("radius", -5.0, f64::INFINITY, 1e-4),
        Variable::real("radius", f64::NAN, 5.0, 1e-4),
    ];
    for variable in garbled {
        let mut broken = space();
        broken[2] = variable.clone();
        let message = refusal(&broken, &[1.0, 40.0, 0.0, 4.0, -1.5, 2.5], &good, 1);
        assert!(message.contains("radius"), "{variable:?}: {message}");
    }

    // lengths
    assert!(refusal(&variables, &start[..5], &good, 1).contains("5 values for 6"));
    let mut long = start.clone();
    long.push(0.0);
    assert!(refusal(&variables, &long, &good, 1).contains("7 values for 6"));
    assert!(refusal(&[], &[], &good, 1).contains("no variables"));

    // start off its grid or not a number
    for (index, value) in [(0, 2.5), (2, 0.00005), (4, f64::NAN), (5, f64::INFINITY)] {
        let mut off = start.clone();
        off[index] = value;
        let message = refusal(&variables, &off, &good, 1);
        assert!(message.contains(&variables[index].name), "{message}");
    }
}

#[test]
fn start_just_inside_and_just_outside_bounds() {
    let variables = vec![
        Variable::real("side", 2.0, 8.0, 0.5),
        Variable::real("odd_top", 0.0, 1.0, 0.3),
    ];
    let plan = schedule(1, 50);
    let first = |start: [f64; 2]| {
        let (_, points) = recorded_plain(&variables, &start, &plan);
        points[0].clone()
    };

    // inside, and a hair inside is taken onto the grid (0.3 has no exact binary value)
    assert_eq!(first([2.0, 0.0]), vec![2.0, 0.0]);
    let top = first([8.0, 0.9]);
    assert_eq!(top[0], 8.0);
    assert!((top[1] - 0.9).abs() < 1e-12);
    assert_eq!(first([2.0_f64.next_up(), 0.0]), vec![2.0, 0.0]);
    assert_eq!(first([8.0_f64.next_down(), 0.0]), vec![8.0, 0.0]);

    // outside by a hair and by a step, and the odd bound that is no grid point
    for start in [
        [2.0_f64.next_down(), 0.0],
        [8.0_f64.next_up(), 0.0],
        [1.5, 0.0],
        [8.5, 0.0],
    ] {
        assert!(refusal(&variables, &start, &plan, 1).contains("side"), "{start:?}");
    }
    for start in [[2.0, 1.0], [2.0, 1.2], [2.0, -0.3]] {
        assert!(refusal(&variables, &start, &plan, 1).contains("odd_top"), "{start:?}");
    }
}
