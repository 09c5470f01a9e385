mod common;

use std::collections::BTreeSet;
use std::path::Path;

use common::{coils, descriptions, on, root, sg13g2};
use luncoil::coil::geometry::{Drawing, Point, Polygon};
use luncoil::coil::{draw, views};
use luncoil::spec;
use luncoil::tech::Layer;

/// Where a horizontal line at y (between grid points) crosses the polygons, as merged intervals in nm.
fn scan_row(polygons: &[Polygon], y: f64) -> Vec<(f64, f64)> {
    scan(polygons, |&(x, y)| (x as f64, y as f64), y)
}

/// The same along a vertical line at x.
fn scan_column(polygons: &[Polygon], x: f64) -> Vec<(f64, f64)> {
    scan(polygons, |&(x, y)| (y as f64, x as f64), x)
}

fn scan(polygons: &[Polygon], turn: impl Fn(&Point) -> (f64, f64), at: f64) -> Vec<(f64, f64)> {
    let mut intervals = Vec::new();
    for polygon in polygons {
        let points: Vec<(f64, f64)> = polygon.points.iter().map(&turn).collect();
        let mut crossings = Vec::new();
        for (index, &(x0, y0)) in points.iter().enumerate() {
            let (x1, y1) = points[(index + 1) % points.len()];
            if (y0 < at) != (y1 < at) {
                crossings.push(x0 + (at - y0) * (x1 - x0) / (y1 - y0));
            }
        }
        crossings.sort_by(f64::total_cmp);
        intervals.extend(crossings.chunks(2).map(|pair| (pair[0], pair[1])));
    }
    intervals.sort_by(|a, b| a.0.total_cmp(&b.0));
    let mut merged: Vec<(f64, f64)> = Vec::new();
    for (start, end) in intervals {
        match merged.last_mut() {
            Some(last) if start <= last.1 + 1e-6 => last.1 = last.1.max(end),
            _ => merged.push((start, end)),
        }
    }
    merged
}

fn axis(drawing: &Drawing) -> f64 {
    drawing.size.0 as f64 / 2.0
}

#[test]
fn every_vertex_is_on_grid_and_every_edge_at_45_degrees() {
    let grid = (sg13g2().grid_um * 1000.0).round() as i64;
    for (file, _, drawing) in coils() {
        for polygon in &drawing.polygons {
            for (index, &(x0, y0)) in polygon.points.iter().enumerate() {
                let (x1, y1) = polygon.points[(index + 1) % polygon.points.len()];
                assert!(
                    x0 % grid == 0 && y0 % grid == 0,
                    "{}: ({x0}, {y0}) off grid",
                    file.display()
                );
                let (dx, dy) = ((x1 - x0).abs(), (y1 - y0).abs());
                assert!(
                    dx == 0 || dy == 0 || dx == dy,
                    "{}: edge ({x0}, {y0}) to ({x1}, {y1})",
                    file.display()
                );
            }
        }
        for label in &drawing.labels {
            assert!(
                label.at.0 % grid == 0 && label.at.1 % grid == 0,
                "{}: label {} off grid",
                file.display(),
                label.text
            );
        }
    }
}

#[test]
fn metal_is_symmetric_about_the_axis() {
    let tech = sg13g2();
    for (file, _, drawing) in coils() {
        let metal = on(&drawing, &[tech.topmetal1, tech.topmetal2]);
        let middle = axis(&drawing);
        let mut rows = 0;
        for step in (0..drawing.size.1).step_by(250) {
            let y = step as f64 + 2.5;
            let row = scan_row(&metal, y);
            let mirrored: Vec<(f64, f64)> = row
                .iter()
                .rev()
                .map(|&(a, b)| (2.0 * middle - b, 2.0 * middle - a))
                .collect();
            assert_eq!(row.len(), mirrored.len(), "{}: row {y}", file.display());
            for (one, other) in row.iter().zip(&mirrored) {
                assert!(
                    (one.0 - other.0).abs() < 1e-6 && (one.1 - other.1).abs() < 1e-6,
                    "{}: row {y}: {one:?} against {other:?}",
                    file.display()
                );
            }
            rows += !row.is_empty() as usize;
        }
        assert!(rows > 100, "{}: only {rows} rows hold metal", file.display());

        // LA and LB mirror each other, LC is on the axis
        let port = |name| drawing.ports.iter().find(|port| port.name == name).unwrap();
        let (la, lb, lc) = (port("LA"), port("LB"), port("LC"));
        assert_eq!(la.lower.0 + lb.upper.0, 2 * middle as i64, "{}", file.display());
        assert_eq!(lc.lower.0 + lc.upper.0, 2 * middle as i64, "{}", file.display());
    }
}

