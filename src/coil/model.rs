//! luncoil's own coil model: inductance, series loss and the shunt network of
//! Figure 4 of the Cyclone paper, from the four sizes that the kit's deck reads.

use std::f64::consts::{PI, SQRT_2};

use super::geometry::DeckSizes;
use crate::tech::Tech;

pub const MU0: f64 = 4e-7 * PI;
pub const EPSILON0: f64 = 8.854_187_8128e-12;

// silicon, relative permittivity
pub const SILICON_PERMITTIVITY: f64 = 11.9;

// Correction of the path sum, ln of the factor over 1, (w / (w + s))^2, 1 um / R
// and w n / (sum of ring apothems), and coupling between the halves, over 1, even
// turns, n, (w + s) / R and sqrt(s / w). Least-squares fits to the impedance solves
// at 0 Hz and to the filament sums of every test coil and the shipped one:
// python3 verify/fit_model.py tests/cases/filament_sums.csv tests/cases/filament_impedance.csv
pub const CORRECTION: [f64; 4] = [0.00563685, 0.0199651, -0.978627, -0.137433];
pub const COUPLING: [f64; 5] = [0.51168, 0.08428, 0.07270, -0.98800, -0.07151];

// Fall of L with frequency as the current moves to the track edges,
// a (w / (w + s))^b (w / d)^e n^g x^2 / (1 + c x^2) with x = f / f_crit, as
// [a, b, c, e, g], fitted to the impedance solves in the band (same command)
pub const BAND: [f64; 5] = [0.00872156, -0.448839, 0.0394534, 0.680176, 0.250403];

// Skin effect of a strip alone, R_ac / R_dc = 1 + z^2 / (c1 + c2 z^c3 (w / t)^c4)
// with z = w t / delta^2 = pi f mu0 w / Rsh, and crowding by the neighbouring
// windings, a (n - 1)^b (w / R)^e x^2 / (1 + c x^2) with x = f / f_crit, as
// [a, b, c, e]. Least-squares fits to the filament impedance solves:
// python3 verify/fit_loss.py tests/cases/filament_impedance.csv tests/cases/bar_skin.csv
pub const SKIN: [f64; 4] = [337.186, 5.99972, 1.38937, 0.396707];
pub const CROWDING: [f64; 4] = [0.112944, 1.23797, 0.0682754, 0.888725];

// Kuhn and Ibrahim, "Analysis of current crowding effects in multiturn spiral
// inductors": crowding sets in near f_crit = 3.1 Rsh (w + s) / (2 pi mu0 w^2)
pub const ONSET: f64 = 3.1;

// Sakurai and Tamaru's line over a plane: C / length = eps (1.15 w / h + 2.80 (t / h)^0.222)
pub const AREA_FACTOR: f64 = 1.15;
pub const FRINGE_FACTOR: f64 = 2.80;
pub const FRINGE_POWER: f64 = 0.222;

// Capacitance of neighbouring windings driven against each other, per um of run,
// in the box with oxide in place of the silicon, which is the reference of the
// substrate branches below. With w' = w + e t, two tracks alone hold
// eps0 (a t / s + (b + c ln(s / t)) K(k') / K(k)), k = s / (s + 2 w'), and each
// further gap inside a row of tracks driven in turn holds
// eps0 (a t / s + (b + c ln(s / t)) K(k) / K(k')), k = sin(pi w' / (2 (w' + s))),
// as [a, b, c, e]: the walls, the coplanar field over and under the tracks, its
// fall as the spacing carries it out of the oxide over TopMetal2 into the air,
// and the share of the thickness that widens the tracks. Least-squares fits to the
// field solve of TopMetal2 tracks over the drawable widths and spacings, within
// 1.3% and 2.3% of every section:
// python3 verify/fit_side.py tests/cases/side_capacitance.csv
pub const SIDE_PAIR: [f64; 4] = [4.76208, 3.01363, -0.0877596, 1.25122];
pub const SIDE_INNER: [f64; 4] = [4.52103, 3.19626, -0.151602, 0.69059];

