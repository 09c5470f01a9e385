//! The first-order device tables: the kit's devices at every corner of the
//! specification, from one ngspice run per device type and corner
//! (`verify/device_table.py`), read and interpolated.

use std::f64::consts::PI;

// frequency of the RF columns of the tables
pub const TABLE_FREQUENCY: f64 = 3.6e9;

const NPN: &str = include_str!("../../models/devices/npn13G2.csv");
const NMOS: &str = include_str!("../../models/devices/sg13_lv_nmos.csv");
const PMOS: &str = include_str!("../../models/devices/sg13_lv_pmos.csv");
const CMIM: &str = include_str!("../../models/devices/cap_cmim.csv");
const RPPD: &str = include_str!("../../models/devices/rppd.csv");

/// One CSV table: its rows as numbers, the first column kept as the corner's name.
struct Table {
    corners: Vec<String>,
    rows: Vec<(String, Vec<f64>)>,
}

fn table(name: &str, text: &str, header: &str) -> Result<Table, String> {
    // the generator's line comes first
    let mut lines = text.lines().skip_while(|line| line.starts_with('#'));
    if lines.next() != Some(header) {
        return Err(format!("{name}: the header is not '{header}'"));
    }
    let columns = header.split(',').count();
    let mut rows = Vec::new();
    let mut corners: Vec<String> = Vec::new();
    let skipped = text.lines().take_while(|line| line.starts_with('#')).count();
    for (index, line) in lines.enumerate() {
        let index = index + skipped;
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != columns {
            return Err(format!(
                "{name} line {}: {} fields, not {columns}",
                index + 2,
                fields.len()
            ));
        }
        let mut numbers = Vec::with_capacity(columns - 1);
        for field in &fields[1..] {
            match field.parse::<f64>() {
                Ok(value) if value.is_finite() => numbers.push(value),
                _ => return Err(format!("{name} line {}: '{field}' is not a number", index + 2)),
            }
        }
        if !corners.iter().any(|corner| corner == fields[0]) {
            corners.push(fields[0].to_string());
        }
        rows.push((fields[0].to_string(), numbers));
    }
    if rows.is_empty() {
        return Err(format!("{name}: no rows"));
    }
    Ok(Table { corners, rows })
}

/// Sorted distinct values of one column.
fn axis<'a>(rows: impl Iterator<Item = &'a Vec<f64>>, column: usize) -> Vec<f64> {
    let mut values: Vec<f64> = rows.map(|row| row[column]).collect();
    values.sort_by(f64::total_cmp);
    values.dedup();
    values
}

/// Index below and weight of `x` on a sorted axis, clamped to its ends.
fn bracket(axis: &[f64], x: f64) -> (usize, f64) {
    if x.is_nan() {
        return (0, f64::NAN);
    }
    if axis.len() == 1 || x <= axis[0] {
        return (0, 0.0);
    }
    let last = axis.len() - 1;
    if x >= axis[last] {
        return (last - 1, 1.0);
    }
    let upper = axis.partition_point(|value| *value <= x);
    let lower = upper - 1;
    (lower, (x - axis[lower]) / (axis[upper] - axis[lower]))
}

fn between(low: f64, high: f64, weight: f64) -> f64 {
    low + (high - low) * weight
}

/// A full grid over two axes, every point present.
fn grid(
    name: &str,
    rows: &[&Vec<f64>],
    columns: (usize, usize),
    values: usize,
) -> Result<(Vec<f64>, Vec<f64>, Vec<Vec<f64>>), String> {
    let first = axis(rows.iter().copied(), columns.0);
    let second = axis(rows.iter().copied(), columns.1);
    let mut points = vec![Vec::new(); first.len() * second.len()];
    for row in rows {
        let i = first.partition_point(|value| *value < row[columns.0]);
        let j = second.partition_point(|value| *value < row[columns.1]);
        let slot = &mut points[i * second.len() + j];
        if !slot.is_empty() {
            return Err(format!("{name}: a bias point is given twice"));
        }
        *slot = row[values..].to_vec();
    }
    if points.iter().any(Vec::is_empty) {
        return Err(format!("{name}: a bias point is missing from the grid"));
    }
    Ok((first, second, points))
}

