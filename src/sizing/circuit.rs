//! The first-order model of the core at one corner, band and tuning voltage:
//! the tank from the coil model and the device tables, the swing that the
//! band-scaled tail and the proportional loop give, and the start-up.

use std::f64::consts::PI;
use std::ops::{Add, Div, Mul};

use super::description::{Assumptions, Fixed};
use super::devices::{self, NpnPoint};
use crate::coil::model::{self, Sizes};
use crate::tech::Tech;

// passes of each fixed-point loop, a count rather than a tolerance
const PASSES: usize = 3;

// points of the describing-function integrals over half a cycle
const HALF_CYCLE: usize = 16;

// steps of the envelope's growth in ln V
const GROWTH_STEPS: usize = 60;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

impl Complex {
    pub fn new(re: f64, im: f64) -> Self {
        Complex { re, im }
    }

    pub fn norm(self) -> f64 {
        self.re.hypot(self.im)
    }

    pub fn inverse(self) -> Self {
        let magnitude = self.re * self.re + self.im * self.im;
        Complex::new(self.re / magnitude, -self.im / magnitude)
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, other: Complex) -> Complex {
        Complex::new(self.re + other.re, self.im + other.im)
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, other: Complex) -> Complex {
        Complex::new(
            self.re * other.re - self.im * other.im,
            self.re * other.im + self.im * other.re,
        )
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, other: Complex) -> Complex {
        self * other.inverse()
    }
}

/// Two admittances in series.
fn series(first: Complex, second: Complex) -> Complex {
    first * second / (first + second)
}

/// The core's sizes, in um, A and V.
#[derive(Clone, Debug, PartialEq)]
pub struct Core {
    pub pair_emitters: u32,
    pub coupling_side: f64,
    pub base_cap_side: f64,
    pub base_resistor_length: f64,
    pub tail_base_width: f64,
    pub tail_step_width: f64,
    pub clamp: f64,
    pub set_swing: f64,
    pub bank_unit_side: f64,
    pub bank_switch_width: f64,
    pub varactor_fingers: u32,
    pub varactor_coupling_side: f64,
    pub feed_length: f64,
    pub fixed: Fixed,
}

impl Core {
    /// From the annealing loop's variables past the coil's four.
    pub fn from_values(values: &[f64], fixed: &Fixed) -> Self {
        Core {
            pair_emitters: values[0] as u32,
            coupling_side: values[1],
            base_cap_side: values[2],
            base_resistor_length: values[3],
            tail_base_width: values[4],
            tail_step_width: values[5],
            clamp: values[6] * 1e-6,
            set_swing: values[7],
            bank_unit_side: values[8],
            bank_switch_width: values[9],
            varactor_fingers: values[10] as u32,
            varactor_coupling_side: values[11],
            feed_length: values[12],
            fixed: fixed.clone(),
        }
    }

    /// Tail width in a band code: the base segment and the segments of the bits that are on.
    pub fn tail_width(&self, code: u32) -> f64 {
        self.tail_base_width + code as f64 * self.tail_step_width
    }
}

/// The coil's figures that do not change with corner or frequency.
#[derive(Clone, Copy, Debug)]
pub struct Coil {
    pub sizes: Sizes,
    pub low_frequency: model::Inductance,
    pub shunt: model::Shunt,
}

impl Coil {
    pub fn new(sizes: Sizes, tech: &Tech) -> Self {
        Coil {
            sizes,
            low_frequency: model::inductance(sizes, tech),
            shunt: model::shunt(sizes, tech),
        }
    }
}

/// Where the core is judged: a corner's devices and coil sheets, at a supply.
#[derive(Clone, Copy)]
pub struct Conditions<'a> {
    pub tech: &'a Tech,
    pub devices: &'a devices::Corner,
    pub coil: model::Corner,
    pub vdd: f64,
    pub temperature: f64,
}