// Grover's geometric mean distance of a rectangle is 0.2235 (a + b)
pub const GMD_RECTANGLE: f64 = 0.2235;

// octagon perimeter over its apothem
pub const PERIMETER: f64 = 16.0 * 0.414_213_562_373_095_1;

/// The four sizes of an inductor3, in um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sizes {
    pub width: f64,
    pub spacing: f64,
    pub inner: f64,
    pub turns: u32,
}

impl From<DeckSizes> for Sizes {
    fn from(deck: DeckSizes) -> Self {
        Sizes {
            width: deck.w_um,
            spacing: deck.s_um,
            inner: deck.d_um,
            turns: deck.nr_r,
        }
    }
}

impl Sizes {
    fn n(&self) -> f64 {
        self.turns as f64
    }

    /// Outer radius to the flats.
    pub fn radius(&self) -> f64 {
        self.inner / 2.0 + (self.n() - 1.0) * self.spacing + self.n() * self.width
    }

    /// Apothem of ring k's centre line, ring 0 outermost.
    pub fn ring_centre(&self, k: u32) -> f64 {
        self.radius() - k as f64 * (self.width + self.spacing) - self.width / 2.0
    }
}

/// A straight piece of the centre line of the current path, in um, with the
/// coil's centre at the origin.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Segment {
    pub start: (f64, f64),
    pub end: (f64, f64),
}

impl Segment {
    fn vector(&self) -> (f64, f64) {
        (self.end.0 - self.start.0, self.end.1 - self.start.1)
    }

    pub fn length(&self) -> f64 {
        let (x, y) = self.vector();
        x.hypot(y)
    }
}

/// The centre line from LA to LB. Every ring runs clockwise, each crossing is an
/// X of two 45 degree jogs across the pitch on its flat, and the leads run from
/// the innermost ring's bottom flat to the IND edge.
pub fn centre_line(sizes: Sizes, tech: &Tech) -> Vec<Segment> {
    let (w, s, n) = (sizes.width, sizes.spacing, sizes.turns as usize);
    let pitch = w + s;
    let half_side = (PI / 8.0).tan();
    let lead = lead_centre(sizes, tech);
    let apothems: Vec<f64> = (0..sizes.turns).map(|k| sizes.ring_centre(k)).collect();
    let on_top = |k: usize| super::geometry::crossing_on_top(n, k);
    let line = |x0: f64, y0: f64, x1: f64, y1: f64| Segment {
        start: (x0, y0),
        end: (x1, y1),
    };

    let mut segments = Vec::new();
    for (k, &a) in apothems.iter().enumerate() {
        let h = a * half_side;
        let crossings = [k.checked_sub(1), (k + 1 < n).then_some(k)];
        let cut_top = crossings.iter().flatten().any(|&c| on_top(c));
        let cut_bottom = crossings.iter().flatten().any(|&c| !on_top(c));

        // top flat, left to right
        if cut_top {
            segments.push(line(-h, a, -pitch / 2.0, a));
            segments.push(line(pitch / 2.0, a, h, a));
        } else {
            segments.push(line(-h, a, h, a));
        }
        segments.push(line(h, a, a, h));
        segments.push(line(a, h, a, -h));
        segments.push(line(a, -h, h, -a));

        // bottom flat, right to left
        let gap = if cut_bottom {
            Some(pitch / 2.0)
        } else if k == n - 1 {
            Some(lead)
        } else {
            None
        };
        match gap {
            Some(gap) => {
                segments.push(line(h, -a, gap, -a));
                segments.push(line(-gap, -a, -h, -a));
            }
            None => segments.push(line(h, -a, -h, -a)),
        }
        segments.push(line(-h, -a, -a, -h));
        segments.push(line(-a, -h, -a, h));
        segments.push(line(-a, h, -h, a));
    }

    // crossings
    for k in 0..n - 1 {
        let (outer, inner) = (apothems[k], apothems[k + 1]);
        if on_top(k) {
            segments.push(line(-pitch / 2.0, inner, pitch / 2.0, outer));
            segments.push(line(-pitch / 2.0, outer, pitch / 2.0, inner));
        } else {
            segments.push(line(pitch / 2.0, -inner, -pitch / 2.0, -outer));
            segments.push(line(pitch / 2.0, -outer, -pitch / 2.0, -inner));
        }
    }

    // leads
    let edge = -(sizes.radius() + tech.ind_margin_um);
    let innermost = -apothems[n - 1];
    segments.push(line(-lead, edge, -lead, innermost));
    segments.push(line(lead, innermost, lead, edge));
    segments
}

