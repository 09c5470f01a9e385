//! The symmetric octagonal spiral with a centre tap, in integer nanometres.
//!
//! Ring 0 is the outermost and holds the electrical midpoint, so LC leaves it on
//! TopMetal2 without crossing a winding. The ends sit on the innermost ring and
//! leave on TopMetal1 under the others, which is the arrangement the kit's LVS
//! deck expects of an inductor3.

use crate::spec::{CoilDescription, DescriptionError};
use crate::tech::{Layer, Tech};

pub type Point = (i64, i64);

#[derive(Clone, Debug, PartialEq)]
pub struct Polygon {
    pub layer: Layer,
    pub points: Vec<Point>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
}

/// A port: its metal and the rectangle where the cell is joined, outside IND.
#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    pub name: &'static str,
    pub metal: Layer,
    pub lower: Point,
    pub upper: Point,
}

/// The sizes that the kit's LVS deck derives from the drawing.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DeckSizes {
    pub w_um: f64,
    pub s_um: f64,
    pub d_um: f64,
    pub nr_r: u32,
}

#[derive(Clone, Debug)]
pub struct Drawing {
    pub name: String,
    pub polygons: Vec<Polygon>,
    pub labels: Vec<Label>,
    pub ports: Vec<Port>,
    pub ind: Vec<Point>,
    pub size: Point,
    pub deck: DeckSizes,
}

// IND pin rectangles, inside the IND edge
const IND_PIN_NM: i64 = 1000;

// substrate contacts beside LB
const TIE_GAP_NM: i64 = 3000;

#[derive(Clone, Copy, Debug)]
struct Ring {
    outer: i64,
    inner: i64,
    outer_diagonal: i64,
    inner_diagonal: i64,
}

impl Ring {
    fn outer_half(&self) -> i64 {
        self.outer_diagonal - self.outer
    }

    fn inner_half(&self) -> i64 {
        self.inner_diagonal - self.inner
    }
}

struct Builder<'a> {
    tech: &'a Tech,
    grid: i64,
    width: i64,
    spacing: i64,
    turns: usize,
    rings: Vec<Ring>,
    diagonal_width: i64,
    diagonal_spacing: i64,
    polygons: Vec<Polygon>,
}

fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

fn up_to(grid: i64, value: f64) -> i64 {
    (value / grid as f64).ceil() as i64 * grid
}

fn round_to(grid: i64, value: f64) -> i64 {
    (value / grid as f64).round() as i64 * grid
}

fn mirror_x(points: &[Point]) -> Vec<Point> {
    points.iter().map(|&(x, y)| (-x, y)).collect()
}

fn mirror_y(points: &[Point]) -> Vec<Point> {
    points.iter().map(|&(x, y)| (x, -y)).collect()
}

