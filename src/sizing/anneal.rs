//! Adaptive simulated annealing after L. Ingber, with re-annealing, over variables on a grid.

use std::panic::{self, AssertUnwindSafe};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::mpsc::{self, Receiver, Sender};
use std::sync::{Arc, Mutex};
use std::thread::{self, Scope};

use indicatif::{ProgressBar, ProgressDrawTarget, ProgressStyle};
use rand_chacha::ChaCha20Rng;
use rand_core::{RngCore, SeedableRng};

// candidates in the first batch at least, whose spread sets the acceptance temperature
const COST_SAMPLES: usize = 5;

// finite-difference offset as a fraction of the range (ASA's Delta_X)
const DELTA: f64 = 1e-3;

// A generated value is clamped into range after this many draws outside it. Every draw
// lands inside with a probability of at least one half, so this never happens in practice.
const REDRAWS: usize = 64;

// how far off its grid a start value may lie, in steps
const GRID_TOLERANCE: f64 = 1e-6;

// lowest temperature, to keep 1 / T finite
const TEMPERATURE_FLOOR: f64 = 1e-200;

/// One sized quantity. Every candidate value is min + k step for a whole k and lies in [min, max].
#[derive(Clone, Debug, PartialEq)]
pub struct Variable {
    pub name: String,
    pub min: f64,
    pub max: f64,
    pub step: f64,
}

impl Variable {
    pub fn real(name: &str, min: f64, max: f64, step: f64) -> Self {
        Variable {
            name: name.to_string(),
            min,
            max,
            step,
        }
    }

    pub fn integer(name: &str, min: i64, max: i64) -> Self {
        Variable {
            name: name.to_string(),
            min: min as f64,
            max: max as f64,
            step: 1.0,
        }
    }

    /// A variable held at one value.
    pub fn fixed(name: &str, value: f64) -> Self {
        Variable {
            name: name.to_string(),
            min: value,
            max: value,
            step: 1.0,
        }
    }
}

/// How long and how hot to anneal. `reanneal_every` of zero turns re-annealing off.
#[derive(Clone, Debug, PartialEq)]
pub struct Schedule {
    pub seed: u64,
    pub evaluations: usize,
    pub batch: usize,
    pub reanneal_every: usize,
    pub temperature_ratio: f64,
    pub anneal_scale: f64,
    pub cost_precision: f64,
}

/// Result of one run. `temperatures` holds the final generating temperature of every
/// variable (zero for a fixed one) and `acceptance_temperature` the final cost temperature.
#[derive(Clone, Debug, PartialEq)]
pub struct Outcome {
    pub best: Vec<f64>,
    pub best_cost: f64,
    pub evaluations: usize,
    pub accepted: usize,
    pub reanneals: usize,
    pub temperatures: Vec<f64>,
    pub acceptance_temperature: f64,
}

#[derive(Clone, Copy, Debug)]
struct Grid {
    min: f64,
    max: f64,
    step: f64,
    top: f64,
    per_unit: Option<f64>,
}

impl Grid {
    fn new(min: f64, max: f64, step: f64) -> Self {
        let top = ((max - min) / step + GRID_TOLERANCE).floor();
        let steps = (1.0 / step).round();
        let per_unit = (steps >= 1.0 && (steps * step - 1.0).abs() < 1e-12).then_some(steps);
        Grid {
            min,
            max,
            step,
            top,
            per_unit,
        }
    }

    // A step such as 1e-5 has no exact binary value, so we divide by the whole number of
    // steps per unit instead of multiplying. Values then come out as the nearest double to
    // the decimal (2.5 rather than 2.5000000000000004).
    fn value(&self, index: f64) -> f64 {
        let value = match self.per_unit {
            Some(steps) => (self.min * steps + index) / steps,
            None => self.min + index * self.step,
        };
        value.clamp(self.min, self.max)
    }

    fn range(&self) -> f64 {
        self.max - self.min
    }
}

struct Search<'a, F> {
    grids: Vec<Grid>,
    free: Vec<usize>,
    dimension: f64,
    scale: f64,
    generations: Vec<f64>,
    acceptances: f64,
    initial_cost_temperature: f64,
    rng: ChaCha20Rng,
    current: Vec<f64>,
    current_cost: f64,
    best: Vec<f64>,
    best_cost: f64,
    evaluated: usize,
    accepted: usize,
    reanneals: usize,
    cost: &'a F,
    pool: Option<&'a Pool>,
}