/// Metal widths and gaps met going out from the centre, in um.
fn widths_and_gaps(intervals: &[(f64, f64)], from: f64, outward: bool) -> (Vec<f64>, Vec<f64>) {
    let mut near: Vec<(f64, f64)> = intervals
        .iter()
        .copied()
        .filter(|&(a, b)| if outward { a > from } else { b < from })
        .collect();
    if !outward {
        near.reverse();
    }
    let widths = near.iter().map(|(a, b)| (b - a) / 1000.0).collect();
    let gaps = near.windows(2).map(|pair| if outward { pair[1].0 - pair[0].1 } else { pair[0].0 - pair[1].1 } / 1000.0).collect();
    (widths, gaps)
}

#[test]
fn windings_on_the_side_flats_have_the_described_width_and_spacing() {
    let tech = sg13g2();
    let mut turns_seen = BTreeSet::new();
    for (file, coil, drawing) in coils() {
        let tm2 = on(&drawing, &[tech.topmetal2]);
        let centre_y = drawing.ind.iter().map(|point| point.1).max().unwrap() as f64 - (coil.radius + 2.0) * 1000.0;
        let row = scan_row(&tm2, centre_y + 2.5);
        for outward in [false, true] {
            let (widths, gaps) = widths_and_gaps(&row, axis(&drawing), outward);
            assert_eq!(widths.len(), coil.turns as usize, "{}", file.display());
            assert!(
                widths.iter().all(|width| (width - coil.width).abs() < 1e-6),
                "{}: widths {widths:?}",
                file.display()
            );
            assert!(
                gaps.iter().all(|gap| (gap - coil.spacing).abs() < 1e-6),
                "{}: gaps {gaps:?}",
                file.display()
            );
        }
        turns_seen.insert(coil.turns);
    }
    assert_eq!(turns_seen, BTreeSet::from([2, 3, 4, 5]));
}

#[test]
fn windings_on_the_diagonals_are_never_closer_than_described() {
    // Along a 45 degree line the drawn distance is the perpendicular one times root 2,
    // and rounding up to the grid may add at most one grid step to it.
    let tech = sg13g2();
    let grid = tech.grid_um;
    for (file, coil, drawing) in coils() {
        let tm2 = on(&drawing, &[tech.topmetal2]);
        let middle = axis(&drawing);
        let centre_y = drawing.ind.iter().map(|point| point.1).max().unwrap() as f64 - (coil.radius + 2.0) * 1000.0;
        // a vertical line through the lower left diagonal flats of every winding
        let innermost = coil.radius - coil.turns as f64 * coil.width - (coil.turns - 1) as f64 * coil.spacing;
        let x = middle - (coil.radius * (std::f64::consts::SQRT_2 - 1.0) + innermost) * 500.0 + 2.5;
        let column = scan_column(&tm2, x);
        let lower: Vec<(f64, f64)> = column.into_iter().filter(|&(_, b)| b < centre_y).collect();
        let (widths, gaps) = widths_and_gaps(&lower, centre_y, false);
        assert_eq!(widths.len(), coil.turns as usize, "{}: {widths:?}", file.display());
        for (measured, described, what) in [(&widths, coil.width, "width"), (&gaps, coil.spacing, "gap")] {
            for length in measured {
                let perpendicular = length / std::f64::consts::SQRT_2;
                assert!(
                    perpendicular >= described - 1e-6 && perpendicular < described + grid,
                    "{}: {what} {perpendicular}",
                    file.display()
                );
            }
        }
    }
}

#[test]
fn crossings_keep_topmetal2_apart() {
    // Every gap between TopMetal2 shapes met by rows and columns across the drawing is at least the spacing.
    let tech = sg13g2();
    for (file, coil, drawing) in coils() {
        let tm2 = on(&drawing, &[tech.topmetal2]);
        let mut least = f64::MAX;
        let mut note = |intervals: Vec<(f64, f64)>| {
            for pair in intervals.windows(2) {
                least = least.min((pair[1].0 - pair[0].1) / 1000.0);
            }
        };
        for step in (0..drawing.size.1).step_by(100) {
            note(scan_row(&tm2, step as f64 + 2.5));
        }
        for step in (0..drawing.size.0).step_by(100) {
            note(scan_column(&tm2, step as f64 + 2.5));
        }
        assert!(least >= coil.spacing - 1e-6, "{}: a gap of {least} um", file.display());
    }
}

#[test]
fn a_radius_too_small_for_the_turns_is_refused() {
    let text = std::fs::read_to_string(root().join("designs/coil.toml")).unwrap();
    let crowded = text.replace("radius = 75.0", "radius = 40.0");
    let coil = spec::parse(&crowded).unwrap();
    let problem = draw(&coil, sg13g2()).unwrap_err();
    assert_eq!(problem.key, "coil.radius");
}

