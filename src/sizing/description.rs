//! The typed description of a VCO: specification, topology, bounds, the
//! first-order model's assumptions and the annealing schedule, and the sized
//! result that `luncoil size` writes and `luncoil draw` reads.

use std::fmt::Write as _;
use std::path::Path;

use toml::Value;

use super::anneal::{Schedule, Variable};
use crate::spec::{self, CoilDescription, DescriptionError};
use crate::tech::{self, Tech};

fn error(key: &str, message: impl Into<String>) -> DescriptionError {
    DescriptionError {
        key: key.to_string(),
        message: message.into(),
    }
}

/// One corner of the specification.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: String,
    pub cap: String,
    pub hbt: String,
    pub coil_rsh_tm2: f64,
    pub coil_rsh_tm1: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Specification {
    pub frequency_ghz: f64,
    pub tuning_range_pct: f64,
    pub supply_v: f64,
    pub supply_max_v: f64,
    pub current_max_ma: f64,
    pub swing_min_v: f64,
    pub vce_max_v: f64,
    pub startup_max_ns: f64,
    pub pushing_max_mhz_per_v: f64,
    pub tuning_min_v: f64,
    pub tuning_max_v: f64,
    pub phase_noise_dbc_hz: f64,
    pub offset_khz: f64,
    pub corners: Vec<Corner>,
}

impl Specification {
    /// The band edges that the tuning must reach, in GHz.
    pub fn band(&self) -> (f64, f64) {
        let half = self.frequency_ghz * self.tuning_range_pct / 100.0 / 2.0;
        (self.frequency_ghz - half, self.frequency_ghz + half)
    }
}

/// Sizes of the core that the annealing loop does not choose.
#[derive(Clone, Debug, PartialEq)]
pub struct Fixed {
    pub coil_lead: f64,
    pub base_resistor_width: f64,
    pub tail_length: f64,
    pub tail_diode_width: f64,
    pub switch_length: f64,
    pub varactor_length: f64,
    pub varactor_finger_width: f64,
    pub feed_width: f64,
    pub well_reference_v: f64,
}

/// What the first-order model takes as given, each from the studies with the kit's models.
#[derive(Clone, Debug, PartialEq)]
pub struct Assumptions {
    pub safety: f64,
    pub loop_gain: f64,
    pub noise_factor: f64,
    pub other_current_ma: f64,
    pub wiring_ff: f64,
    pub load_ff: f64,
    pub kick_ua: f64,
    pub bias_start_ns: f64,
    pub clamp_sigma_pct: f64,
    pub mismatch_sigmas: f64,
    pub vce_allowance_v: f64,
    pub headroom_fraction: f64,
    pub coupling_max: f64,
    pub vce_trough_v: f64,
    pub feed_time_ns: f64,
}

/// Weights of the cost and the margins that a row must be met by.
#[derive(Clone, Debug, PartialEq)]
pub struct Weights {
    pub noise_per_db: f64,
    pub power_per_mw: f64,
    pub tuning: f64,
    pub penalty: f64,
    pub frequency_margin_pct: f64,
    pub overlap_margin_mhz: f64,
    pub swing_margin_pct: f64,
    pub current_margin_pct: f64,
    pub vce_margin_pct: f64,
    pub startup_margin_pct: f64,
    pub pushing_margin_pct: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Topology {
    pub kind: String,
    pub band_bits: u32,
    pub coil: String,
}

/// The variables of the annealing loop, in this order.
pub const VARIABLES: [(&str, &str); 17] = [
    ("radius", "um, outer radius of the coil"),
    ("turns", "turns of the coil"),
    ("width", "um, track width of the coil"),
    ("spacing", "um, winding spacing of the coil"),
    ("pair_emitters", "emitters (Nx) of each npn13G2 of the pair"),
    (
        "coupling_side",
        "um, side of the cap_cmim from collector to the opposite base",
    ),
    ("base_cap_side", "um, side of the cap_cmim from each base to VSS"),
    ("base_resistor_length", "um, rppd from VDD to each base"),
    ("tail_base_width", "um, tail segment always on"),
    ("tail_step_width", "um, tail segment of B0 (B1 twice, B2 four times)"),
    ("clamp_ua", "uA, the loop's clamp current"),
    ("set_swing_v", "V, the swing that the loop holds"),
    (
        "bank_unit_side",
        "um, side of the bank's unit cap_cmim (B0 one unit a side, B1 two, B2 four)",
    ),
    ("bank_switch_width", "um, switch of B0 (B1 twice, B2 four times)"),
    ("varactor_fingers", "fingers of each varactor"),
    (
        "varactor_coupling_side",
        "um, side of the cap_cmim from the tank to each varactor gate",
    ),
    ("feed_length", "um, rppd from VTUNE to each varactor gate"),
];

/// Steps of the variables: whole numbers, or 10 nm, 0.1 uA and 1 mV.
fn step(name: &str) -> f64 {
    match name {
        "turns" | "pair_emitters" | "varactor_fingers" => 1.0,
        "clamp_ua" => 0.1,
        "set_swing_v" => 0.001,
        _ => 0.01,
    }
}

#[derive(Clone, Debug)]
pub struct VcoDescription {
    pub kit: String,
    pub spec: Specification,
    pub topology: Topology,
    pub variables: Vec<Variable>,
    pub start: Vec<f64>,
    pub fixed: Fixed,
    pub model: Assumptions,
    pub weights: Weights,
    pub schedule: Schedule,
    /// the sized values, when the file is a sizing's result
    pub sized: Option<Vec<f64>>,
    pub coil_name: Option<String>,
}

impl VcoDescription {
    pub fn tech(&self) -> &'static Tech {
        tech::lookup(&self.kit).expect("kit checked when read")
    }