/// One batch of points, taken a point at a time by whichever thread is free.
struct Job {
    points: Vec<Vec<f64>>,
    next: AtomicUsize,
    costs: Mutex<Vec<f64>>,
}

impl Job {
    fn run<F: Fn(&[f64]) -> f64>(&self, cost: &F) {
        let mut done = Vec::new();
        loop {
            let index = self.next.fetch_add(1, Ordering::Relaxed);
            let Some(point) = self.points.get(index) else { break };
            done.push((index, cost(point)));
        }
        let mut costs = self.costs.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
        for (index, value) in done {
            costs[index] = value;
        }
    }
}

/// Helper threads that live for the whole run. Spawning threads for every batch
/// costs about as much as a 0.1 ms evaluation, so we keep them.
struct Pool {
    jobs: Vec<Sender<Arc<Job>>>,
    done: Receiver<thread::Result<()>>,
}

impl Pool {
    fn start<'scope, F>(scope: &'scope Scope<'scope, '_>, helpers: usize, cost: &'scope F) -> Pool
    where
        F: Fn(&[f64]) -> f64 + Sync,
    {
        let (finished, done) = mpsc::channel();
        let mut jobs = Vec::with_capacity(helpers);
        for _ in 0..helpers {
            let (sender, receiver) = mpsc::channel::<Arc<Job>>();
            let finished = finished.clone();
            scope.spawn(move || {
                for job in receiver {
                    // A panicking cost is handed back, so the calling thread never waits
                    // for a helper that is gone.
                    let result = panic::catch_unwind(AssertUnwindSafe(|| job.run(cost)));
                    drop(job);
                    if finished.send(result).is_err() {
                        break;
                    }
                }
            });
            jobs.push(sender);
        }
        Pool { jobs, done }
    }
}

/// Minimises `cost` from `start`, drawing candidates in batches on this thread and
/// evaluating each batch on `workers` threads. The outcome depends on the seed, the
/// variables, the start and the schedule only, never on `workers`. A cost that is not
/// finite marks a candidate that can't be built.
pub fn anneal<F>(
    variables: &[Variable],
    start: &[f64],
    schedule: &Schedule,
    workers: usize,
    progress: bool,
    cost: F,
) -> Result<Outcome, String>
where
    F: Fn(&[f64]) -> f64 + Sync,
{
    let (grids, origin) = check(variables, start, schedule, workers)?;

    let free: Vec<usize> = (0..grids.len()).filter(|&i| grids[i].top > 0.0).collect();
    let dimension = free.len().max(1) as f64;
    let scale = -schedule.temperature_ratio.ln() * (-schedule.anneal_scale.ln() / dimension).exp();

    let start_point: Vec<f64> = grids
        .iter()
        .zip(&origin)
        .map(|(grid, &index)| grid.value(index))
        .collect();
    let start_cost = cost(&start_point);
    if !start_cost.is_finite() {
        return Err(format!("the start has a cost of {start_cost}, so it can't be built"));
    }

    let bar = if progress {
        let bar = ProgressBar::with_draw_target(Some(schedule.evaluations as u64), ProgressDrawTarget::stderr());
        if let Ok(style) = ProgressStyle::with_template("{elapsed_precise} {wide_bar} {pos}/{len} {msg}") {
            bar.set_style(style);
        }
        bar
    } else {
        ProgressBar::hidden()
    };
    bar.inc(1);
    bar.set_message(format!("best {start_cost:.6e}"));

    let search = Search {
        grids,
        free,
        dimension,
        scale,
        generations: vec![0.0; variables.len()],
        acceptances: 0.0,
        initial_cost_temperature: 0.0,
        rng: ChaCha20Rng::seed_from_u64(schedule.seed),
        current: origin.clone(),
        current_cost: start_cost,
        best: origin,
        best_cost: start_cost,
        evaluated: 1,
        accepted: 0,
        reanneals: 0,
        cost: &cost,
        pool: None,
    };
    let outcome = if workers == 1 {
        search.run(schedule, &bar)
    } else {
        thread::scope(|scope| {
            let pool = Pool::start(scope, workers - 1, &cost);
            Search {
                pool: Some(&pool),
                ..search
            }
            .run(schedule, &bar)
        })
    };
    bar.finish();
    Ok(outcome)
}