#[test]
fn gds_reads_back_with_its_layers_and_labels() {
    let tech = sg13g2();
    let folder = std::env::temp_dir().join(format!("luncoil-readback-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    for (file, coil, drawing) in coils() {
        let path = folder.join(format!("{}.gds", coil.name));
        views::gds(&drawing).save(&path).unwrap();
        let library = gds21::GdsLibrary::load(&path).unwrap();
        assert_eq!(library.structs.len(), 1);
        let cell = &library.structs[0];
        assert_eq!(cell.name, coil.name);

        let mut layers = BTreeSet::new();
        let mut labels = BTreeSet::new();
        for element in &cell.elems {
            match element {
                gds21::GdsElement::GdsBoundary(shape) => {
                    layers.insert((shape.layer, shape.datatype));
                }
                gds21::GdsElement::GdsTextElem(text) => {
                    labels.insert((text.string.clone(), text.layer, text.texttype));
                }
                _ => panic!("{}: unexpected element", file.display()),
            }
        }
        let wanted = [
            tech.topmetal1,
            tech.topmetal2,
            tech.topvia2,
            tech.ind,
            tech.ind_pin,
            tech.pwell_block,
            tech.topmetal1_pin,
            tech.topmetal2_pin,
            tech.metal1,
            tech.activ,
            tech.cont,
            tech.psd,
        ];
        for layer in wanted.iter().chain(tech.nofill) {
            assert!(
                layers.contains(&(layer.layer, layer.datatype)),
                "{}: no shape on {layer:?}",
                file.display()
            );
        }
        let label = |text: &str, layer: Layer| (text.to_string(), layer.layer, layer.datatype);
        for expected in [
            label("LA", tech.ind_text),
            label("LB", tech.ind_text),
            label("LC", tech.ind_text),
            label("LA", tech.topmetal1_label),
            label("LB", tech.topmetal1_label),
            label("LC", tech.topmetal2_label),
            label("B", tech.metal1_label),
            label("inductor3", tech.text),
        ] {
            assert!(labels.contains(&expected), "{}: no label {expected:?}", file.display());
        }
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn committed_views_are_the_drawn_ones() {
    let tech = sg13g2();
    for (file, coil, drawing) in coils() {
        let source = file.strip_prefix(root()).unwrap().display().to_string();
        let [_, lef, cells, _] = views::paths(
            [
                Path::new("build/gds"),
                &root().join("lef"),
                &root().join("cells"),
                Path::new("build/extracted"),
            ],
            &coil.name,
        );
        assert_eq!(
            std::fs::read_to_string(&lef).unwrap(),
            views::lef_text(&drawing, tech, &source).unwrap(),
            "{}",
            lef.display()
        );
        assert_eq!(
            std::fs::read_to_string(&cells).unwrap(),
            views::spice(&drawing, tech, &source),
            "{}",
            cells.display()
        );
    }
}

#[test]
fn every_test_coil_is_signed_off() {
    let text = std::fs::read_to_string(root().join("signoff/coils.toml")).unwrap();
    let configuration: toml::Table = text.parse().unwrap();
    let listed: BTreeSet<String> = configuration["cell"]
        .as_array()
        .unwrap()
        .iter()
        .map(|cell| cell["name"].as_str().unwrap().to_string())
        .collect();
    let mut cases: BTreeSet<String> = descriptions("tests/cases/coils")
        .iter()
        .map(|file| spec::read(file).unwrap().name)
        .collect();

    // and the coil of every sized design
    for entry in std::fs::read_dir(root().join("designs")).unwrap() {
        let path = entry.unwrap().path();
        if path.to_string_lossy().ends_with(".sized.toml") {
            let sized: toml::Table = std::fs::read_to_string(&path).unwrap().parse().unwrap();
            cases.insert(sized["coil"]["name"].as_str().unwrap().to_string());
        }
    }
    assert_eq!(listed, cases);
}

#[test]
fn no_fill_marking_stays_within_gfil_i() {
    // GatPoly nofill is the layer that GFil.i caps; the largest test coils reach the cap exactly
    let tech = sg13g2();
    let gatpoly_nofill = Layer { layer: 5, datatype: 23 };
    assert!(tech.nofill.contains(&gatpoly_nofill));
    let cap = (tech.gatpoly_nofill_max * 1000.0).round() as i64;
    let mut widest = 0;
    for (file, _, drawing) in coils() {
        let shapes = on(&drawing, &[gatpoly_nofill]);
        assert_eq!(shapes.len(), 1, "{}", file.display());
        let xs = shapes[0].points.iter().map(|point| point.0);
        let ys = shapes[0].points.iter().map(|point| point.1);
        let across = (xs.clone().max().unwrap() - xs.min().unwrap()).max(ys.clone().max().unwrap() - ys.min().unwrap());
        assert!(across <= cap, "{}: {across} nm across", file.display());
        widest = widest.max(across);
    }
    assert_eq!(widest, cap);
}
