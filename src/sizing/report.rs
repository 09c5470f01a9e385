//! The predicted figures as text tables.

use std::fmt::Write as _;

use super::cost::{HIGHEST, LOWEST, Prediction};
use super::description::VcoDescription;

fn figure(value: f64) -> String {
    if !value.is_finite() {
        return "fails".to_string();
    }
    if value.abs() >= 100.0 {
        format!("{value:.1}")
    } else {
        format!("{value:.3}")
    }
}

/// Every row at every corner, its worst corner and whether the worst meets the limit.
pub fn rows(prediction: &Prediction) -> String {
    let mut text = String::new();
    let names: Vec<&String> = prediction.corners.iter().map(|corner| &corner.name).collect();
    let _ = write!(text, "{:16} {:>7} {:>8}", "row", "limit", "target");
    for name in &names {
        let _ = write!(text, " {name:>10}");
    }
    let _ = writeln!(text, "  {:10} result", "worst");
    for row in &prediction.rows {
        let _ = write!(
            text,
            "{:16} {:>7} {:>8}",
            row.name,
            figure(row.limit),
            figure(row.target)
        );
        for name in &names {
            let shown = row
                .figures
                .iter()
                .find(|(corner, _)| corner == *name)
                .map_or("-".to_string(), |(_, value)| figure(*value));
            let _ = write!(text, " {shown:>10}");
        }
        let (corner, verdict) = match row.worst() {
            Some((corner, _)) => (corner, if row.meets_limit() { "met" } else { "missed" }),
            None => ("-".to_string(), "missed"),
        };
        let _ = writeln!(text, "  {corner:10} {verdict} {}", row.unit);
    }
    let _ = writeln!(
        text,
        "\nphase noise (equation 5, worst corner and band) {:.1} dBc/Hz, power at the first corner {:.2} mW, tuning (equation 6) {:.3}, cost {:.4}",
        prediction.phase_noise, prediction.power, prediction.tuning, prediction.cost
    );
    text
}

/// Swing, current, VCE and headroom at every corner in both bands, with the loop
/// and with the clamp current fixed in the tail, and the band edges.
pub fn bands(prediction: &Prediction, description: &VcoDescription) -> String {
    let spec = &description.spec;
    let (low, high) = (spec.tuning_min_v, spec.tuning_max_v);
    let mut text = String::new();
    let _ = writeln!(
        text,
        "{:10} {:8} {:>6} {:>7} {:>7} {:>7} {:>8} {:>7} {:>8} {:>8} {:>8} {:>7} {:>7}",
        "corner",
        "band",
        "f GHz",
        "R_p",
        "swing",
        "fixed",
        "I mA",
        "I fixed",
        "VCE 1.32",
        "tail VDS",
        "headroom",
        "n",
        "t90 ns"
    );
    for (corner, prediction_corner) in spec.corners.iter().zip(&prediction.corners) {
        for (band, code, tuning) in [("lowest", LOWEST, high), ("highest", HIGHEST, low)] {
            let Some(point) = prediction_corner.at(code, tuning, corner.vdd) else {
                continue;
            };
            let vce = prediction_corner
                .at(code, tuning, spec.supply_max_v)
                .map_or(f64::NAN, |op| op.vce_peak);
            // the clamp and other currents flow whatever the loop does
            let fixed_current = (point.tail_clamped + point.current - point.tail) * 1e3;
            let _ = writeln!(
                text,
                "{:10} {:8} {:>6.3} {:>7.1} {:>7.3} {:>7.3} {:>8.3} {:>7.3} {:>8.3} {:>8.3} {:>8.3} {:>7.3} {:>7.2}",
                corner.name,
                band,
                point.tank.frequency / 1e9,
                point.tank.r_p,
                point.swing,
                point.swing_open,
                point.current * 1e3,
                fixed_current,
                vce,
                point.tail_vds,
                point.headroom,
                point.tank.coupling,
                point.startup * 1e9
            );
        }
    }
    text
}