/// Grids of the variables and grid indices of the start, or what can't run.
fn check(
    variables: &[Variable],
    start: &[f64],
    schedule: &Schedule,
    workers: usize,
) -> Result<(Vec<Grid>, Vec<f64>), String> {
    // schedule
    if schedule.evaluations == 0 {
        return Err("the schedule allows no evaluations".to_string());
    }
    if schedule.batch == 0 {
        return Err("the schedule has a batch of zero candidates".to_string());
    }
    if workers == 0 {
        return Err("no workers to evaluate the cost".to_string());
    }
    let ratio = schedule.temperature_ratio;
    if !(ratio > 0.0 && ratio < 1.0) {
        return Err(format!("temperature ratio {ratio} is not between 0 and 1"));
    }
    let anneal_scale = schedule.anneal_scale;
    if !(anneal_scale.is_finite() && anneal_scale > 0.0) {
        return Err(format!("anneal scale {anneal_scale} is not positive and finite"));
    }
    let precision = schedule.cost_precision;
    if !(precision.is_finite() && precision >= 0.0) {
        return Err(format!("cost precision {precision} is negative or not finite"));
    }

    // variables
    if variables.is_empty() {
        return Err("there are no variables".to_string());
    }
    if start.len() != variables.len() {
        return Err(format!(
            "the start has {} values for {} variables",
            start.len(),
            variables.len()
        ));
    }
    let mut grids = Vec::with_capacity(variables.len());
    let mut origin = Vec::with_capacity(variables.len());
    for (variable, &value) in variables.iter().zip(start) {
        let name = &variable.name;
        let Variable { min, max, step, .. } = *variable;
        if !(min.is_finite() && max.is_finite()) {
            return Err(format!("variable {name} has a bound that is not finite ({min}, {max})"));
        }
        if min > max {
            return Err(format!("variable {name} has min {min} above max {max}"));
        }
        if !(step.is_finite() && step > 0.0) {
            return Err(format!("variable {name} has step {step}, which is not positive"));
        }
        let grid = Grid::new(min, max, step);
        if grid.top > 2f64.powi(52) {
            return Err(format!("variable {name} has more than 2^52 steps"));
        }
        if !value.is_finite() || value < min || value > max {
            return Err(format!("variable {name} starts at {value}, outside [{min}, {max}]"));
        }
        let index = (value - min) / step;
        if (index - index.round()).abs() > GRID_TOLERANCE {
            return Err(format!(
                "variable {name} starts at {value}, off its step of {step} from {min}"
            ));
        }
        origin.push(index.round().clamp(0.0, grid.top));
        grids.push(grid);
    }
    Ok((grids, origin))
}

/// Standard deviation of the finite costs, or the size of the start's cost when there is none.
fn spread(start_cost: f64, costs: &[f64]) -> f64 {
    let finite: Vec<f64> = std::iter::once(start_cost)
        .chain(costs.iter().copied())
        .filter(|c| c.is_finite())
        .collect();
    let count = finite.len() as f64;
    let mean = finite.iter().sum::<f64>() / count;
    let variance = finite.iter().map(|c| (c - mean).powi(2)).sum::<f64>() / (count - 1.0).max(1.0);
    let deviation = variance.sqrt();
    if deviation.is_finite() && deviation > 0.0 {
        deviation
    } else if start_cost != 0.0 {
        start_cost.abs()
    } else {
        1.0
    }
}

fn uniform(rng: &mut ChaCha20Rng) -> f64 {
    (rng.next_u64() >> 11) as f64 * (1.0 / (1u64 << 53) as f64)
}