fn rectangle(x0: i64, y0: i64, x1: i64, y1: i64) -> Vec<Point> {
    vec![(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
}

/// The crossing between ring k and k+1 lies on the top flat when this is true.
pub fn crossing_on_top(turns: usize, k: usize) -> bool {
    (turns - 2 - k) % 2 == 0
}

impl<'a> Builder<'a> {
    fn new(tech: &'a Tech, coil: &CoilDescription) -> Self {
        let grid = nm(tech.grid_um);
        let (radius, width, spacing) = (nm(coil.radius), nm(coil.width), nm(coil.spacing));
        let turns = coil.turns as usize;
        let root2 = std::f64::consts::SQRT_2;

        // The 45 degree edges are spaced by at least the width and spacing, rounded up to the grid.
        let diagonal_width = up_to(grid, width as f64 * root2);
        let diagonal_spacing = up_to(grid, spacing as f64 * root2);

        let mut rings = Vec::new();
        let mut outer_diagonal = round_to(grid, radius as f64 * root2);
        for k in 0..turns {
            let outer = radius - k as i64 * (width + spacing);
            let inner_diagonal = outer_diagonal - diagonal_width;
            rings.push(Ring {
                outer,
                inner: outer - width,
                outer_diagonal,
                inner_diagonal,
            });
            outer_diagonal = inner_diagonal - diagonal_spacing;
        }

        Builder {
            tech,
            grid,
            width,
            spacing,
            turns,
            rings,
            diagonal_width,
            diagonal_spacing,
            polygons: Vec::new(),
        }
    }

    fn add(&mut self, layer: Layer, points: Vec<Point>) {
        self.polygons.push(Polygon { layer, points });
    }

    /// Where the winding pieces end on a crossing flat, measured from the axis.
    fn crossing_end(&self, k: usize) -> i64 {
        let upper = self.crossing_upper(k);
        upper - self.rings[k].inner + self.diagonal_spacing
    }

    /// x + y of the upper 45 degree edge of the TopMetal2 bridge, on the top flat.
    fn crossing_upper(&self, k: usize) -> i64 {
        let middle_twice = 2 * self.rings[k].outer - self.width - (self.width + self.spacing);
        round_to(self.grid, (middle_twice + self.diagonal_width) as f64 / 2.0)
    }

    fn landing(&self) -> i64 {
        self.width
    }

    fn lead_centre(&self) -> i64 {
        let width = self.width;
        let tm1_space = up_to(self.grid, self.tech.tm1_min_space * 1000.0);
        let mut centre = width + self.spacing;
        for k in 0..self.turns - 1 {
            if !crossing_on_top(self.turns, k) {
                centre = centre.max(self.crossing_end(k) + self.landing() + tm1_space + width / 2);
            }
        }
        centre
    }

    fn fits(&self, coil: &CoilDescription) -> Result<(), DescriptionError> {
        let too_small = |why: String| DescriptionError {
            key: "coil.radius".to_string(),
            message: format!(
                "{} um is too small for {} turns of {} um at {} um: {why}",
                coil.radius, coil.turns, coil.width, coil.spacing
            ),
        };
        let innermost = self.rings[self.turns - 1];
        if innermost.inner <= 0 || innermost.inner_half() <= 0 {
            return Err(too_small("the innermost winding has no room".into()));
        }
        for k in 0..self.turns - 1 {
            let needed = self.crossing_end(k) + self.landing();
            let room = self.rings[k + 1].inner_half();
            if needed > room {
                return Err(too_small(format!(
                    "the crossing of windings {k} and {} needs {:.3} um of flat, which has {:.3} um",
                    k + 1,
                    needed as f64 / 1000.0,
                    room as f64 / 1000.0
                )));
            }
        }
        let needed = self.lead_centre() + self.width / 2;
        if needed > innermost.inner_half() {
            return Err(too_small(format!(
                "the ends need {:.3} um of the innermost flat, which has {:.3} um",
                needed as f64 / 1000.0,
                innermost.inner_half() as f64 / 1000.0
            )));
        }
        Ok(())
    }

    /// The left half of ring k, from its top end to its bottom end.
    fn left_half(&self, k: usize, top_end: i64, bottom_end: i64) -> Vec<Point> {
        let ring = self.rings[k];
        let (outer, inner) = (ring.outer, ring.inner);
        let (outer_half, inner_half) = (ring.outer_half(), ring.inner_half());
        vec![
            (-top_end, outer),
            (-outer_half, outer),
            (-outer, outer_half),
            (-outer, -outer_half),
            (-outer_half, -outer),
            (-bottom_end, -outer),
            (-bottom_end, -inner),
            (-inner_half, -inner),
            (-inner, -inner_half),
            (-inner, inner_half),
            (-inner_half, inner),
            (-top_end, inner),
        ]
    }

    /// Ring 0 closed at the bottom, with the centre tap lead, open at the top at +-end.
    fn outer_ring(&self, end: i64, tap_to: i64) -> Vec<Point> {
        let ring = self.rings[0];
        let (outer, inner) = (ring.outer, ring.inner);
        let (outer_half, inner_half) = (ring.outer_half(), ring.inner_half());
        let tap = self.width / 2;
        vec![
            (-end, outer),
            (-outer_half, outer),
            (-outer, outer_half),
            (-outer, -outer_half),
            (-outer_half, -outer),
            (-tap, -outer),
            (-tap, -tap_to),
            (tap, -tap_to),
            (tap, -outer),
            (outer_half, -outer),
            (outer, -outer_half),
            (outer, outer_half),
            (outer_half, outer),
            (end, outer),
            (end, inner),
            (inner_half, inner),
            (inner, inner_half),
            (inner, -inner_half),
            (inner_half, -inner),
            (-inner_half, -inner),
            (-inner, -inner_half),
            (-inner, inner_half),
            (-inner_half, inner),
            (-end, inner),
        ]
    }

    /// The TopMetal2 bridge from ring k on the left to ring k+1 on the right, on the top flat.
    fn bridge(&self, k: usize, reach: i64) -> Vec<Point> {
        let (upper_ring, lower_ring) = (self.rings[k], self.rings[k + 1]);
        let upper = self.crossing_upper(k);
        let lower = upper - self.diagonal_width;
        vec![
            (-reach, upper_ring.outer),
            (upper - upper_ring.outer, upper_ring.outer),
            (upper - lower_ring.outer, lower_ring.outer),
            (reach, lower_ring.outer),
            (reach, lower_ring.inner),
            (lower - lower_ring.inner, lower_ring.inner),
            (lower - upper_ring.inner, upper_ring.inner),
            (-reach, upper_ring.inner),
        ]
    }

    /// A row of substrate contacts with its left end at x, centred on y; returns the Metal1 rectangle.
    fn substrate_tie(&mut self, x: i64, y: i64) -> (Point, Point) {
        let tech = self.tech;
        let (size, space, enclosure) = (nm(tech.cont_size), nm(tech.cont_space), nm(tech.activ_cont_enclosure));
        let contacts = 8;
        let length = 2 * enclosure + contacts * size + (contacts - 1) * space;
        let height = 2 * enclosure + size;
        let bottom = y - height / 2 / self.grid * self.grid;
        let (lower, upper) = ((x, bottom), (x + length, bottom + height));
        for n in 0..contacts {
            let left = x + enclosure + n * (size + space);
            self.add(
                tech.cont,
                rectangle(left, bottom + enclosure, left + size, bottom + enclosure + size),
            );
        }
        self.add(tech.activ, rectangle(lower.0, lower.1, upper.0, upper.1));
        self.add(tech.metal1, rectangle(lower.0, lower.1, upper.0, upper.1));
        let margin = nm(tech.psd_activ_enclosure).max((nm(tech.psd_min_width) - height + 1) / 2);
        let margin = up_to(self.grid, margin as f64);
        self.add(
            tech.psd,
            rectangle(lower.0 - margin, lower.1 - margin, upper.0 + margin, upper.1 + margin),
        );
        (lower, upper)
    }

    /// A TopVia2 array centred in a rectangle of the two top metals.
    fn vias(&mut self, x0: i64, y0: i64, x1: i64, y1: i64) {
        let size = nm(self.tech.tv2_size);
        let space = nm(self.tech.tv2_space);
        let enclosure = nm(self.tech.tv2_tm1_enclosure.max(self.tech.tv2_tm2_enclosure));
        let count = |length: i64| ((length - 2 * enclosure + space) / (size + space)).max(1);
        let (columns, rows) = (count(x1 - x0), count(y1 - y0));
        let span = |n: i64| n * size + (n - 1) * space;
        let start = |from: i64, length: i64, n: i64| from + (length - span(n)) / 2 / self.grid * self.grid;
        let (left, bottom) = (start(x0, x1 - x0, columns), start(y0, y1 - y0, rows));
        for column in 0..columns {
            for row in 0..rows {
                let x = left + column * (size + space);
                let y = bottom + row * (size + space);
                self.add(self.tech.topvia2, rectangle(x, y, x + size, y + size));
            }
        }
    }
}

/// Draw the coil of a checked description, with its origin at the lower left.
pub fn draw(coil: &CoilDescription, tech: &Tech) -> Result<Drawing, DescriptionError> {
    let mut builder = Builder::new(tech, coil);
    builder.fits(coil)?;

    let turns = builder.turns;
    let width = builder.width;
    let radius = builder.rings[0].outer;
    let lead_end = radius + nm(coil.lead);
    let landing = builder.landing();
    let lead = builder.lead_centre();
    let (tm1, tm2) = (tech.topmetal1, tech.topmetal2);
    let tap_on_top = turns % 2 == 1;

    // each ring's end on its top and bottom flats
    let mut ends = vec![(0i64, 0i64); turns];
    for k in 0..turns - 1 {
        let end = builder.crossing_end(k);
        for ring in [k, k + 1] {
            if crossing_on_top(turns, k) {
                ends[ring].0 = end;
            } else {
                ends[ring].1 = end;
            }
        }
    }
    ends[turns - 1].1 = lead - width / 2;

    // ring 0, drawn closed at the bottom, then flipped when the tap is on top
    let outer_end = if tap_on_top { ends[0].1 } else { ends[0].0 };
    let outer = builder.outer_ring(outer_end, lead_end);
    builder.add(tm2, if tap_on_top { mirror_y(&outer) } else { outer });

    // inner rings, in halves
    for k in 1..turns {
        let half = builder.left_half(k, ends[k].0, ends[k].1);
        builder.add(tm2, mirror_x(&half));
        builder.add(tm2, half);
    }

    // crossings: a TopMetal2 bridge one way, a TopMetal1 bridge with vias the other
    for k in 0..turns - 1 {
        let end = builder.crossing_end(k);
        let flip = |points: Vec<Point>| {
            if crossing_on_top(turns, k) {
                points
            } else {
                mirror_y(&points)
            }
        };
        let upper = builder.bridge(k, end);
        let under = mirror_x(&builder.bridge(k, end + landing));
        builder.add(tm2, flip(upper));
        builder.add(tm1, flip(under));

        let (upper_ring, lower_ring) = (builder.rings[k], builder.rings[k + 1]);
        let sign = if crossing_on_top(turns, k) { 1 } else { -1 };
        let span = |low: i64, high: i64| if sign > 0 { (low, high) } else { (-high, -low) };
        let (y0, y1) = span(lower_ring.inner, lower_ring.outer);
        builder.vias(-end - landing, y0, -end, y1);
        let (y0, y1) = span(upper_ring.inner, upper_ring.outer);
        builder.vias(end, y0, end + landing, y1);
    }

    // leads from the innermost ring, under the others
    let innermost = builder.rings[turns - 1];
    for side in [-1, 1] {
        let (x0, x1) = (side * lead - width / 2, side * lead + width / 2);
        let (x0, x1) = (x0.min(x1), x0.max(x1));
        builder.add(tm1, rectangle(x0, -lead_end, x1, -innermost.inner));
        builder.vias(x0, -innermost.outer, x1, -innermost.inner);
    }

    // IND and the layers that go with it
    let ind_apothem = radius + nm(tech.ind_margin_um);
    let ind_diagonal = round_to(builder.grid, ind_apothem as f64 * std::f64::consts::SQRT_2);
    let ind_half = ind_diagonal - ind_apothem;
    // With an odd number of turns the tap leaves at the top. The deck takes d from
    // the top edge of the metal's extent and drops every edge that touches a port,
    // so IND is notched there one grid step into the outer winding. The deck then
    // reads that winding one grid step narrow, and the schematic says so. The deck
    // also reads the notch's walls as a space in TopMetal2, so the notch is never
    // narrower than the winding spacing.
    let notch = (width.max(builder.spacing) / 2, radius - builder.grid);
    let mut top = vec![(ind_half, ind_apothem)];
    if tap_on_top {
        top.extend([
            (notch.0, ind_apothem),
            (notch.0, notch.1),
            (-notch.0, notch.1),
            (-notch.0, ind_apothem),
        ]);
    }
    let ind: Vec<Point> = top
        .into_iter()
        .chain([
            (-ind_half, ind_apothem),
            (-ind_apothem, ind_half),
            (-ind_apothem, -ind_half),
            (-ind_half, -ind_apothem),
            (ind_half, -ind_apothem),
            (ind_apothem, -ind_half),
            (ind_apothem, ind_half),
        ])
        .collect();
    for &layer in std::iter::once(&tech.ind)
        .chain(std::iter::once(&tech.pwell_block))
        .chain(tech.nofill)
    {
        builder.add(layer, ind.clone());
    }

    let mut labels = Vec::new();
    let mut ports = Vec::new();
    let tap_sign = if tap_on_top { 1 } else { -1 };
    let port_places: [(&'static str, Layer, Layer, i64, i64); 3] = [
        ("LA", tm1, tech.topmetal1_label, -lead, -1),
        ("LC", tm2, tech.topmetal2_label, 0, tap_sign),
        ("LB", tm1, tech.topmetal1_label, lead, -1),
    ];
    for (name, metal, label_layer, centre, sign) in port_places {
        let (x0, x1) = (centre - width / 2, centre + width / 2);
        let edge = if name == "LC" && tap_on_top {
            notch.1
        } else {
            sign * ind_apothem
        };
        let pin_y = (edge, edge - sign * IND_PIN_NM);
        builder.add(
            tech.ind_pin,
            rectangle(x0, pin_y.0.min(pin_y.1), x1, pin_y.0.max(pin_y.1)),
        );
        labels.push(Label {
            layer: tech.ind_text,
            text: name.into(),
            at: (centre, edge - sign * IND_PIN_NM / 2),
        });

        let outside = (sign * ind_apothem, sign * lead_end);
        let (y0, y1) = (outside.0.min(outside.1), outside.0.max(outside.1));
        let pin_layer = if metal == tm1 {
            tech.topmetal1_pin
        } else {
            tech.topmetal2_pin
        };
        builder.add(pin_layer, rectangle(x0, y0, x1, y1));
        labels.push(Label {
            layer: label_layer,
            text: name.into(),
            at: (centre, (y0 + y1) / 2),
        });
        ports.push(Port {
            name,
            metal,
            lower: (x0, y0),
            upper: (x1, y1),
        });
    }
    labels.push(Label {
        layer: tech.text,
        text: "inductor3".into(),
        at: (0, 0),
    });

    // The substrate is reached by a row of contacts outside IND, beside LB.
    let tie = builder.substrate_tie(lead + width / 2 + TIE_GAP_NM, -(ind_apothem + lead_end) / 2);
    labels.push(Label {
        layer: tech.metal1_label,
        text: "B".into(),
        at: ((tie.0 .0 + tie.1 .0) / 2, (tie.0 .1 + tie.1 .1) / 2),
    });
    ports.push(Port {
        name: "B",
        metal: tech.metal1,
        lower: tie.0,
        upper: tie.1,
    });

    // The deck's d is the top edge of the metal inside IND less the windings, which is the inner diameter.
    let n = turns as i64;
    let measured_width = if tap_on_top { width - builder.grid } else { width };
    let d = 2 * radius - 2 * (n - 1) * builder.spacing - 2 * n * measured_width;
    let deck = DeckSizes {
        w_um: measured_width as f64 / 1000.0,
        s_um: builder.spacing as f64 / 1000.0,
        d_um: d as f64 / 1000.0,
        nr_r: coil.turns,
    };

    // origin at the lower left of everything drawn
    let all = builder.polygons.iter().flat_map(|polygon| polygon.points.iter());
    let (min_x, min_y, max_x, max_y) = all.fold((i64::MAX, i64::MAX, i64::MIN, i64::MIN), |(a, b, c, d), &(x, y)| {
        (a.min(x), b.min(y), c.max(x), d.max(y))
    });
    let shift = |(x, y): Point| (x - min_x, y - min_y);
    let polygons = builder
        .polygons
        .into_iter()
        .map(|polygon| Polygon {
            layer: polygon.layer,
            points: polygon.points.into_iter().map(shift).collect(),
        })
        .collect();
    let labels = labels
        .into_iter()
        .map(|label| Label {
            at: shift(label.at),
            ..label
        })
        .collect();
    let ports = ports
        .into_iter()
        .map(|port| Port {
            lower: shift(port.lower),
            upper: shift(port.upper),
            ..port
        })
        .collect();

    Ok(Drawing {
        name: coil.name.clone(),
        polygons,
        labels,
        ports,
        ind: ind.into_iter().map(shift).collect(),
        size: (max_x - min_x, max_y - min_y),
        deck,
    })
}