/// G(u) = u asinh(u / d) - sqrt(u^2 + d^2), whose second difference gives the
/// mutual inductance of parallel filaments.
fn parallel_term(u: f64, d: f64) -> f64 {
    u * (u / d).asinh() - u.hypot(d)
}

/// Mutual inductance of two straight coplanar filaments, in H, lengths in um.
/// Parallel filaments closer than `nearest` take that distance, which for
/// collinear pieces of one strip is the geometric mean distance of its section.
pub fn mutual(first: Segment, second: Segment, nearest: f64) -> f64 {
    let (ux, uy) = first.vector();
    let (vx, vy) = second.vector();
    let (l, m) = (first.length(), second.length());
    let dot = (ux * vx + uy * vy) / (l * m);
    let cross = (ux * vy - uy * vx) / (l * m);
    if dot.abs() < 1e-9 {
        return 0.0;
    }
    let scale = MU0 / (4.0 * PI) * 1e-6;

    if cross.abs() < 1e-9 {
        let (ex, ey) = (ux / l, uy / l);
        let (qx, qy) = (second.start.0 - first.start.0, second.start.1 - first.start.1);
        let along0 = qx * ex + qy * ey;
        let along1 = along0 + dot * m;
        let (low, high) = (along0.min(along1), along0.max(along1));
        let apart = (ex * qy - ey * qx).abs().max(nearest);
        let g = |u: f64| parallel_term(u, apart);
        return scale * dot.signum() * (g(high) - g(high - l) - g(low) + g(low - l));
    }

    // Lines meeting at O: first runs from mu to mu + l along its direction, second from nu to nu + m.
    let (ex, ey, fx, fy) = (ux / l, uy / l, vx / m, vy / m);
    let (qx, qy) = (second.start.0 - first.start.0, second.start.1 - first.start.1);
    let det = -ex * fy + ey * fx;
    let t = (-qx * fy + qy * fx) / det;
    let u = (ex * qy - ey * qx) / det;
    let (mu, nu) = (-t, -u);
    let distance = |a: f64, b: f64| (a * ex - b * fx).hypot(a * ey - b * fy);
    let r1 = distance(mu + l, nu + m);
    let r2 = distance(mu + l, nu);
    let r3 = distance(mu, nu);
    let r4 = distance(mu, nu + m);
    let small = 1e-9 * (l + m);
    let term = |weight: f64, length: f64, sum: f64| {
        if weight.abs() < small {
            0.0
        } else {
            weight * (length / sum).atanh()
        }
    };
    scale
        * 2.0
        * dot
        * (term(mu + l, m, r1 + r2) + term(nu + m, l, r1 + r4) - term(mu, m, r3 + r4) - term(nu, l, r2 + r3))
}

/// Self inductance of a straight strip, in H, sizes in um (Grover).
pub fn strip_inductance(length: f64, width: f64, thickness: f64) -> f64 {
    let side = width + thickness;
    MU0 / (2.0 * PI) * length * 1e-6 * ((2.0 * length / side).ln() + 0.5 + side / (3.0 * length))
}

/// Inductance from LA to LB of the centre line, each piece a strip of the
/// TopMetal2 section, in H.
pub fn path_sum(sizes: Sizes, tech: &Tech) -> f64 {
    let segments = centre_line(sizes, tech);
    let (w, t) = (sizes.width, tech.tm2_thickness_um);
    let nearest = GMD_RECTANGLE * (w + t);
    let mut total = 0.0;
    for (i, &first) in segments.iter().enumerate() {
        total += strip_inductance(first.length(), w, t);
        for &second in &segments[i + 1..] {
            total += 2.0 * mutual(first, second, nearest);
        }
    }
    total
}

