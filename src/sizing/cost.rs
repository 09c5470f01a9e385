//! The cost of a candidate: equations 1 to 6 of the Cyclone paper (section 4)
//! on the first-order model, weighted, with a penalty for every row of the
//! specification that the candidate misses at its worst corner.

use std::f64::consts::PI;

use super::circuit::{self, Band, Coil, Conditions, Core, Operating};
use super::description::VcoDescription;
use super::devices;
use super::worst::{Sense, worst};
use crate::coil::{self, model};
use crate::tech::Tech;

const BOLTZMANN: f64 = 1.380_649e-23;
const CHARGE: f64 = 1.602_176_634e-19;

/// Equations 1 and 2: R_eff = Rs + delta Rs, delta Rs = R_diodes + R_gate.
pub fn effective_resistance(rs: f64, r_diodes: f64, r_gate: f64) -> f64 {
    rs + (r_diodes + r_gate)
}

/// Equation 3: P = VDD I_bias.
pub fn power(vdd: f64, bias: f64) -> f64 {
    vdd * bias
}

/// Equation 4: G_M = Safety R_eff / (omega L)^2.
pub fn transconductance(safety: f64, r_eff: f64, omega: f64, inductance: f64) -> f64 {
    safety * r_eff / (omega * inductance).powi(2)
}

/// The tail current that gives a cross-coupled npn pair the conductance G_M across
/// its tank, with the bases driven through a coupling ratio n: G_M = n I / (4 VT).
pub fn pair_current(g_m: f64, coupling: f64, thermal_voltage: f64) -> f64 {
    4.0 * thermal_voltage * g_m / coupling
}

/// Equation 5 in dBc/Hz: kT R_eff (1 + F) (omega0 / delta omega)^2 / (swing^2 / 2).
pub fn phase_noise(kelvin: f64, r_eff: f64, noise_factor: f64, frequency: f64, offset: f64, swing: f64) -> f64 {
    let density =
        BOLTZMANN * kelvin * r_eff * (1.0 + noise_factor) * (frequency / offset).powi(2) / (swing * swing / 2.0);
    10.0 * density.log10()
}

/// Equation 6: tuning in proportion to sqrt(C_diode omega^2 L / 2).
pub fn tuning(c_diode: f64, omega: f64, inductance: f64) -> f64 {
    (c_diode * omega * omega * inductance / 2.0).sqrt()
}

/// A row of the specification as the first-order model predicts it at every corner.
#[derive(Clone, Debug)]
pub struct Row {
    pub name: &'static str,
    pub unit: &'static str,
    pub sense: Sense,
    pub limit: f64,
    /// the limit less the sizing's margin
    pub target: f64,
    pub binding: bool,
    /// one figure for each corner judged, with the corner's name
    pub figures: Vec<(String, f64)>,
}

impl Row {
    pub fn worst(&self) -> Option<(String, f64)> {
        let values: Vec<f64> = self.figures.iter().map(|(_, value)| *value).collect();
        worst(&values, self.sense).map(|index| self.figures[index].clone())
    }

    /// How far the worst figure lies past the target, over the limit; zero when met.
    pub fn miss(&self) -> f64 {
        match self.worst() {
            None => f64::INFINITY,
            Some((_, value)) if !value.is_finite() => f64::INFINITY,
            Some((_, value)) => {
                let past = match self.sense {
                    Sense::Greatest => value - self.target,
                    Sense::Least => self.target - value,
                };
                (past / self.limit.abs().max(self.target.abs()).max(1e-12)).max(0.0)
            }
        }
    }

    pub fn meets_limit(&self) -> bool {
        match self.worst() {
            Some((_, value)) if value.is_finite() => match self.sense {
                Sense::Greatest => value <= self.limit,
                Sense::Least => value >= self.limit,
            },
            _ => false,
        }
    }
}

/// One settled point of the core.
#[derive(Clone, Copy, Debug)]
pub struct Point {
    pub code: u32,
    pub tuning: f64,
    pub vdd: f64,
    pub operating: Operating,
}

#[derive(Clone, Debug)]
pub struct CornerPrediction {
    pub name: String,
    pub points: Vec<Point>,
}