    /// The coil of a set of values, as `luncoil draw` takes it.
    pub fn coil(&self, values: &[f64], name: &str) -> CoilDescription {
        CoilDescription {
            kit: self.kit.clone(),
            name: name.to_string(),
            radius: values[0],
            turns: values[1] as u32,
            width: values[2],
            spacing: values[3],
            lead: self.fixed.coil_lead,
        }
    }
}

/// A table of the description, with the keys taken so far, so that leftovers are named.
struct Reader<'a> {
    path: String,
    table: &'a toml::Table,
    taken: Vec<String>,
}

impl<'a> Reader<'a> {
    fn new(path: &str, table: &'a toml::Table) -> Self {
        Reader {
            path: path.to_string(),
            table,
            taken: Vec::new(),
        }
    }

    fn key(&self, key: &str) -> String {
        if self.path.is_empty() {
            key.to_string()
        } else {
            format!("{}.{key}", self.path)
        }
    }

    fn value(&mut self, key: &str) -> Result<&'a Value, DescriptionError> {
        self.taken.push(key.to_string());
        self.table.get(key).ok_or_else(|| error(&self.key(key), "missing key"))
    }

    fn number(&mut self, key: &str) -> Result<f64, DescriptionError> {
        match self.value(key)? {
            Value::Float(value) if value.is_finite() => Ok(*value),
            Value::Integer(value) => Ok(*value as f64),
            _ => Err(error(&self.key(key), "must be a number")),
        }
    }

    fn positive(&mut self, key: &str) -> Result<f64, DescriptionError> {
        let value = self.number(key)?;
        if value <= 0.0 {
            return Err(error(&self.key(key), format!("{value} must be above zero")));
        }
        Ok(value)
    }

    fn whole(&mut self, key: &str) -> Result<i64, DescriptionError> {
        match self.value(key)? {
            Value::Integer(value) => Ok(*value),
            _ => Err(error(&self.key(key), "must be a whole number")),
        }
    }

    fn string(&mut self, key: &str) -> Result<String, DescriptionError> {
        match self.value(key)? {
            Value::String(text) => Ok(text.clone()),
            _ => Err(error(&self.key(key), "must be a string")),
        }
    }

    fn table(&mut self, key: &str) -> Result<Reader<'a>, DescriptionError> {
        let full = self.key(key);
        match self.value(key)? {
            Value::Table(table) => Ok(Reader::new(&full, table)),
            _ => Err(error(&full, "must be a table")),
        }
    }

    fn optional_table(&mut self, key: &str) -> Result<Option<Reader<'a>>, DescriptionError> {
        if self.table.contains_key(key) {
            self.table(key).map(Some)
        } else {
            Ok(None)
        }
    }

    fn pair(&mut self, key: &str) -> Result<(f64, f64), DescriptionError> {
        let full = self.key(key);
        let Value::Array(items) = self.value(key)? else {
            return Err(error(&full, "must be [least, greatest]"));
        };
        let numbers: Vec<f64> = items
            .iter()
            .filter_map(|item| match item {
                Value::Float(value) if value.is_finite() => Some(*value),
                Value::Integer(value) => Some(*value as f64),
                _ => None,
            })
            .collect();
        match numbers[..] {
            [least, greatest] if items.len() == 2 && least <= greatest => Ok((least, greatest)),
            _ => Err(error(&full, "must be [least, greatest] with least at most greatest")),
        }
    }

    /// Every key of the table was taken.
    fn done(&self) -> Result<(), DescriptionError> {
        for key in self.table.keys() {
            if !self.taken.contains(key) {
                return Err(error(&self.key(key), "unknown key"));
            }
        }
        Ok(())
    }
}