/// The regressors of the correction, from the sizes alone.
pub fn correction_terms(sizes: Sizes) -> [f64; 4] {
    let (w, s) = (sizes.width, sizes.spacing);
    let apothems: f64 = (0..sizes.turns).map(|k| sizes.ring_centre(k)).sum();
    [
        1.0,
        (w / (w + s)).powi(2),
        1.0 / sizes.radius(),
        w * sizes.n() / apothems,
    ]
}

pub fn correction(sizes: Sizes) -> f64 {
    correction_terms(sizes)
        .iter()
        .zip(CORRECTION)
        .map(|(term, weight)| term * weight)
        .sum::<f64>()
        .exp()
}

pub fn coupling(sizes: Sizes) -> f64 {
    let [a, b, c, d, e] = COUPLING;
    let even = if sizes.turns % 2 == 0 { 1.0 } else { 0.0 };
    a + b * even
        + c * sizes.n()
        + d * (sizes.width + sizes.spacing) / sizes.radius()
        + e * (sizes.spacing / sizes.width).sqrt()
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Inductance {
    /// LA to LB, in H
    pub total: f64,
    /// each half, LA or LB to LC, in H
    pub half: f64,
    pub coupling: f64,
}

impl Inductance {
    fn scaled(self, factor: f64) -> Self {
        Inductance {
            total: self.total * factor,
            half: self.half * factor,
            coupling: self.coupling,
        }
    }
}

/// Low-frequency inductance: the path sum, corrected.
pub fn inductance(sizes: Sizes, tech: &Tech) -> Inductance {
    let total = correction(sizes) * path_sum(sizes, tech);
    let coupling = coupling(sizes);
    Inductance {
        total,
        half: total / (2.0 * (1.0 + coupling)),
        coupling,
    }
}

/// L at a frequency over L at low frequency, for a TopMetal2 sheet resistance.
pub fn band_factor(sizes: Sizes, sheet_ohm: f64, frequency: f64) -> f64 {
    let [a, b, c, e, g] = BAND;
    let (w, s) = (sizes.width, sizes.spacing);
    let x = frequency / critical_frequency(sizes, sheet_ohm);
    1.0 - a * (w / (w + s)).powf(b) * (w / sizes.inner).powf(e) * sizes.n().powf(g) * x * x / (1.0 + c * x * x)
}

/// Inductance at a frequency and corner: the skin and crowding of the current
/// lower it, more so at low sheet resistance. The band factor takes the corner's
/// sheet at 27 C, as the SPICE model must (an inductor there can't follow temper).
pub fn inductance_at(sizes: Sizes, tech: &Tech, corner: Corner, frequency: f64) -> Inductance {
    inductance(sizes, tech).scaled(band_factor(sizes, corner.topmetal2_sheet, frequency))
}

/// The current path from LA to LB, in squares of each metal and TopVia2 arrays.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Path {
    pub topmetal2_um: f64,
    pub topmetal1_um: f64,
    pub via_arrays: u32,
    pub vias_per_array: u32,
    /// the centre tap from ring 0 to the IND edge, which only common-mode current uses
    pub tap_um: f64,
}

/// Half the run of a crossing flat that the bridges take, from the axis.
pub fn crossing_end(sizes: Sizes) -> f64 {
    sizes.width / SQRT_2 + sizes.spacing * (SQRT_2 - 0.5)
}

/// Where the leads leave the innermost ring, from the axis.
pub fn lead_centre(sizes: Sizes, tech: &Tech) -> f64 {
    let near = sizes.width + sizes.spacing;
    if sizes.turns < 3 {
        near
    } else {
        near.max(crossing_end(sizes) + 1.5 * sizes.width + tech.tm1_min_space)
    }
}