impl Conditions<'_> {
    pub fn thermal_voltage(&self) -> f64 {
        super::cost::thermal_voltage(self.temperature)
    }
}

/// The tank at one frequency, swing and tail current, in series form
/// (equations 1 and 2 of the Cyclone paper) and as seen across it.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Tank {
    pub frequency: f64,
    pub inductance: f64,
    /// the coil's series resistance with its substrate loss
    pub r_coil: f64,
    /// varactors, their feed and the band switches
    pub r_diodes: f64,
    /// the pair's bases and collectors with the base bias
    pub r_gate: f64,
    pub r_eff: f64,
    pub r_p: f64,
    pub c_diff: f64,
    /// base over collector swing
    pub coupling: f64,
    /// varactor gate over tank swing
    pub gate_ratio: f64,
    /// varactor capacitance seen at one tank node
    pub c_varactor: f64,
}

/// The core settled in one band, at one tuning voltage.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Operating {
    pub tank: Tank,
    /// tail current with the whole clamp current in the mirror's diode
    pub tail_clamped: f64,
    pub tail: f64,
    pub at_clamp: bool,
    pub swing: f64,
    pub swing_open: f64,
    pub current: f64,
    pub vce_peak: f64,
    /// VCE of the conducting transistor at the bottom of its collector's swing
    pub vce_trough: f64,
    /// the varactor gate feed's time constant
    pub feed_time: f64,
    pub tail_vds: f64,
    /// tail current at its VDS over its saturated current there
    pub headroom: f64,
    pub base_drop: f64,
    pub vbe: f64,
    /// small-signal negative conductance across the tank at the clamp, over 1 / R_p
    pub start_margin: f64,
    pub startup: f64,
    pub mirror_gate: f64,
}

fn cmim(conditions: &Conditions, side: f64, omega: f64) -> Complex {
    let cmim = conditions.devices.cmim;
    let capacitance = cmim.capacitance(side, side);
    Complex::new(cmim.series, -1.0 / (omega * capacitance)).inverse()
}

/// Capacitance of a varactor over a sinusoidal gate swing, by its first harmonic:
/// (2 / pi) times the integral over half a cycle of C(V0 + A cos t) sin^2 t.
pub fn describing(capacitance: impl Fn(f64) -> f64, bias: f64, amplitude: f64) -> f64 {
    let step = PI / HALF_CYCLE as f64;
    (0..HALF_CYCLE)
        .map(|k| {
            let angle = (k as f64 + 0.5) * step;
            capacitance(bias + amplitude * angle.cos()) * angle.sin().powi(2)
        })
        .sum::<f64>()
        * step
        * 2.0
        / PI
}

/// Fundamental of the pair's differential collector current, I tanh(n V cos t / 2 VT),
/// for a tank swing V, over that swing: the negative conductance across the tank.
pub fn negative_conductance(tail: f64, coupling: f64, swing: f64, thermal: f64) -> f64 {
    let step = PI / HALF_CYCLE as f64;
    let fundamental = (0..HALF_CYCLE)
        .map(|k| {
            let angle = (k as f64 + 0.5) * step;
            (coupling * swing * angle.cos() / (2.0 * thermal)).tanh() * angle.cos()
        })
        .sum::<f64>()
        * step
        * 2.0
        / PI
        * tail;
    fundamental / (2.0 * swing)
}

pub struct Band {
    pub code: u32,
    pub tuning: f64,
}