impl<F> Search<'_, F>
where
    F: Fn(&[f64]) -> f64 + Sync,
{
    fn run(mut self, schedule: &Schedule, bar: &ProgressBar) -> Outcome {
        let start_cost = self.current_cost;
        let mut first = true;
        let mut since_reanneal = 0;
        while self.evaluated < schedule.evaluations {
            let remaining = schedule.evaluations - self.evaluated;
            let size = if first {
                schedule.batch.max(COST_SAMPLES)
            } else {
                schedule.batch
            }
            .min(remaining);

            let candidates: Vec<Vec<f64>> = (0..size).map(|_| self.generate()).collect();
            let costs = self.evaluate(&candidates);

            if first {
                self.initial_cost_temperature = spread(start_cost, &costs);
                first = false;
            }

            for (candidate, &candidate_cost) in candidates.into_iter().zip(&costs) {
                self.note_best(&candidate, candidate_cost);
                if self.metropolis(candidate_cost) {
                    self.current = candidate;
                    self.current_cost = candidate_cost;
                    self.accepted += 1;
                    self.acceptances += 1.0;
                    since_reanneal += 1;
                }
            }

            // Sensitivities need one evaluation per free variable, and we skip a
            // re-annealing that would overrun the evaluation count.
            let remaining = schedule.evaluations - self.evaluated;
            if schedule.reanneal_every > 0 && since_reanneal >= schedule.reanneal_every && remaining > self.free.len() {
                self.reanneal(schedule.cost_precision);
                since_reanneal = 0;
            }

            bar.set_position(self.evaluated as u64);
            bar.set_message(format!("best {:.6e}", self.best_cost));
        }

        let temperatures = (0..self.grids.len())
            .map(|i| {
                if self.grids[i].top > 0.0 {
                    self.temperature(i)
                } else {
                    0.0
                }
            })
            .collect();
        Outcome {
            best: self.values(&self.best),
            best_cost: self.best_cost,
            evaluations: self.evaluated,
            accepted: self.accepted,
            reanneals: self.reanneals,
            temperatures,
            acceptance_temperature: self.cost_temperature(),
        }
    }

    fn values(&self, indices: &[f64]) -> Vec<f64> {
        self.grids
            .iter()
            .zip(indices)
            .map(|(grid, &index)| grid.value(index))
            .collect()
    }

    fn temperature(&self, variable: usize) -> f64 {
        let power = self.generations[variable].powf(1.0 / self.dimension);
        (-self.scale * power).exp().max(TEMPERATURE_FLOOR)
    }

    fn cost_temperature(&self) -> f64 {
        let power = self.acceptances.powf(1.0 / self.dimension);
        (self.initial_cost_temperature * (-self.scale * power).exp()).max(f64::MIN_POSITIVE)
    }

    /// Grid indices of a new candidate around the current point.
    fn generate(&mut self) -> Vec<f64> {
        let mut candidate = self.current.clone();
        for position in 0..self.free.len() {
            let variable = self.free[position];
            let temperature = self.temperature(variable);
            let grid = self.grids[variable];
            let here = grid.value(self.current[variable]);

            // Half a step beyond each end belongs to the end point, as ASA does for integers.
            let low = grid.min - 0.5 * grid.step;
            let high = grid.value(grid.top) + 0.5 * grid.step;
            let mut value = here;
            for _ in 0..REDRAWS {
                let u = uniform(&mut self.rng);
                let sign = if u < 0.5 { -1.0 } else { 1.0 };
                let y = sign * temperature * ((1.0 + 1.0 / temperature).powf((2.0 * u - 1.0).abs()) - 1.0);
                value = here + y * grid.range();
                if value >= low && value <= high {
                    break;
                }
            }
            candidate[variable] = ((value - grid.min) / grid.step).round().clamp(0.0, grid.top);
            self.generations[variable] += 1.0;
        }
        candidate
    }

    /// Costs of the candidates, in their order. The calling thread works on the batch too.
    fn evaluate(&mut self, candidates: &[Vec<f64>]) -> Vec<f64> {
        let points: Vec<Vec<f64>> = candidates.iter().map(|candidate| self.values(candidate)).collect();
        self.evaluated += points.len();

        let helpers = match self.pool {
            Some(pool) => pool.jobs.len().min(points.len().saturating_sub(1)),
            None => 0,
        };
        let Some(pool) = self.pool.filter(|_| helpers > 0) else {
            return points.iter().map(|point| (self.cost)(point)).collect();
        };

        let count = points.len();
        let job = Arc::new(Job {
            points,
            next: AtomicUsize::new(0),
            costs: Mutex::new(vec![f64::NAN; count]),
        });
        let mut sent = 0;
        for sender in &pool.jobs[..helpers] {
            if sender.send(Arc::clone(&job)).is_ok() {
                sent += 1;
            }
        }
        job.run(self.cost);

        let mut failure = None;
        for _ in 0..sent {
            match pool.done.recv() {
                Ok(Ok(())) => {}
                Ok(Err(payload)) => failure = failure.or(Some(payload)),
                Err(_) => break,
            }
        }
        if let Some(payload) = failure {
            panic::resume_unwind(payload);
        }
        std::mem::take(&mut *job.costs.lock().unwrap_or_else(|poisoned| poisoned.into_inner()))
    }

    fn note_best(&mut self, candidate: &[f64], candidate_cost: f64) {
        if candidate_cost.is_finite() && candidate_cost < self.best_cost {
            self.best = candidate.to_vec();
            self.best_cost = candidate_cost;
        }
    }

    fn metropolis(&mut self, candidate_cost: f64) -> bool {
        if !candidate_cost.is_finite() {
            return false;
        }
        let rise = candidate_cost - self.current_cost;
        if rise <= 0.0 {
            return true;
        }
        uniform(&mut self.rng) < (-rise / self.cost_temperature()).exp()
    }

    /// Rescales the generating temperatures by the sensitivities at the best point and
    /// rebases the acceptance temperature, as ASA's reanneal() does with Reanneal_Cost = 1.
    fn reanneal(&mut self, cost_precision: f64) {
        // neighbours of the best point
        let mut neighbours = Vec::with_capacity(self.free.len());
        for &variable in &self.free {
            let grid = self.grids[variable];
            let here = self.best[variable];
            let offset = (DELTA * grid.top).round().max(1.0);
            let index = if here + offset <= grid.top {
                here + offset
            } else if here - offset >= 0.0 {
                here - offset
            } else if grid.top - here >= here {
                grid.top
            } else {
                0.0
            };
            let mut neighbour = self.best.clone();
            neighbour[variable] = index;
            neighbours.push(neighbour);
        }
        let costs = self.evaluate(&neighbours);

        // sensitivities per fraction of the range
        let best_cost = self.best_cost;
        let mut sensitivities = vec![0.0; self.free.len()];
        for (position, &variable) in self.free.iter().enumerate() {
            let grid = self.grids[variable];
            let distance = (grid.value(neighbours[position][variable]) - grid.value(self.best[variable])).abs();
            let rise = costs[position] - best_cost;
            if rise.is_finite() && rise.abs() > cost_precision && distance > 0.0 {
                sensitivities[position] = rise.abs() / (distance / grid.range());
            }
        }
        for (neighbour, &neighbour_cost) in neighbours.iter().zip(&costs) {
            self.note_best(neighbour, neighbour_cost);
        }

        // generating temperatures, a variable without sensitivity keeps its own
        let most = sensitivities.iter().copied().fold(0.0, f64::max);
        for (position, &variable) in self.free.iter().enumerate() {
            let sensitivity = sensitivities[position];
            if sensitivity <= 0.0 {
                continue;
            }
            let temperature = self.temperature(variable) * most / sensitivity;
            self.generations[variable] = if temperature < 1.0 {
                ((1.0 / temperature).ln() / self.scale).powf(self.dimension)
            } else {
                0.0
            };
        }

        // acceptance temperature
        let last = self.current_cost;
        let best = self.best_cost;
        let ceiling = last
            .abs()
            .max(best.abs())
            .max((best - last).abs())
            .max(f64::MIN_POSITIVE);
        self.initial_cost_temperature = self.initial_cost_temperature.min(ceiling);
        let current = self.cost_temperature();
        let target = (last - best).abs().max(current).min(self.initial_cost_temperature);
        let ratio = if current > target {
            (self.initial_cost_temperature / target).ln().abs()
        } else {
            (self.initial_cost_temperature / current).ln().abs()
        };
        self.acceptances = (ratio / self.scale).powf(self.dimension);

        self.reanneals += 1;
    }
}