fn corners(spec: &mut Reader) -> Result<Vec<Corner>, DescriptionError> {
    let key = spec.key("corner");
    let Value::Array(items) = spec.value("corner")? else {
        return Err(error(&key, "must be a list of [[spec.corner]] tables"));
    };
    let mut corners: Vec<Corner> = Vec::new();
    for (index, item) in items.iter().enumerate() {
        let path = format!("{key}[{index}]");
        let Value::Table(table) = item else {
            return Err(error(&path, "must be a table"));
        };
        let mut reader = Reader::new(&path, table);
        let corner = Corner {
            name: reader.string("name")?,
            process: reader.string("process")?,
            vdd: reader.positive("vdd")?,
            temp: reader.number("temp")?,
            res: reader.string("res")?,
            cap: reader.string("cap")?,
            hbt: reader.string("hbt")?,
            coil_rsh_tm2: reader.positive("coil_rsh_tm2")?,
            coil_rsh_tm1: reader.positive("coil_rsh_tm1")?,
        };
        reader.done()?;
        if corners.iter().any(|other| other.name == corner.name) {
            return Err(error(
                &format!("{path}.name"),
                format!("'{}' is given twice", corner.name),
            ));
        }
        corners.push(corner);
    }
    if corners.is_empty() {
        return Err(error(&key, "no corners"));
    }
    Ok(corners)
}

pub fn read(path: &Path) -> Result<VcoDescription, DescriptionError> {
    let text = std::fs::read_to_string(path)
        .map_err(|problem| error("file", format!("cannot read {}: {problem}", path.display())))?;
    parse(&text)
}

/// Whether a description file is a VCO's rather than a coil's.
pub fn is_vco(text: &str) -> bool {
    text.parse::<toml::Table>().is_ok_and(|root| root.contains_key("spec"))
}