/// The npn13G2 at one corner and emitter count, at a collector current and VCE.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct NpnPoint {
    pub vbe: f64,
    pub ib: f64,
    pub gm: f64,
    pub g_in: f64,
    pub c_in: f64,
    pub c_mu: f64,
    pub g_out: f64,
    pub c_out: f64,
}

struct Npn {
    emitters: u32,
    vce: Vec<f64>,
    vbe: Vec<f64>,
    // [vce][vbe] as ic, ib, gm, g_in, c_in, c_mu, g_out, c_out
    points: Vec<Vec<f64>>,
}

impl Npn {
    fn at(&self, ic: f64, vce: f64) -> NpnPoint {
        let (j, weight) = bracket(&self.vce, vce);
        let low = self.at_vce(j, ic);
        let high = self.at_vce((j + 1).min(self.vce.len() - 1), ic);
        let mix = |a: f64, b: f64| between(a, b, weight);
        NpnPoint {
            vbe: mix(low.vbe, high.vbe),
            ib: mix(low.ib, high.ib),
            gm: mix(low.gm, high.gm),
            g_in: mix(low.g_in, high.g_in),
            c_in: mix(low.c_in, high.c_in),
            c_mu: mix(low.c_mu, high.c_mu),
            g_out: mix(low.g_out, high.g_out),
            c_out: mix(low.c_out, high.c_out),
        }
    }

    // VBE where ln ic reaches the current; the other values linear in ic between the two
    // points, because gm, the base current and the diffusion capacitance follow ic
    fn at_vce(&self, j: usize, ic: f64) -> NpnPoint {
        let count = self.vbe.len();
        let point = |i: usize| &self.points[i * self.vce.len() + j];
        let target = ic.max(1e-15).ln();
        // ic rises with VBE over the table, so a binary search finds the pair of points
        let below = |i: usize| point(i)[0] <= 0.0 || point(i)[0].ln() < target;
        let (mut low, mut high) = (0, count);
        while low < high {
            let middle = (low + high) / 2;
            if below(middle) { low = middle + 1 } else { high = middle }
        }
        let upper = low.clamp(1, count - 1);
        let lower = upper - 1;
        let (a, b) = (point(lower), point(upper));
        let (la, lb) = (a[0].max(1e-30).ln(), b[0].max(1e-30).ln());
        let weight = if lb > la {
            ((target - la) / (lb - la)).clamp(0.0, 1.0)
        } else {
            1.0
        };
        let share = if b[0] > a[0] {
            ((ic - a[0]) / (b[0] - a[0])).clamp(0.0, 1.0)
        } else {
            1.0
        };
        let value = |k: usize| between(a[k], b[k], share);
        NpnPoint {
            vbe: between(self.vbe[lower], self.vbe[upper], weight),
            ib: value(1),
            gm: value(2),
            g_in: value(3),
            c_in: value(4),
            c_mu: value(5),
            g_out: value(6),
            c_out: value(7),
        }
    }
}

/// An sg13_lv_nmos of one length at one corner, per um of width.
struct Nmos {
    length: f64,
    vgs: Vec<f64>,
    vds: Vec<f64>,
    // [vgs][vds] as id, gm, gds, c_gg, c_dd
    points: Vec<Vec<f64>>,
}

impl Nmos {
    fn value(&self, column: usize, vgs: f64, vds: f64) -> f64 {
        let (i, wi) = bracket(&self.vgs, vgs);
        let (j, wj) = bracket(&self.vds, vds);
        let width = self.vds.len();
        let at = |i: usize, j: usize| self.points[i * width + j][column];
        let i1 = (i + 1).min(self.vgs.len() - 1);
        let j1 = (j + 1).min(width - 1);
        between(between(at(i, j), at(i, j1), wj), between(at(i1, j), at(i1, j1), wj), wi)
    }

    /// Drain current per um; below the table's least VDS it falls linearly to zero.
    pub fn current(&self, vgs: f64, vds: f64) -> f64 {
        let least = self.vds[0];
        if vds < least {
            return self.value(0, vgs, least) * vds.max(0.0) / least;
        }
        self.value(0, vgs, vds)
    }