pub fn path(sizes: Sizes, tech: &Tech) -> Path {
    let (w, s, n) = (sizes.width, sizes.spacing, sizes.n());
    let margin = tech.ind_margin_um;
    let rings: f64 = (0..sizes.turns).map(|k| PERIMETER * sizes.ring_centre(k)).sum();
    let end = crossing_end(sizes);
    let diagonal = (SQRT_2 - 1.0) * (w + s);

    // Each crossing cuts both rings on its flat and joins them by one bridge on each
    // metal. Current leaves TopMetal2 at the centre of each via array.
    let bridge_topmetal1 = 2.0 * end + w + diagonal;
    let crossing_topmetal2 = -2.0 * end - w + diagonal;
    let lead = sizes.radius() + margin - sizes.ring_centre(sizes.turns - 1);

    let enclosure = tech.tv2_tm1_enclosure.max(tech.tv2_tm2_enclosure);
    let across = ((w - 2.0 * enclosure + tech.tv2_space) / (tech.tv2_size + tech.tv2_space))
        .floor()
        .max(1.0) as u32;
    Path {
        topmetal2_um: rings - 2.0 * lead_centre(sizes, tech) + (n - 1.0) * crossing_topmetal2,
        topmetal1_um: (n - 1.0) * bridge_topmetal1 + 2.0 * lead,
        via_arrays: 2 * sizes.turns,
        vias_per_array: across * across,
        tap_um: w / 2.0 + margin,
    }
}

/// Series resistance from LA to LB at DC, in ohm.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Resistance {
    pub topmetal2: f64,
    pub topmetal1: f64,
    pub vias: f64,
    pub tap: f64,
}

impl Resistance {
    pub fn total(&self) -> f64 {
        self.topmetal2 + self.topmetal1 + self.vias
    }
}

/// DC resistance for the given sheet resistances in ohm per square.
pub fn resistance(sizes: Sizes, tech: &Tech, topmetal2_sheet: f64, topmetal1_sheet: f64) -> Resistance {
    let path = path(sizes, tech);
    Resistance {
        topmetal2: topmetal2_sheet * path.topmetal2_um / sizes.width,
        topmetal1: topmetal1_sheet * path.topmetal1_um / sizes.width,
        vias: path.via_arrays as f64 * tech.tv2_ohm / path.vias_per_array as f64,
        tap: topmetal2_sheet * path.tap_um / sizes.width,
    }
}

/// R_ac / R_dc of a strip of this section alone, from the fit to the solve of bars.
pub fn skin_factor(width_um: f64, thickness_um: f64, sheet_ohm: f64, frequency: f64) -> f64 {
    let [c1, c2, c3, c4] = SKIN;
    let z = PI * frequency * MU0 * width_um * 1e-6 / sheet_ohm;
    1.0 + z * z / (c1 + c2 * z.powf(c3) * (width_um / thickness_um).powf(c4))
}

/// Frequency where current crowding sets in, in Hz.
pub fn critical_frequency(sizes: Sizes, sheet_ohm: f64) -> f64 {
    let (w, s) = (sizes.width * 1e-6, sizes.spacing * 1e-6);
    ONSET * sheet_ohm * (w + s) / (2.0 * PI * MU0 * w * w)
}

/// Loss that the neighbouring windings add to the strip's own, as a fraction of it.
pub fn crowding(sizes: Sizes, sheet_ohm: f64, frequency: f64) -> f64 {
    let [a, b, c, e] = CROWDING;
    let x = frequency / critical_frequency(sizes, sheet_ohm);
    a * (sizes.n() - 1.0).powf(b) * (sizes.width / sizes.radius()).powf(e) * x * x / (1.0 + c * x * x)
}

/// Sheet resistances of a corner at 27 C, and its temperature.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub topmetal2_sheet: f64,
    pub topmetal1_sheet: f64,
    pub temperature: f64,
}

impl Corner {
    pub fn typical(tech: &Tech) -> Self {
        Corner {
            topmetal2_sheet: tech.tm2_sheet_mohm * 1e-3,
            topmetal1_sheet: tech.tm1_sheet_mohm * 1e-3,
            temperature: 27.0,
        }
    }