impl CornerPrediction {
    pub fn at(&self, code: u32, tuning: f64, vdd: f64) -> Option<&Operating> {
        self.points
            .iter()
            .find(|point| point.code == code && point.tuning == tuning && point.vdd == vdd)
            .map(|point| &point.operating)
    }
}

#[derive(Clone, Debug)]
pub struct Prediction {
    pub corners: Vec<CornerPrediction>,
    pub rows: Vec<Row>,
    pub phase_noise: f64,
    pub power: f64,
    pub tuning: f64,
    pub inductance_nh: f64,
    pub cost: f64,
}

/// The description with its device tables lined up with its corners.
pub struct Context<'a> {
    pub description: &'a VcoDescription,
    pub tech: &'static Tech,
    pub devices: Vec<&'a devices::Corner>,
}

impl<'a> Context<'a> {
    pub fn new(description: &'a VcoDescription, tables: &'a [devices::Corner]) -> Result<Self, String> {
        let mut lined = Vec::new();
        for corner in &description.spec.corners {
            let Some(table) = tables.iter().find(|table| table.name == corner.name) else {
                return Err(format!("the device tables have no corner {}", corner.name));
            };
            lined.push(table);
        }
        let fixed = &description.fixed;
        for table in &lined {
            for (what, length, known) in [
                ("fixed.tail_length", fixed.tail_length, table.nmos_lengths()),
                ("fixed.switch_length", fixed.switch_length, table.nmos_lengths()),
                ("fixed.varactor_length", fixed.varactor_length, table.varactor_lengths()),
                (
                    "fixed.base_resistor_width",
                    fixed.base_resistor_width,
                    table.rppd_widths(),
                ),
                ("fixed.feed_width", fixed.feed_width, table.rppd_widths()),
            ] {
                if !known.iter().any(|value| (value - length).abs() < 1e-9) {
                    return Err(format!("{what}: the device tables hold only {known:?} um"));
                }
            }
            let emitters = table.npn_emitters();
            let pair = &description.variables[4];
            if !(pair.min as u32..=pair.max as u32).all(|count| emitters.contains(&count)) {
                return Err(format!(
                    "bounds.pair_emitters: the device tables hold only {emitters:?}"
                ));
            }
        }
        Ok(Context {
            description,
            tech: description.tech(),
            devices: lined,
        })
    }

    fn conditions(&self, index: usize, vdd: f64) -> Conditions<'_> {
        let corner = &self.description.spec.corners[index];
        Conditions {
            tech: self.tech,
            devices: self.devices[index],
            coil: model::Corner {
                topmetal2_sheet: corner.coil_rsh_tm2,
                topmetal1_sheet: corner.coil_rsh_tm1,
                temperature: corner.temp,
            },
            vdd,
            temperature: corner.temp,
        }
    }
}

const CODES: u32 = 8;
pub const LOWEST: u32 = CODES - 1;
pub const HIGHEST: u32 = 0;
const PUSH_STEP: f64 = 0.05;

/// The worst of a corner's figures over bands and points, by the same picker as
/// over corners, so that a figure that is not a number stays the worst.
fn worst_of(figures: impl Iterator<Item = f64>, sense: Sense) -> f64 {
    let figures: Vec<f64> = figures.collect();
    worst(&figures, sense).map_or(f64::NAN, |index| figures[index])
}