pub fn parse(text: &str) -> Result<VcoDescription, DescriptionError> {
    let root: toml::Table = text
        .parse()
        .map_err(|problem: toml::de::Error| error("file", format!("not TOML: {}", problem.message())))?;
    let mut top = Reader::new("", &root);

    // kit
    let mut tech_table = top.table("tech")?;
    let kit = tech_table.string("kit")?;
    tech_table.done()?;
    let Some(tech) = tech::lookup(&kit) else {
        return Err(error("tech.kit", format!("unknown kit '{kit}'")));
    };

    // specification
    let mut table = top.table("spec")?;
    let spec = Specification {
        frequency_ghz: table.positive("frequency_ghz")?,
        tuning_range_pct: table.positive("tuning_range_pct")?,
        supply_v: table.positive("supply_v")?,
        supply_max_v: table.positive("supply_max_v")?,
        current_max_ma: table.positive("current_max_ma")?,
        swing_min_v: table.positive("swing_min_v")?,
        vce_max_v: table.positive("vce_max_v")?,
        startup_max_ns: table.positive("startup_max_ns")?,
        pushing_max_mhz_per_v: table.positive("pushing_max_mhz_per_v")?,
        tuning_min_v: table.number("tuning_min_v")?,
        tuning_max_v: table.positive("tuning_max_v")?,
        phase_noise_dbc_hz: table.number("phase_noise_dbc_hz")?,
        offset_khz: table.positive("offset_khz")?,
        corners: corners(&mut table)?,
    };
    table.done()?;
    if spec.tuning_min_v >= spec.tuning_max_v {
        return Err(error("spec.tuning_min_v", "must be below spec.tuning_max_v"));
    }

    // topology
    let mut table = top.table("topology")?;
    let topology = Topology {
        kind: table.string("kind")?,
        band_bits: table.whole("band_bits")? as u32,
        coil: table.string("coil")?,
    };
    table.done()?;
    if topology.kind != "npn_cross_coupled" {
        return Err(error(
            "topology.kind",
            format!("'{}' is not a known topology (npn_cross_coupled)", topology.kind),
        ));
    }
    if topology.band_bits != 3 {
        return Err(error("topology.band_bits", "only 3 band bits are built"));
    }
    if topology.coil != "octagon_symmetric_ct" {
        return Err(error(
            "topology.coil",
            format!("'{}' is not a known coil (octagon_symmetric_ct)", topology.coil),
        ));
    }

    // bounds of the variables, held inside the coil's own bounds
    let coil_bounds = spec::bounds(tech);
    let mut table = top.table("bounds")?;
    let mut variables = Vec::new();
    for (name, _) in VARIABLES {
        let (min, max) = table.pair(name)?;
        let step = step(name);
        let key = format!("bounds.{name}");
        for value in [min, max] {
            let steps = value / step;
            if (steps - steps.round()).abs() > 1e-6 {
                return Err(error(&key, format!("{value} is not a multiple of {step}")));
            }
        }
        if min <= 0.0 {
            return Err(error(&key, "the least value must be above zero"));
        }
        if let Some(bound) = coil_bounds.iter().find(|bound| bound.key == format!("coil.{name}")) {
            if min < bound.min || max > bound.max {
                return Err(error(
                    &key,
                    format!(
                        "[{min}, {max}] is outside {} to {} {}",
                        bound.min, bound.max, bound.source
                    ),
                ));
            }
        }
        variables.push(Variable {
            name: name.to_string(),
            min,
            max,
            step,
        });
    }
    table.done()?;

    // start and sized values, each inside the bounds
    let values = |reader: &mut Reader| -> Result<Vec<f64>, DescriptionError> {
        let mut values = Vec::new();
        for variable in &variables {
            let value = reader.number(&variable.name)?;
            inside(variable, value, &reader.key(&variable.name))?;
            values.push(value);
        }
        reader.done()?;
        Ok(values)
    };
    let mut table = top.table("start")?;
    let start = values(&mut table)?;

    let mut table = top.table("fixed")?;
    let fixed = Fixed {
        coil_lead: table.positive("coil_lead")?,
        base_resistor_width: table.positive("base_resistor_width")?,
        tail_length: table.positive("tail_length")?,
        tail_diode_width: table.positive("tail_diode_width")?,
        switch_length: table.positive("switch_length")?,
        varactor_length: table.positive("varactor_length")?,
        varactor_finger_width: table.positive("varactor_finger_width")?,
        feed_width: table.positive("feed_width")?,
        well_reference_v: table.number("well_reference_v")?,
    };
    table.done()?;
    let lead = &coil_bounds[4];
    if fixed.coil_lead < lead.min || fixed.coil_lead > lead.max {
        return Err(error(
            "fixed.coil_lead",
            format!("{} is outside {} to {} um", fixed.coil_lead, lead.min, lead.max),
        ));
    }

    let mut table = top.table("model")?;
    let model = Assumptions {
        safety: table.positive("safety")?,
        loop_gain: table.positive("loop_gain")?,
        noise_factor: table.positive("noise_factor")?,
        other_current_ma: table.number("other_current_ma")?,
        wiring_ff: table.number("wiring_ff")?,
        load_ff: table.number("load_ff")?,
        kick_ua: table.positive("kick_ua")?,
        bias_start_ns: table.number("bias_start_ns")?,
        clamp_sigma_pct: table.number("clamp_sigma_pct")?,
        mismatch_sigmas: table.number("mismatch_sigmas")?,
        vce_allowance_v: table.number("vce_allowance_v")?,
        headroom_fraction: table.positive("headroom_fraction")?,
        coupling_max: table.positive("coupling_max")?,
        vce_trough_v: table.number("vce_trough_v")?,
        feed_time_ns: table.positive("feed_time_ns")?,
    };
    table.done()?;

    let mut table = top.table("cost")?;
    let weights = Weights {
        noise_per_db: table.number("noise_per_db")?,
        power_per_mw: table.number("power_per_mw")?,
        tuning: table.number("tuning")?,
        penalty: table.positive("penalty")?,
        frequency_margin_pct: table.number("frequency_margin_pct")?,
        overlap_margin_mhz: table.number("overlap_margin_mhz")?,
        swing_margin_pct: table.number("swing_margin_pct")?,
        current_margin_pct: table.number("current_margin_pct")?,
        vce_margin_pct: table.number("vce_margin_pct")?,
        startup_margin_pct: table.number("startup_margin_pct")?,
        pushing_margin_pct: table.number("pushing_margin_pct")?,
    };
    table.done()?;

    let mut table = top.table("anneal")?;
    let count = |reader: &mut Reader, key: &str| -> Result<usize, DescriptionError> {
        let value = reader.whole(key)?;
        usize::try_from(value)
            .ok()
            .filter(|value| *value > 0)
            .ok_or_else(|| error(&format!("anneal.{key}"), format!("{value} must be a count above zero")))
    };
    let seed = table.whole("seed")?;
    let schedule = Schedule {
        seed: u64::try_from(seed).map_err(|_| error("anneal.seed", "must not be negative"))?,
        evaluations: count(&mut table, "evaluations")?,
        batch: count(&mut table, "batch")?,
        reanneal_every: count(&mut table, "reanneal_every")?,
        temperature_ratio: table.positive("temperature_ratio")?,
        anneal_scale: table.positive("anneal_scale")?,
        cost_precision: table.positive("cost_precision")?,
    };
    table.done()?;

    // the sizing's result, if this is one
    let mut coil_name = None;
    let sized = match (top.optional_table("coil")?, top.optional_table("core")?) {
        (None, None) => None,
        (Some(mut coil), Some(mut core)) => {
            let name = coil.string("name")?;
            let lead = coil.number("lead")?;
            if lead != fixed.coil_lead {
                return Err(error(
                    "coil.lead",
                    format!("{lead} is not fixed.coil_lead ({})", fixed.coil_lead),
                ));
            }
            let mut values = Vec::new();
            for variable in &variables[..4] {
                values.push(coil.number(&variable.name)?);
            }
            coil.done()?;
            let mut rest = Vec::new();
            for variable in &variables[4..] {
                rest.push(core.number(&variable.name)?);
            }
            core.done()?;
            values.extend(rest);
            for (variable, value) in variables.iter().zip(&values) {
                let table = if is_coil(&variable.name) { "coil" } else { "core" };
                inside(variable, *value, &format!("{table}.{}", variable.name))?;
            }
            coil_name = Some(name);
            Some(values)
        }
        (Some(_), None) => {
            return Err(error(
                "core",
                "missing table (a sized description has both [coil] and [core])",
            ));
        }
        (None, Some(_)) => {
            return Err(error(
                "coil",
                "missing table (a sized description has both [coil] and [core])",
            ));
        }
    };
    top.done()?;

    let description = VcoDescription {
        kit,
        spec,
        topology,
        variables,
        start,
        fixed,
        model,
        weights,
        schedule,
        sized,
        coil_name,
    };
    if let (Some(values), Some(name)) = (&description.sized, &description.coil_name) {
        let coil = description.coil(values, name);
        spec::check(&coil, tech)?;
        crate::coil::geometry::draw(&coil, tech)?;
    }
    Ok(description)
}