/// The tank at a frequency guess, with the pair biased at its tail current and
/// the varactor driven by the swing.
#[allow(clippy::too_many_arguments)]
pub fn tank(
    core: &Core,
    coil: &Coil,
    conditions: &Conditions,
    model: &Assumptions,
    band: &Band,
    swing: f64,
    npn: &NpnPoint,
    previous: &Tank,
) -> Option<Tank> {
    let devices = conditions.devices;
    let fixed = &core.fixed;
    let mut frequency = previous.frequency;
    let mut coupling = previous.coupling;
    let mut gate_ratio = previous.gate_ratio;
    let mut result = *previous;
    for _ in 0..2 {
        let omega = 2.0 * PI * frequency;
        let jw = |capacitance: f64| Complex::new(0.0, omega * capacitance);
        let scale = (frequency / devices::TABLE_FREQUENCY).powi(2);

        // pair, its coupling network and base bias
        let bias = devices.rppd(fixed.base_resistor_width)?;
        let base = Complex::new(
            npn.g_in * scale + 1.0 / bias.resistance(core.base_resistor_length),
            omega * (npn.c_in + npn.c_mu / coupling + bias.body(core.base_resistor_length) / 2.0),
        ) + cmim(conditions, core.base_cap_side, omega);
        let couple = cmim(conditions, core.coupling_side, omega);
        coupling = (couple / (couple + base)).norm();
        let pair = Complex::new(npn.g_out, omega * (npn.c_out + npn.c_mu * coupling)) + series(couple, base);

        // band bank: bit i has 2^i units and a switch 2^i wide
        let on = devices.nmos_current(fixed.switch_length, conditions.vdd, 0.025)? / 0.025;
        let (_, off) = devices.nmos_capacitances(fixed.switch_length, 0.0, conditions.vdd)?;
        let mut bank = Complex::new(0.0, 0.0);
        for bit in 0..3 {
            let units = (1u32 << bit) as f64;
            let capacitor = cmim(conditions, core.bank_unit_side, omega) * Complex::new(units, 0.0);
            let width = units * core.bank_switch_width;
            let switch = if band.code & (1 << bit) != 0 {
                Complex::new(on * width, 0.0)
            } else {
                jw(off * width)
            };
            bank = bank + series(capacitor, switch);
        }

        // varactor behind its coupling capacitor, fed from VTUNE
        let width = core.varactor_fingers as f64 * fixed.varactor_finger_width;
        let voltage = band.tuning - fixed.well_reference_v;
        let amplitude = gate_ratio * swing / 2.0;
        let length = fixed.varactor_length;
        let varactor_c = describing(
            |v| devices.varactor(length, v).map_or(f64::NAN, |point| point.0),
            voltage,
            amplitude,
        ) * width;
        let (_, _, varactor_g) = devices.varactor(length, voltage)?;
        let feed = devices.rppd(fixed.feed_width)?;
        let gate = Complex::new(
            varactor_g * width * scale + 1.0 / feed.resistance(core.feed_length),
            omega * (varactor_c + feed.body(core.feed_length) / 2.0),
        );
        let varactor_coupling = cmim(conditions, core.varactor_coupling_side, omega);
        gate_ratio = (varactor_coupling / (varactor_coupling + gate)).norm();
        let varactor = series(varactor_coupling, gate);

        // coil at this frequency and corner
        let sizes = coil.sizes;
        let inductance =
            coil.low_frequency.total * model::band_factor(sizes, conditions.coil.topmetal2_sheet, frequency);
        let rs = model::series(sizes, conditions.tech, conditions.coil, frequency).total();
        let (substrate_g, substrate_c) = coil.shunt.differential(frequency);

        // each node to ground, half of it across the tank
        let side = pair + bank + varactor + jw((model.load_ff + model.wiring_ff) * 1e-15);
        let c_diff = coil.shunt.cp + substrate_c + side.im / omega / 2.0;
        let reactance = omega * inductance;
        let r_coil = rs + substrate_g * reactance * reactance;
        let r_diodes = (bank.re + varactor.re) / 2.0 * reactance * reactance;
        let r_gate = (pair.re / 2.0) * reactance * reactance;
        let r_eff = r_coil + r_diodes + r_gate;
        result = Tank {
            frequency,
            inductance,
            r_coil,
            r_diodes,
            r_gate,
            r_eff,
            r_p: reactance * reactance / r_eff,
            c_diff,
            coupling,
            gate_ratio,
            c_varactor: varactor.im / omega,
        };
        frequency = 1.0 / (2.0 * PI * (inductance * c_diff).sqrt());
    }
    (result.frequency.is_finite() && result.r_p.is_finite() && result.c_varactor.is_finite()).then_some(result)
}