/// Everything that the first-order model predicts of a candidate, or None for one that can't be built.
pub fn predict(context: &Context, values: &[f64]) -> Option<Prediction> {
    let description = context.description;
    let spec = &description.spec;
    let model = &description.model;
    let weights = &description.weights;
    let tech = context.tech;

    // the coil as drawn, with the sizes that the kit's deck reads
    let drawing = coil::draw(&description.coil(values, "candidate"), tech).ok()?;
    let coil = Coil::new(model::Sizes::from(drawing.deck), tech);
    let core = Core::from_values(&values[4..], &description.fixed);

    let (low, high, middle) = (
        spec.tuning_min_v,
        spec.tuning_max_v,
        (spec.tuning_min_v + spec.tuning_max_v) / 2.0,
    );
    let mut corners = Vec::new();
    for (index, corner) in spec.corners.iter().enumerate() {
        let mut points = Vec::new();
        // start-up is worked out only where the start-up bench runs
        let mut settle = |code: u32, tuning: f64, vdd: f64, clamp_scale: f64| -> Option<Operating> {
            let conditions = context.conditions(index, vdd);
            let bench = vdd == corner.vdd && ((code == LOWEST && tuning == high) || (code == HIGHEST && tuning == low));
            let operating = circuit::operate(
                &core,
                &coil,
                &conditions,
                model,
                &Band { code, tuning },
                clamp_scale,
                spec.swing_min_v,
                bench,
            )?;
            if clamp_scale == 1.0 {
                points.push(Point {
                    code,
                    tuning,
                    vdd,
                    operating,
                });
            }
            Some(operating)
        };
        for code in 0..CODES {
            for tuning in [low, high] {
                settle(code, tuning, corner.vdd, 1.0)?;
            }
        }
        for code in [LOWEST, CODES / 2 - 1, HIGHEST] {
            for vdd in [corner.vdd - PUSH_STEP, corner.vdd, corner.vdd + PUSH_STEP] {
                settle(code, middle, vdd, 1.0)?;
            }
        }
        if corner.vdd != spec.supply_max_v {
            settle(LOWEST, high, spec.supply_max_v, 1.0)?;
            settle(HIGHEST, low, spec.supply_max_v, 1.0)?;
        }
        corners.push(CornerPrediction {
            name: corner.name.clone(),
            points,
        });
    }

    // the mismatch rows at the typical corner, the first, with the clamp current low
    let typical = context.conditions(0, spec.corners[0].vdd);
    let low_clamp = 1.0 - model.mismatch_sigmas * model.clamp_sigma_pct / 100.0;
    let mut mismatch = Vec::new();
    for (code, tuning) in [(LOWEST, high), (HIGHEST, low)] {
        mismatch.push(circuit::operate(
            &core,
            &coil,
            &typical,
            model,
            &Band { code, tuning },
            low_clamp,
            spec.swing_min_v,
            true,
        )?);
    }

    // figures of each corner
    let ghz = |operating: &Operating| operating.tank.frequency / 1e9;
    let bench = |prediction: &CornerPrediction, vdd: f64| -> [Operating; 2] {
        [
            *prediction.at(LOWEST, high, vdd).unwrap(),
            *prediction.at(HIGHEST, low, vdd).unwrap(),
        ]
    };
    let mut tune_low = Vec::new();
    let mut tune_high = Vec::new();
    let mut overlap = Vec::new();
    let mut current = Vec::new();
    let mut swing = Vec::new();
    let mut startup = Vec::new();
    let mut vce = Vec::new();
    let mut pushing = Vec::new();
    let mut coupling = Vec::new();
    let mut headroom = Vec::new();
    let mut start_margin = Vec::new();
    let mut trough = Vec::new();
    let mut feed_time = Vec::new();
    let mut noise = Vec::new();
    for (corner, prediction) in spec.corners.iter().zip(&corners) {
        let name = corner.name.clone();
        let oscillating = |operating: &Operating| operating.swing >= 0.9 * spec.swing_min_v;
        let settled: Vec<&Point> = prediction
            .points
            .iter()
            .filter(|point| point.vdd == corner.vdd)
            .collect();
        let frequencies: Vec<f64> = settled
            .iter()
            .map(|point| {
                if oscillating(&point.operating) {
                    ghz(&point.operating)
                } else {
                    f64::NAN
                }
            })
            .collect();
        // the corner's reach: its least and greatest frequency
        tune_low.push((name.clone(), worst_of(frequencies.iter().copied(), Sense::Least)));
        tune_high.push((name.clone(), worst_of(frequencies.iter().copied(), Sense::Greatest)));

        // overlap of each band with the next lower one; a band that rises with VTUNE counts as its fall
        let mut gaps = Vec::new();
        for code in 0..LOWEST {
            let top = ghz(prediction.at(code, low, corner.vdd)?);
            let bottom = ghz(prediction.at(code, high, corner.vdd)?);
            let next_top = ghz(prediction.at(code + 1, low, corner.vdd)?);
            gaps.extend([(next_top - bottom) * 1e3, (top - bottom) * 1e3]);
        }
        overlap.push((name.clone(), worst_of(gaps.into_iter(), Sense::Least)));

        let pair = bench(prediction, corner.vdd);
        current.push((
            name.clone(),
            worst_of(pair.iter().map(|op| op.current * 1e3), Sense::Greatest),
        ));
        swing.push((name.clone(), worst_of(pair.iter().map(|op| op.swing), Sense::Least)));
        startup.push((
            name.clone(),
            worst_of(pair.iter().map(|op| op.startup * 1e9), Sense::Greatest),
        ));
        let peak = bench(prediction, spec.supply_max_v);
        vce.push((
            name.clone(),
            worst_of(peak.iter().map(|op| op.vce_peak), Sense::Greatest),
        ));

        let mut slopes = Vec::new();
        for code in [LOWEST, CODES / 2 - 1, HIGHEST] {
            let below = prediction.at(code, middle, corner.vdd - PUSH_STEP)?.tank.frequency;
            let above = prediction.at(code, middle, corner.vdd + PUSH_STEP)?.tank.frequency;
            slopes.push(((above - below) / (2.0 * PUSH_STEP) / 1e6).abs());
        }
        pushing.push((name.clone(), worst_of(slopes.into_iter(), Sense::Greatest)));

        let all = || settled.iter().map(|point| point.operating);
        coupling.push((
            name.clone(),
            worst_of(all().map(|op| op.tank.coupling), Sense::Greatest),
        ));
        headroom.push((name.clone(), worst_of(all().map(|op| op.headroom), Sense::Least)));
        start_margin.push((name.clone(), worst_of(all().map(|op| op.start_margin), Sense::Least)));
        trough.push((name.clone(), worst_of(all().map(|op| op.vce_trough), Sense::Least)));
        feed_time.push((
            name.clone(),
            worst_of(all().map(|op| op.feed_time * 1e9), Sense::Greatest),
        ));

        let kelvin = corner.temp + 273.15;
        let mut noises = Vec::new();
        for code in [LOWEST, HIGHEST] {
            let op = prediction.at(code, middle, corner.vdd)?;
            noises.push(phase_noise(
                kelvin,
                op.tank.r_eff,
                model.noise_factor,
                op.tank.frequency,
                spec.offset_khz * 1e3,
                op.swing,
            ));
        }
        noise.push(worst_of(noises.into_iter(), Sense::Greatest));
    }

    let margin = |limit: f64, percent: f64, sense: Sense| match sense {
        Sense::Greatest => limit * (1.0 - percent / 100.0),
        Sense::Least => limit * (1.0 + percent / 100.0),
    };
    let (band_low, band_high) = spec.band();
    let typical_name = spec.corners[0].name.clone();
    let row = |name, unit, sense, limit: f64, target: f64, binding, figures| Row {
        name,
        unit,
        sense,
        limit,
        target,
        binding,
        figures,
    };
    let rows = vec![
        row(
            "tune_low",
            "GHz",
            Sense::Greatest,
            band_low,
            margin(band_low, weights.frequency_margin_pct, Sense::Greatest),
            true,
            tune_low,
        ),
        row(
            "tune_high",
            "GHz",
            Sense::Least,
            band_high,
            margin(band_high, weights.frequency_margin_pct, Sense::Least),
            true,
            tune_high,
        ),
        row(
            "tune_overlap",
            "MHz",
            Sense::Least,
            0.0,
            weights.overlap_margin_mhz,
            true,
            overlap,
        ),
        row(
            "core_current",
            "mA",
            Sense::Greatest,
            spec.current_max_ma,
            margin(spec.current_max_ma, weights.current_margin_pct, Sense::Greatest),
            true,
            current,
        ),
        row(
            "swing",
            "V",
            Sense::Least,
            spec.swing_min_v,
            margin(spec.swing_min_v, weights.swing_margin_pct, Sense::Least),
            true,
            swing,
        ),
        row(
            "pushing",
            "MHz/V",
            Sense::Greatest,
            spec.pushing_max_mhz_per_v,
            margin(spec.pushing_max_mhz_per_v, weights.pushing_margin_pct, Sense::Greatest),
            true,
            pushing,
        ),
        row(
            "startup",
            "ns",
            Sense::Greatest,
            spec.startup_max_ns,
            margin(spec.startup_max_ns, weights.startup_margin_pct, Sense::Greatest),
            true,
            startup,
        ),
        row(
            "vce_peak",
            "V",
            Sense::Greatest,
            spec.vce_max_v,
            margin(spec.vce_max_v, weights.vce_margin_pct, Sense::Greatest),
            true,
            vce,
        ),
        row(
            "mismatch_swing",
            "V",
            Sense::Least,
            spec.swing_min_v,
            margin(spec.swing_min_v, weights.swing_margin_pct, Sense::Least),
            true,
            vec![(
                typical_name.clone(),
                worst_of(mismatch.iter().map(|op| op.swing), Sense::Least),
            )],
        ),
        row(
            "mismatch_startup",
            "ns",
            Sense::Greatest,
            spec.startup_max_ns,
            margin(spec.startup_max_ns, weights.startup_margin_pct, Sense::Greatest),
            true,
            vec![(
                typical_name,
                worst_of(mismatch.iter().map(|op| op.startup * 1e9), Sense::Greatest),
            )],
        ),
        row(
            "coupling_ratio",
            "",
            Sense::Greatest,
            model.coupling_max,
            model.coupling_max,
            true,
            coupling,
        ),
        row(
            "tail_headroom",
            "",
            Sense::Least,
            model.headroom_fraction,
            model.headroom_fraction,
            true,
            headroom,
        ),
        row(
            "start_margin",
            "",
            Sense::Least,
            model.safety,
            model.safety,
            true,
            start_margin,
        ),
        row(
            "vce_trough",
            "V",
            Sense::Least,
            model.vce_trough_v,
            model.vce_trough_v,
            true,
            trough,
        ),
        row(
            "feed_time",
            "ns",
            Sense::Greatest,
            model.feed_time_ns,
            model.feed_time_ns,
            true,
            feed_time,
        ),
    ];

    // the weighted terms: phase noise at the worst corner, power at the typical
    // corner in the lowest band, and the varactor's share of the tank
    let phase_noise_worst = worst_of(noise.iter().copied(), Sense::Greatest);
    let typical_lowest = corners[0].at(LOWEST, high, spec.corners[0].vdd)?;
    let power_mw = power(spec.corners[0].vdd, typical_lowest.current) * 1e3;
    let middle_band = CODES / 2 - 1;
    let varied = corners[0].at(middle_band, high, spec.corners[0].vdd)?;
    let fixed_end = corners[0].at(middle_band, low, spec.corners[0].vdd)?;
    let c_diode = (varied.tank.c_varactor - fixed_end.tank.c_varactor).max(0.0);
    let omega = 2.0 * PI * varied.tank.frequency;
    let tuning_term = tuning(c_diode, omega, varied.tank.inductance);

    let penalties: f64 = rows
        .iter()
        .filter(|row| row.binding)
        .map(|row| row.miss().min(10.0))
        .sum();
    let cost = weights.noise_per_db * (phase_noise_worst - spec.phase_noise_dbc_hz) + weights.power_per_mw * power_mw
        - weights.tuning * tuning_term
        + weights.penalty * penalties;

    Some(Prediction {
        corners,
        rows,
        phase_noise: phase_noise_worst,
        power: power_mw,
        tuning: tuning_term,
        inductance_nh: coil.low_frequency.total * 1e9,
        cost: if cost.is_nan() { f64::INFINITY } else { cost },
    })
}

/// The cost that the annealing loop minimises; +infinity for a candidate that can't be built.
pub fn cost(context: &Context, values: &[f64]) -> f64 {
    predict(context, values).map_or(f64::INFINITY, |prediction| prediction.cost)
}

/// Thermal voltage at a temperature in C.
pub fn thermal_voltage(celsius: f64) -> f64 {
    BOLTZMANN * (celsius + 273.15) / CHARGE
}