    /// Gate voltage of a diode carrying this current per um, by bisection.
    pub fn diode(&self, current: f64) -> f64 {
        let (mut low, mut high) = (self.vgs[0], self.vgs[self.vgs.len() - 1]);
        for _ in 0..60 {
            let middle = 0.5 * (low + high);
            if self.current(middle, middle) < current {
                low = middle;
            } else {
                high = middle;
            }
        }
        0.5 * (low + high)
    }
}

struct Varactor {
    length: f64,
    voltage: Vec<f64>,
    // c_lf, c_rf, g_rf per um
    points: Vec<Vec<f64>>,
}

impl Varactor {
    fn value(&self, column: usize, voltage: f64) -> f64 {
        let (i, weight) = bracket(&self.voltage, voltage);
        let i1 = (i + 1).min(self.voltage.len() - 1);
        between(self.points[i][column], self.points[i1][column], weight)
    }
}

/// cap_cmim: C = area density times w l plus edge density times the perimeter,
/// in series with a resistance, least-squares fits to the table.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Cmim {
    pub area: f64,
    pub edge: f64,
    pub series: f64,
}

impl Cmim {
    pub fn capacitance(&self, width: f64, length: f64) -> f64 {
        self.area * width * length + self.edge * 2.0 * (width + length)
    }
}

/// rppd of one width: R = per_um l + heads, body capacitance per_um l + ends.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Rppd {
    pub width: f64,
    pub per_um: f64,
    pub heads: f64,
    pub body_per_um: f64,
    pub body_ends: f64,
}

impl Rppd {
    pub fn resistance(&self, length: f64) -> f64 {
        self.per_um * length + self.heads
    }

    pub fn body(&self, length: f64) -> f64 {
        self.body_per_um * length + self.body_ends
    }
}

/// Every device at one corner.
pub struct Corner {
    pub name: String,
    npn: Vec<Npn>,
    nmos: Vec<Nmos>,
    varactor: Vec<Varactor>,
    pub cmim: Cmim,
    rppd: Vec<Rppd>,
}

impl Corner {
    /// The npn13G2 with this many emitters; None if the table has no such device.
    pub fn npn(&self, emitters: u32, ic: f64, vce: f64) -> Option<NpnPoint> {
        self.npn
            .iter()
            .find(|npn| npn.emitters == emitters)
            .map(|npn| npn.at(ic, vce))
    }

    fn nmos_of(&self, length: f64) -> Option<&Nmos> {
        self.nmos.iter().find(|nmos| (nmos.length - length).abs() < 1e-9)
    }

    /// Drain current per um of an NMOS of this length.
    pub fn nmos_current(&self, length: f64, vgs: f64, vds: f64) -> Option<f64> {
        self.nmos_of(length).map(|nmos| nmos.current(vgs, vds))
    }

    /// Gate voltage of an NMOS diode of this length at a current per um.
    pub fn nmos_diode(&self, length: f64, current: f64) -> Option<f64> {
        self.nmos_of(length).map(|nmos| nmos.diode(current))
    }

    /// Gate and drain capacitance per um of an NMOS of this length.
    pub fn nmos_capacitances(&self, length: f64, vgs: f64, vds: f64) -> Option<(f64, f64)> {
        self.nmos_of(length)
            .map(|nmos| (nmos.value(3, vgs, vds), nmos.value(4, vgs, vds)))
    }

    /// Varactor capacitance per um at low frequency, and C and G per um at the table's frequency.
    pub fn varactor(&self, length: f64, voltage: f64) -> Option<(f64, f64, f64)> {
        self.varactor
            .iter()
            .find(|varactor| (varactor.length - length).abs() < 1e-9)
            .map(|varactor| {
                (
                    varactor.value(0, voltage),
                    varactor.value(1, voltage),
                    varactor.value(2, voltage),
                )
            })
    }

    pub fn rppd(&self, width: f64) -> Option<Rppd> {
        self.rppd.iter().find(|rppd| (rppd.width - width).abs() < 1e-9).copied()
    }