/// A start or sized value inside its variable's bounds and on its step.
fn inside(variable: &Variable, value: f64, key: &str) -> Result<(), DescriptionError> {
    if value < variable.min || value > variable.max {
        return Err(error(
            key,
            format!("{value} is outside its bounds {} to {}", variable.min, variable.max),
        ));
    }
    let steps = (value - variable.min) / variable.step;
    if (steps - steps.round()).abs() > 1e-6 {
        return Err(error(key, format!("{value} is not on its step of {}", variable.step)));
    }
    Ok(())
}

fn is_coil(name: &str) -> bool {
    matches!(name, "radius" | "turns" | "width" | "spacing")
}

/// A value with as many decimals as its step has.
fn number_text(value: f64, step: f64) -> String {
    let decimals = (-step.log10()).round().max(0.0) as usize;
    if decimals == 0 {
        format!("{}", value.round() as i64)
    } else {
        format!("{value:.decimals$}")
    }
}

/// The sized description: the description's own text, then the coil and core it was sized to.
pub fn sized_text(
    description: &VcoDescription,
    original: &str,
    command: &str,
    values: &[f64],
    coil_name: &str,
) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "# generated by {command}");
    // the description's own tables, less any earlier result
    for line in original.lines() {
        if line.starts_with("# generated by ") {
            continue;
        }
        if line == "[coil]" || line == "[core]" {
            break;
        }
        let _ = writeln!(text, "{line}");
    }
    while text.ends_with("\n\n") {
        text.pop();
    }
    let _ = writeln!(text, "\n[coil]");
    let _ = writeln!(text, "name = \"{coil_name}\"");
    for (variable, value) in description.variables.iter().zip(values).take(4) {
        let _ = writeln!(text, "{} = {}", variable.name, number_text(*value, variable.step));
    }
    let _ = writeln!(text, "lead = {}", number_text(description.fixed.coil_lead, 0.01));
    let _ = writeln!(text, "\n[core]");
    for (variable, value) in description.variables.iter().zip(values).skip(4) {
        let _ = writeln!(text, "{} = {}", variable.name, number_text(*value, variable.step));
    }
    text
}