    /// Sheet resistances at the corner's temperature, by TC1.
    pub fn sheets(&self, tech: &Tech) -> (f64, f64) {
        let heat = self.temperature - 27.0;
        (
            self.topmetal2_sheet * (1.0 + tech.tm2_tc1_per_k * heat),
            self.topmetal1_sheet * (1.0 + tech.tm1_tc1_per_k * heat),
        )
    }
}

/// Series resistance from LA to LB at a frequency: the squares at the corner's
/// sheet resistance and temperature, times the skin factor of each metal and
/// the crowding by the neighbouring windings. The TopVia2 arrays take neither.
pub fn series(sizes: Sizes, tech: &Tech, corner: Corner, frequency: f64) -> Resistance {
    let (topmetal2_sheet, topmetal1_sheet) = corner.sheets(tech);
    let direct = resistance(sizes, tech, topmetal2_sheet, topmetal1_sheet);
    let skin2 = skin_factor(sizes.width, tech.tm2_thickness_um, topmetal2_sheet, frequency);
    let skin1 = skin_factor(sizes.width, tech.tm1_thickness_um, topmetal1_sheet, frequency);
    let crowd = 1.0 + crowding(sizes, topmetal2_sheet, frequency);
    Resistance {
        topmetal2: direct.topmetal2 * skin2 * crowd,
        topmetal1: direct.topmetal1 * skin1 * crowd,
        vias: direct.vias,
        tap: direct.tap * skin2,
    }
}

/// Series Q from LA to LB, omega L over Rs, without the shunt part.
pub fn quality(sizes: Sizes, tech: &Tech, corner: Corner, frequency: f64) -> f64 {
    2.0 * PI * frequency * inductance_at(sizes, tech, corner, frequency).total
        / series(sizes, tech, corner, frequency).total()
}

/// One shunt branch from a port to B: Cox in series with R parallel to C.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Branch {
    pub cox: f64,
    pub r: f64,
    pub c: f64,
}

impl Branch {
    /// Admittance at a frequency, as (conductance, susceptance).
    pub fn admittance(&self, frequency: f64) -> (f64, f64) {
        let omega = 2.0 * PI * frequency;
        // 1 / (1 / (j w Cox) + 1 / (1 / R + j w C))
        let (g, b) = (1.0 / self.r, omega * self.c);
        let denominator = g * g + b * b;
        let (real, imaginary) = (g / denominator, -b / denominator - 1.0 / (omega * self.cox));
        let magnitude = real * real + imaginary * imaginary;
        (real / magnitude, -imaginary / magnitude)
    }
}

/// The shunt part of Figure 4: Cp across LA and LB, the whole Cox with the
/// substrate under a disc of the metal's area (Rsub, Csub), and the branches
/// that LA, LC and LB take of it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Shunt {
    pub cp: f64,
    pub cox: f64,
    pub rsub: f64,
    pub csub: f64,
    /// LA and LB each
    pub end: Branch,
    pub centre: Branch,
}