/// The pair's input at a swing: the diffusion part of its base capacitance and conductance
/// follows the fundamental of the collector current rather than the bias, so it falls as
/// the pair switches. The junction part is the small-signal capacitance drawn back to zero current.
fn large_signal(
    conditions: &Conditions,
    emitters: u32,
    npn: &NpnPoint,
    vce: f64,
    tail: f64,
    coupling: f64,
    swing: f64,
    thermal: f64,
) -> Option<NpnPoint> {
    let small = *npn;
    let low = conditions.devices.npn(emitters, tail / 40.0, vce)?;
    let slope = (small.c_in - low.c_in) / (tail / 2.0 - tail / 40.0);
    let junction = (small.c_in - slope * tail / 2.0).clamp(0.0, small.c_in);
    let ratio =
        negative_conductance(tail, coupling, swing, thermal) / negative_conductance(tail, coupling, 1e-6, thermal);
    Some(NpnPoint {
        c_in: junction + (small.c_in - junction) * ratio,
        g_in: small.g_in * ratio,
        ..small
    })
}

/// The tail's current with the whole clamp in its diode, and the pair's bias, found together:
/// the emitters sit a VBE below the bases, which sit the base current's drop below VDD.
pub fn tail_at_clamp(core: &Core, conditions: &Conditions, code: u32, clamp: f64) -> Option<(f64, f64, NpnPoint, f64)> {
    let devices = conditions.devices;
    let fixed = &core.fixed;
    let gate = devices.nmos_diode(fixed.tail_length, clamp / fixed.tail_diode_width)?;
    let bias = devices
        .rppd(fixed.base_resistor_width)?
        .resistance(core.base_resistor_length);
    let mut tail = clamp * core.tail_width(code) / fixed.tail_diode_width;
    let mut vce = 0.9;
    let mut drain = 0.2;
    let mut npn = devices.npn(core.pair_emitters, tail / 2.0, vce)?;
    for _ in 0..PASSES * 2 {
        npn = devices.npn(core.pair_emitters, tail / 2.0, vce)?;
        let base_drop = npn.ib * bias;
        drain = conditions.vdd - base_drop - npn.vbe;
        vce = base_drop + npn.vbe;
        tail = core.tail_width(code) * devices.nmos_current(fixed.tail_length, gate, drain)?;
    }
    Some((tail, drain, npn, gate))
}