    pub fn nmos_lengths(&self) -> Vec<f64> {
        self.nmos.iter().map(|nmos| nmos.length).collect()
    }

    pub fn varactor_lengths(&self) -> Vec<f64> {
        self.varactor.iter().map(|varactor| varactor.length).collect()
    }

    pub fn rppd_widths(&self) -> Vec<f64> {
        self.rppd.iter().map(|rppd| rppd.width).collect()
    }

    pub fn npn_emitters(&self) -> Vec<u32> {
        self.npn.iter().map(|npn| npn.emitters).collect()
    }
}

/// Least-squares fit of y = a x1 + b x2 over the pairs.
fn fit(points: &[(f64, f64, f64)]) -> (f64, f64) {
    let (mut s11, mut s12, mut s22, mut s1y, mut s2y) = (0.0, 0.0, 0.0, 0.0, 0.0);
    for (x1, x2, y) in points {
        s11 += x1 * x1;
        s12 += x1 * x2;
        s22 += x2 * x2;
        s1y += x1 * y;
        s2y += x2 * y;
    }
    let determinant = s11 * s22 - s12 * s12;
    (
        (s1y * s22 - s2y * s12) / determinant,
        (s2y * s11 - s1y * s12) / determinant,
    )
}

fn rows_of<'a>(table: &'a Table, corner: &str) -> Vec<&'a Vec<f64>> {
    table
        .rows
        .iter()
        .filter(|(name, _)| name == corner)
        .map(|(_, row)| row)
        .collect()
}

/// Read all five tables from their text.
pub fn parse(texts: [&str; 5]) -> Result<Vec<Corner>, String> {
    let npn = table(
        "npn13G2.csv",
        texts[0],
        "corner,nx,vbe,vce,ic,ib,gm,g_in,c_in,c_mu,g_out,c_out",
    )?;
    let nmos = table("sg13_lv_nmos.csv", texts[1], "corner,l,vgs,vds,id,gm,gds,c_gg,c_dd")?;
    let pmos = table("sg13_lv_pmos.csv", texts[2], "corner,l,v_gw,c_lf,c_rf,g_rf")?;
    let cmim = table("cap_cmim.csv", texts[3], "corner,w,l,c_lf,c_rf,g_rf")?;
    let rppd = table("rppd.csv", texts[4], "corner,w,l,r,c_body")?;

    let omega = 2.0 * PI * TABLE_FREQUENCY;
    let mut corners = Vec::new();
    for name in &npn.corners {
        for (file, other) in [
            ("sg13_lv_nmos.csv", &nmos),
            ("sg13_lv_pmos.csv", &pmos),
            ("cap_cmim.csv", &cmim),
            ("rppd.csv", &rppd),
        ] {
            if !other.corners.contains(name) {
                return Err(format!("{file}: no rows for the corner {name}"));
            }
        }

        // npn13G2 by emitter count, over VBE and VCE
        let rows = rows_of(&npn, name);
        let mut devices = Vec::new();
        for emitters in axis(rows.iter().copied(), 0) {
            let own: Vec<&Vec<f64>> = rows.iter().copied().filter(|row| row[0] == emitters).collect();
            let label = format!("npn13G2.csv, {name}, nx {emitters}");
            let (vbe, vce, points) = grid(&label, &own, (1, 2), 3)?;
            devices.push(Npn {
                emitters: emitters as u32,
                vce,
                vbe,
                points,
            });
        }

        let rows = rows_of(&nmos, name);
        let mut transistors = Vec::new();
        for length in axis(rows.iter().copied(), 0) {
            let own: Vec<&Vec<f64>> = rows.iter().copied().filter(|row| row[0] == length).collect();
            let (vgs, vds, points) = grid(&format!("sg13_lv_nmos.csv, {name}, l {length}"), &own, (1, 2), 3)?;
            transistors.push(Nmos {
                length,
                vgs,
                vds,
                points,
            });
        }

        let rows = rows_of(&pmos, name);
        let mut varactors = Vec::new();
        for length in axis(rows.iter().copied(), 0) {
            let mut own: Vec<&Vec<f64>> = rows.iter().copied().filter(|row| row[0] == length).collect();
            own.sort_by(|a, b| a[1].total_cmp(&b[1]));
            if own.len() < 2 || own.windows(2).any(|pair| pair[0][1] == pair[1][1]) {
                return Err(format!(
                    "sg13_lv_pmos.csv, {name}, l {length}: the voltages are not distinct"
                ));
            }
            varactors.push(Varactor {
                length,
                voltage: own.iter().map(|row| row[1]).collect(),
                points: own.iter().map(|row| row[2..].to_vec()).collect(),
            });
        }

        // cap_cmim densities and series resistance
        let rows = rows_of(&cmim, name);
        if rows.len() < 2 {
            return Err(format!("cap_cmim.csv, {name}: fewer than two sizes"));
        }
        let sizes: Vec<(f64, f64, f64)> = rows
            .iter()
            .map(|row| (row[0] * row[1], 2.0 * (row[0] + row[1]), row[2]))
            .collect();
        let (area, edge) = fit(&sizes);
        let series = rows.iter().map(|row| row[4] / (omega * row[3]).powi(2)).sum::<f64>() / rows.len() as f64;

        // rppd of each width: R and body capacitance against length
        let rows = rows_of(&rppd, name);
        let mut resistors = Vec::new();
        for width in axis(rows.iter().copied(), 0) {
            let own: Vec<&Vec<f64>> = rows.iter().copied().filter(|row| row[0] == width).collect();
            if own.len() < 2 {
                return Err(format!("rppd.csv, {name}, w {width}: fewer than two lengths"));
            }
            let (per_um, heads) = fit(&own.iter().map(|row| (row[1], 1.0, row[2])).collect::<Vec<_>>());
            let (body_per_um, body_ends) = fit(&own.iter().map(|row| (row[1], 1.0, row[3])).collect::<Vec<_>>());
            resistors.push(Rppd {
                width,
                per_um,
                heads,
                body_per_um,
                body_ends,
            });
        }

        corners.push(Corner {
            name: name.clone(),
            npn: devices,
            nmos: transistors,
            varactor: varactors,
            cmim: Cmim { area, edge, series },
            rppd: resistors,
        });
    }
    Ok(corners)
}