impl Shunt {
    /// The branches at LA, LC and LB.
    pub fn branches(&self) -> [(&'static str, Branch); 3] {
        [("LA", self.end), ("LC", self.centre), ("LB", self.end)]
    }

    /// Differential conductance and capacitance through the substrate, LA
    /// against LB with LC and B grounded, Cp left out.
    pub fn differential(&self, frequency: f64) -> (f64, f64) {
        let (g, b) = self.end.admittance(frequency);
        (g / 2.0, b / 2.0 / (2.0 * PI * frequency))
    }
}

// The ends' share of the substrate, fitted to the substrate field solve at
// 3.6 GHz on every test coil: Cox_end = a eps L (w/h)^(4/3) e^(s/h) / (n + 2)
// R^2 / (R^2 + (b h)^2) over the windings' length L, and the lateral path's
// time constant c sqrt((w + s) / h) in s. [a, b, c]; python3 verify/fit_substrate.py
// tests/cases/substrate.csv
pub const SUBSTRATE: [f64; 3] = [0.5436, 1.5, 88.84e-12];

/// K(k) / K(k') of the complete elliptic integrals of the first kind, k' = sqrt(1 - k^2),
/// by Hilberg's closed forms on either side of k = 1 / sqrt(2).
pub fn elliptic_ratio(k: f64) -> f64 {
    if k <= SQRT_2 / 2.0 {
        let root = (1.0 - k * k).sqrt().sqrt();
        PI / (2.0 * (1.0 + root) / (1.0 - root)).ln()
    } else {
        let root = k.sqrt();
        (2.0 * (1.0 + root) / (1.0 - root)).ln() / PI
    }
}

fn coplanar(fit: [f64; 4], spacing: f64, ratio: f64, tech: &Tech) -> f64 {
    let [a, b, c, _] = fit;
    let t = tech.tm2_thickness_um;
    EPSILON0 * 1e-6 * (a * t / spacing + (b + c * (spacing / t).ln()) * ratio)
}

/// Capacitance of two windings alone, driven against each other, in F per um of run.
pub fn side_pair(width: f64, spacing: f64, tech: &Tech) -> f64 {
    let wide = width + SIDE_PAIR[3] * tech.tm2_thickness_um;
    let k = spacing / (spacing + 2.0 * wide);
    coplanar(SIDE_PAIR, spacing, 1.0 / elliptic_ratio(k), tech)
}

/// What each further gap adds inside a row of windings driven in turn, in F per um of run.
pub fn side_inner(width: f64, spacing: f64, tech: &Tech) -> f64 {
    let wide = width + SIDE_INNER[3] * tech.tm2_thickness_um;
    let k = (PI * wide / (2.0 * (wide + spacing))).sin();
    coplanar(SIDE_INNER, spacing, elliptic_ratio(k), tech)
}

/// Side capacitance of each gap between neighbouring windings, in F per um of run.
/// A side of the coil is a row of n windings, neighbours in opposite halves: n - 2
/// gaps lie inside it and the two outer windings add what a pair alone holds beyond
/// one inner gap, shared here over the n - 1 gaps.
pub fn side(width: f64, spacing: f64, turns: u32, tech: &Tech) -> f64 {
    let inner = side_inner(width, spacing, tech);
    inner + (side_pair(width, spacing, tech) - inner) / (turns.max(2) - 1) as f64
}

/// Parallel-plate capacitance of the metal area alone, in F.
pub fn plate(sizes: Sizes, tech: &Tech) -> f64 {
    let (topmetal2, topmetal1) = areas(sizes, tech);
    let oxide = tech.oxide_permittivity * EPSILON0;
    oxide * (topmetal2 / tech.tm2_height_um + topmetal1 / tech.tm1_height_um) * 1e-6
}

/// Metal area over the substrate: TopMetal2 of the path and tap, TopMetal1 not under TopMetal2, in um2.
fn areas(sizes: Sizes, tech: &Tech) -> (f64, f64) {
    let path = path(sizes, tech);
    let (w, n) = (sizes.width, sizes.n());
    let topmetal2 = (path.topmetal2_um + path.tap_um) * w;

    // each TopMetal1 bridge passes under the TopMetal2 one and half a landing at each end,
    // and each lead under n - 1 windings and half a landing
    let covered = 2.0 * (n - 1.0) * w * w + 2.0 * ((n - 1.0) * w * w + w * w / 2.0);
    let topmetal1 = path.topmetal1_um * w - covered;
    (topmetal2, topmetal1)
}

/// Fringe capacitance of one edge of a line over the substrate, over the oxide's permittivity.
pub fn fringe(thickness: f64, height: f64) -> f64 {
    FRINGE_FACTOR / 2.0 * (thickness / height).powf(FRINGE_POWER)
}

pub fn shunt(sizes: Sizes, tech: &Tech) -> Shunt {
    let (w, s, n) = (sizes.width, sizes.spacing, sizes.n());
    let oxide = tech.oxide_permittivity * EPSILON0;
    let (topmetal2, topmetal1) = areas(sizes, tech);

    // Cox: area, fringe on the coil's outer and inner edges, and on the edges that
    // face a neighbour winding reduced by s / (s + h)
    let (h2, h1) = (tech.tm2_height_um, tech.tm1_height_um);
    let open_edges = PERIMETER * (sizes.radius() + sizes.inner / 2.0);
    let facing_edges: f64 = (0..sizes.turns - 1)
        .map(|k| PERIMETER * (2.0 * sizes.ring_centre(k) - w - s))
        .sum();
    let topmetal1_open = topmetal1 / w;
    let cox = oxide
        * 1e-6
        * (AREA_FACTOR * (topmetal2 / h2 + topmetal1 / h1)
            + fringe(tech.tm2_thickness_um, h2) * (open_edges + facing_edges * s / (s + h2))
            + fringe(tech.tm1_thickness_um, h1) * 2.0 * topmetal1_open);

    // Cp, as seen across LA and LB: the bridges cross once per crossing, at the
    // potential of their places on the path, and each lead passes under n - 1
    // windings at about half the swing
    let overlap = oxide * w * w * 1e-6 / tech.tm1_tm2_oxide_um;
    let centres: Vec<f64> = (0..sizes.turns).map(|k| sizes.ring_centre(k)).collect();
    let all: f64 = centres.iter().sum();
    let crossings: f64 = (0..sizes.turns - 1)
        .map(|k| {
            let from_la: f64 = centres[k as usize + 1..].iter().sum::<f64>() / (2.0 * all);
            (1.0 - 2.0 * from_la).powi(2)
        })
        .sum();

    // Neighbouring windings belong to opposite halves, so they differ by a third to
    // two thirds of the swing along their whole run.
    let side = side(w, s, sizes.turns, tech);
    let sides: f64 = (0..sizes.turns as usize - 1)
        .map(|k| {
            let before: f64 = centres[..=k].iter().sum();
            let pitch = w + s;
            let swing = ((before / all).powi(2) + ((before - pitch / 2.0) / all).powi(2)) / 2.0;
            PERIMETER * (centres[k] - pitch / 2.0) * swing
        })
        .sum();

    // Each lead runs from the innermost ring to the IND edge at the full half swing,
    // among windings whose potentials average the tap's: to first order a strip in
    // oxide whose return lies a pitch away, 2 pi eps / ln(4 (w + s) / (w + t)) per um
    let lead = sizes.radius() + tech.ind_margin_um - centres[sizes.turns as usize - 1];
    let around = 2.0 * PI * oxide * 1e-6 / (4.0 * (w + s) / (w + tech.tm2_thickness_um)).ln();
    let leads = 2.0 * lead * 0.25 * around;
    let cp = overlap * (crossings + 2.0 * (n - 1.0) * 0.25) + side * sides + leads;

    // Rsub and Csub: a disc of the metal's area on a half-space of the bulk
    let radius = ((topmetal2 + topmetal1) / PI).sqrt() * 1e-6;
    let resistivity = tech.substrate_ohm_cm * 1e-2;
    let rsub = resistivity / (4.0 * radius);
    let csub = 4.0 * SILICON_PERMITTIVITY * EPSILON0 * radius;

    // The ends see only what their windings' opposite-half neighbours leave of
    // the field in the silicon, through a short lateral path; LC takes the rest.
    let [a, b, c] = SUBSTRATE;
    let (h, outer) = (tech.tm2_height_um, sizes.radius());
    let length: f64 = (0..sizes.turns).map(|k| PERIMETER * sizes.ring_centre(k)).sum();
    let end_cox = (a * oxide * length * 1e-6 * (w / h).powf(4.0 / 3.0) * (s / h).exp() / (n + 2.0) * outer * outer
        / (outer * outer + (b * h).powi(2)))
    .min(cox / 4.0);
    let end_r = c * ((w + s) / h).sqrt() / end_cox;
    let share = end_cox / cox;
    Shunt {
        cp,
        cox,
        rsub,
        csub,
        end: Branch {
            cox: end_cox,
            r: end_r,
            c: SILICON_PERMITTIVITY * EPSILON0 * resistivity / end_r,
        },
        centre: Branch {
            cox: cox * (1.0 - 2.0 * share),
            r: rsub / (1.0 - 2.0 * share),
            c: csub * (1.0 - 2.0 * share),
        },
    }
}