/// The core settled in a band, with the clamp current scaled by `clamp_scale` (1 at nominal).
pub fn operate(
    core: &Core,
    coil: &Coil,
    conditions: &Conditions,
    model: &Assumptions,
    band: &Band,
    clamp_scale: f64,
    swing_min: f64,
    with_startup: bool,
) -> Option<Operating> {
    let devices = conditions.devices;
    let fixed = &core.fixed;
    let thermal = conditions.thermal_voltage();
    let clamp = core.clamp * clamp_scale;
    let (tail_clamped, tail_vds, npn_clamped, gate) = tail_at_clamp(core, conditions, band.code, clamp)?;

    let mut tank_state = Tank {
        frequency: 3.6e9,
        coupling: 0.4,
        gate_ratio: 0.9,
        ..Tank::default()
    };
    let mut swing = core.set_swing;
    let mut tail = tail_clamped;
    let mut npn = npn_clamped;
    let (mut at_clamp, mut swing_open) = (true, 0.0);
    let bias = devices
        .rppd(fixed.base_resistor_width)?
        .resistance(core.base_resistor_length);
    for _ in 0..PASSES {
        let vce = npn.ib * bias + npn.vbe;
        let driven = large_signal(
            conditions,
            core.pair_emitters,
            &npn,
            vce,
            tail,
            tank_state.coupling,
            swing,
            thermal,
        )?;
        tank_state = tank(core, coil, conditions, model, band, swing, &driven, &tank_state)?;
        swing_open = 2.0 / PI * tail_clamped * tank_state.r_p;
        at_clamp = swing_open <= core.set_swing;
        swing = if at_clamp {
            swing_open
        } else {
            core.set_swing + (swing_open - core.set_swing) / (1.0 + model.loop_gain)
        };
        tail = if at_clamp {
            tail_clamped
        } else {
            (PI * swing / (2.0 * tank_state.r_p)).min(tail_clamped)
        };
        npn = devices.npn(core.pair_emitters, tail / 2.0, npn.ib * bias + npn.vbe)?;
    }

    // peak VCE of the transistor that is off: its collector at the top of the swing,
    // the emitters a VBE of the whole tail below the other base
    let base_drop = npn.ib * bias;
    let whole = devices.npn(core.pair_emitters, tail, base_drop + npn.vbe)?;
    let vce_peak = base_drop + whole.vbe + (1.0 - tank_state.coupling) * swing / 2.0 + model.vce_allowance_v;
    let vce_trough = base_drop + whole.vbe - (1.0 + tank_state.coupling) * swing / 2.0;

    // the gate feed charges the coupling capacitor and the varactor
    let feed = devices.rppd(fixed.feed_width)?;
    let varactor_coupling = devices
        .cmim
        .capacitance(core.varactor_coupling_side, core.varactor_coupling_side);
    let gate_node =
        varactor_coupling + tank_state.c_varactor / tank_state.gate_ratio + feed.body(core.feed_length) / 2.0;
    let feed_time = feed.resistance(core.feed_length) * gate_node;

    // headroom: the tail's current over the line of its saturated current drawn back
    // from 0.6 V and 0.8 V, so that channel-length modulation does not count as a loss
    let at = |vds: f64| devices.nmos_current(fixed.tail_length, gate, vds);
    let slope = (at(0.8)? - at(0.6)?) / 0.2;
    let headroom = at(tail_vds)? / (at(0.6)? - slope * (0.6 - tail_vds));

    // start-up: the bias, the mirror's gate charged by the clamp, then the envelope's growth
    let (c_gate, _) = devices.nmos_capacitances(fixed.tail_length, gate, gate)?;
    let mirror_gate = c_gate * (fixed.tail_diode_width + core.tail_width(band.code)) * gate / clamp;
    let g_p = 1.0 / tank_state.r_p;
    let start_margin = negative_conductance(tail_clamped, tank_state.coupling, 1e-6, thermal) / g_p;
    let target = 0.9 * swing_min;
    let first = model.kick_ua * 1e-6 * tank_state.r_p;
    let mut growth = 0.0;
    if with_startup && first < target {
        let step = (target / first).ln() / GROWTH_STEPS as f64;
        for k in 0..GROWTH_STEPS {
            let level = first * ((k as f64 + 0.5) * step).exp();
            let excess = negative_conductance(tail_clamped, tank_state.coupling, level, thermal) - g_p;
            if excess <= 0.0 {
                growth = f64::INFINITY;
                break;
            }
            growth += step * 2.0 * tank_state.c_diff / excess;
        }
    }
    let startup = if with_startup {
        model.bias_start_ns * 1e-9 + mirror_gate + growth
    } else {
        f64::NAN
    };

    Some(Operating {
        tank: tank_state,
        tail_clamped,
        tail,
        at_clamp,
        swing,
        swing_open,
        current: tail + clamp + model.other_current_ma * 1e-3,
        vce_peak,
        vce_trough,
        feed_time,
        tail_vds,
        headroom,
        base_drop,
        vbe: npn.vbe,
        start_margin,
        startup,
        mirror_gate,
    })
}