/// The committed tables.
pub fn committed() -> Result<Vec<Corner>, String> {
    parse([NPN, NMOS, PMOS, CMIM, RPPD])
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bracket_clamps_and_weighs() {
        let axis = [0.0, 1.0, 3.0];
        assert_eq!(bracket(&axis, -1.0), (0, 0.0));
        assert_eq!(bracket(&axis, 2.0), (1, 0.5));
        assert_eq!(bracket(&axis, 5.0), (1, 1.0));
    }

    #[test]
    fn fit_recovers_a_line() {
        let points = [(1.0, 1.0, 5.0), (2.0, 1.0, 7.0), (4.0, 1.0, 11.0)];
        let (a, b) = fit(&points);
        assert!((a - 2.0).abs() < 1e-12 && (b - 3.0).abs() < 1e-12);
    }

    #[test]
    fn garbled_and_short_tables_fail() {
        let header = "corner,w,l,r,c_body";
        assert!(table("rppd.csv", "corner,w,l,r\ntt,1,2,3", header).is_err());
        assert!(table("rppd.csv", &format!("{header}\ntt,1,2,x,4"), header).is_err());
        assert!(table("rppd.csv", &format!("{header}\ntt,1,2,3"), header).is_err());
        assert!(table("rppd.csv", &format!("{header}\ntt,1,2,nan,4"), header).is_err());
        assert!(table("rppd.csv", header, header).is_err());
    }

    #[test]
    fn a_missing_grid_point_fails() {
        let rows = [vec![0.1, 0.2, 1.0], vec![0.1, 0.3, 1.0], vec![0.2, 0.2, 1.0]];
        let refs: Vec<&Vec<f64>> = rows.iter().collect();
        assert!(grid("test", &refs, (0, 1), 2).is_err());
    }
}
