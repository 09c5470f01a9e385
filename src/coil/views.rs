//! GDS, LEF and SPICE views of a drawn coil.

use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPoint, LefPort, LefShape,
};

use super::geometry::Drawing;
use super::model;
use crate::tech::Tech;

pub const GENERATOR: &str = "luncoil draw";

/// The layout as one GDS cell, in nm database units.
pub fn gds(drawing: &Drawing) -> GdsLibrary {
    let mut cell = GdsStruct::new(drawing.name.clone());
    for polygon in &drawing.polygons {
        let mut xy: Vec<GdsPoint> = polygon
            .points
            .iter()
            .map(|&(x, y)| GdsPoint::new(x as i32, y as i32))
            .collect();
        xy.push(xy[0].clone());
        cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: polygon.layer.layer,
            datatype: polygon.layer.datatype,
            xy,
            ..Default::default()
        }));
    }
    for label in &drawing.labels {
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.layer,
            texttype: label.layer.datatype,
            xy: GdsPoint::new(label.at.0 as i32, label.at.1 as i32),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new("luncoil");
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    library
}

fn um(value: i64) -> LefDecimal {
    LefDecimal::new(value, 3).normalize()
}

fn rect(lower: (i64, i64), upper: (i64, i64)) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(um(lower.0), um(lower.1)),
        LefPoint::new(um(upper.0), um(upper.1)),
    ))
}

/// The abstract: every port on its metal, and the IND area blocked on every metal.
pub fn lef(drawing: &Drawing, tech: &Tech) -> LefLibrary {
    let metal_name = |layer| {
        if layer == tech.topmetal1 {
            "TopMetal1"
        } else if layer == tech.topmetal2 {
            "TopMetal2"
        } else {
            "Metal1"
        }
    };
    let pins = drawing
        .ports
        .iter()
        .map(|port| LefPin {
            name: port.name.to_string(),
            ports: vec![LefPort {
                class: None,
                layers: vec![LefLayerGeometries {
                    layer_name: metal_name(port.metal).to_string(),
                    geometries: vec![rect(port.lower, port.upper)],
                    vias: vec![],
                    except_pg_net: None,
                    spacing: None,
                    width: None,
                }],
            }],
            direction: Some(LefPinDirection::Inout),
            ..Default::default()
        })
        .collect();

    let (xs, ys): (Vec<i64>, Vec<i64>) = drawing.ind.iter().copied().unzip();
    let lower = (*xs.iter().min().unwrap(), *ys.iter().min().unwrap());
    let upper = (*xs.iter().max().unwrap(), *ys.iter().max().unwrap());
    let obs = [
        "Metal1",
        "Metal2",
        "Metal3",
        "Metal4",
        "Metal5",
        "TopMetal1",
        "TopMetal2",
    ]
    .iter()
    .map(|name| LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: vec![rect(lower, upper)],
        vias: vec![],
        except_pg_net: None,
        spacing: None,
        width: None,
    })
    .collect();

    let cell = LefMacro {
        name: drawing.name.clone(),
        pins,
        obs,
        class: Some(LefMacroClass::Block { tp: None }),
        origin: Some(LefPoint::new(um(0), um(0))),
        source: None,
        site: None,
        size: Some((um(drawing.size.0), um(drawing.size.1))),
        ..Default::default()
    };
    LefLibrary {
        macros: vec![cell],
        version: Some(LefDecimal::new(58, 1)),
        ..Default::default()
    }
}

/// The LEF text, led by a comment naming its generator and description.
pub fn lef_text(drawing: &Drawing, tech: &Tech, source: &str) -> Result<String, String> {
    let body = lef(drawing, tech)
        .to_string()
        .map_err(|problem| format!("cannot write the LEF: {problem:?}"))?;
    Ok(format!(
        "# {}, written by {GENERATOR} from {source}\n{body}",
        drawing.name
    ))
}

fn value(um: f64) -> String {
    let text = format!("{um:.3}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    format!("{text}u")
}

/// The inductor3 instance with the sizes that the kit's LVS deck measures on this
/// drawing, and the model's low-frequency inductance of those sizes.
pub fn instance(drawing: &Drawing, tech: &Tech) -> String {
    let deck = drawing.deck;
    let inductance = model::inductance(model::Sizes::from(deck), tech).total;
    format!(
        "XL1 LA LC LB B inductor3 w={} s={} d={} nr_r={} l0={}",
        value(deck.w_um),
        value(deck.s_um),
        value(deck.d_um),
        deck.nr_r,
        inductance_value(inductance)
    )
}

/// An inductance in nH, to 1e-6 nH.
pub fn inductance_value(henry: f64) -> String {
    format!("{:.6}n", henry * 1e9)
}

/// The schematic: one inductor3.
pub fn spice(drawing: &Drawing, tech: &Tech, source: &str) -> String {
    format!(
        "* {name}, written by {GENERATOR} from {source}\n\
         .subckt {name} LA LC LB B\n\
         {instance}\n\
         .ends {name}\n",
        name = drawing.name,
        instance = instance(drawing, tech),
    )
}

/// Where `luncoil draw` puts the GDS, the LEF, the schematic and the extracted netlist of a cell.
pub fn paths(folders: [&Path; 4], name: &str) -> [std::path::PathBuf; 4] {
    let [gds, lef, cells, extracted] = folders;
    [
        gds.join(format!("{name}.gds")),
        lef.join(format!("{name}.lef")),
        cells.join(format!("{name}.spice")),
        extracted.join(format!("{name}.spice")),
    ]
}
