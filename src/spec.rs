//! The typed description of a coil, read from TOML.

use std::fmt;
use std::path::Path;

use toml::Value;

use crate::tech::{self, Tech};

/// A coil as described, in um, before anything is drawn.
#[derive(Clone, Debug, PartialEq)]
pub struct CoilDescription {
    pub kit: String,
    pub name: String,
    pub radius: f64,
    pub turns: u32,
    pub width: f64,
    pub spacing: f64,
    pub lead: f64,
}

/// What is wrong with a description, always naming the key.
#[derive(Clone, Debug, PartialEq)]
pub struct DescriptionError {
    pub key: String,
    pub message: String,
}

impl fmt::Display for DescriptionError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.key, self.message)
    }
}

impl std::error::Error for DescriptionError {}

fn error(key: &str, message: impl Into<String>) -> DescriptionError {
    DescriptionError {
        key: key.to_string(),
        message: message.into(),
    }
}

/// The range that a coil key may take, in its own unit, and where it comes from.
#[derive(Clone, Copy, Debug)]
pub struct Bound {
    pub key: &'static str,
    pub min: f64,
    pub max: f64,
    pub source: &'static str,
}

/// The bounds of every number of the `[coil]` table on this kit.
///
/// Width and spacing start at the TopMetal rules, and the width stops one step
/// short of the kit's slit rule, whose deck flags metal exactly as wide as its
/// limit. The no-fill marking reaches past the outer winding, and GFil.i caps
/// its size, so the radius stops there. Whether the turns fit inside the radius
/// is decided by the geometry.
pub fn bounds(tech: &Tech) -> [Bound; 5] {
    let narrowest = tech
        .tm2_min_width
        .max(tech.tm1_min_width)
        .max(tech.tv2_size + 2.0 * tech.tv2_tm1_enclosure.max(tech.tv2_tm2_enclosure));
    let widest_radius = tech.gatpoly_nofill_max / 2.0 - tech.ind_margin_um;
    [
        Bound {
            key: "coil.radius",
            min: 20.0,
            max: widest_radius,
            source: "um; GFil.i caps the no-fill marking around the coil",
        },
        Bound {
            key: "coil.turns",
            min: 2.0,
            max: 5.0,
            source: "turns",
        },
        Bound {
            key: "coil.width",
            min: narrowest,
            max: tech.metal_slit_width - 2.0 * tech.grid_um,
            source: "um; from TM2.a and the TopVia2 enclosure to one step below Slt.c",
        },
        Bound {
            key: "coil.spacing",
            min: tech.tm2_min_space,
            max: 20.0,
            source: "um; from TM2.b",
        },
        Bound {
            key: "coil.lead",
            min: 5.0,
            max: 200.0,
            source: "um",
        },
    ]
}

const TABLES: &[(&str, &[&str])] = &[
    ("tech", &["kit"]),
    ("coil", &["name", "radius", "turns", "width", "spacing", "lead"]),
];

/// Read and check a description file. Nothing is drawn from a description
/// that fails here.
pub fn read(path: &Path) -> Result<CoilDescription, DescriptionError> {
    let text = std::fs::read_to_string(path)
        .map_err(|problem| error("file", format!("cannot read {}: {problem}", path.display())))?;
    parse(&text)
}

pub fn parse(text: &str) -> Result<CoilDescription, DescriptionError> {
    let root: toml::Table = text
        .parse()
        .map_err(|problem: toml::de::Error| error("file", format!("not TOML: {}", problem.message())))?;

    // shape of the tables
    for (key, _) in &root {
        if !TABLES.iter().any(|(table, _)| table == key) {
            return Err(error(key, "unknown key"));
        }
    }
    for (table, keys) in TABLES {
        let Some(entry) = root.get(*table) else {
            return Err(error(table, "missing table"));
        };
        let Some(entry) = entry.as_table() else {
            return Err(error(table, "must be a table"));
        };
        for (key, _) in entry {
            if !keys.contains(&key.as_str()) {
                return Err(error(&format!("{table}.{key}"), "unknown key"));
            }
        }
        for key in *keys {
            if !entry.contains_key(*key) {
                return Err(error(&format!("{table}.{key}"), "missing key"));
            }
        }
    }

    // kit
    let kit = string(&root, "tech", "kit")?;
    let Some(tech) = tech::lookup(&kit) else {
        return Err(error("tech.kit", format!("unknown kit '{kit}'")));
    };

    let name = string(&root, "coil", "name")?;
    check_name(&name)?;

    let turns_value = root["coil"]["turns"].clone();
    let Value::Integer(turns) = turns_value else {
        return Err(error("coil.turns", "must be a whole number"));
    };

    let description = CoilDescription {
        kit,
        name,
        radius: number(&root, "coil", "radius")?,
        turns: u32::try_from(turns).map_err(|_| error("coil.turns", format!("{turns} is out of range")))?,
        width: number(&root, "coil", "width")?,
        spacing: number(&root, "coil", "spacing")?,
        lead: number(&root, "coil", "lead")?,
    };
    check_bounds(&description, tech)?;
    Ok(description)
}

fn check_name(name: &str) -> Result<(), DescriptionError> {
    if name.is_empty()
        || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
        || name.starts_with(|c: char| c.is_ascii_digit())
    {
        return Err(error(
            "coil.name",
            format!("'{name}' is not a cell name (letters, digits and _, not starting with a digit)"),
        ));
    }
    Ok(())
}

/// The checks of a coil's name and numbers, for a coil that comes from elsewhere than a coil description.
pub fn check(coil: &CoilDescription, tech: &Tech) -> Result<(), DescriptionError> {
    check_name(&coil.name)?;
    check_bounds(coil, tech)
}

fn string(root: &toml::Table, table: &str, key: &str) -> Result<String, DescriptionError> {
    root[table][key]
        .as_str()
        .map(str::to_string)
        .ok_or_else(|| error(&format!("{table}.{key}"), "must be a string"))
}

fn number(root: &toml::Table, table: &str, key: &str) -> Result<f64, DescriptionError> {
    let full = format!("{table}.{key}");
    match &root[table][key] {
        Value::Float(value) if value.is_finite() => Ok(*value),
        Value::Integer(value) => Ok(*value as f64),
        _ => Err(error(&full, "must be a number in um")),
    }
}

fn check_bounds(description: &CoilDescription, tech: &Tech) -> Result<(), DescriptionError> {
    let values = [
        description.radius,
        description.turns as f64,
        description.width,
        description.spacing,
        description.lead,
    ];
    for (bound, value) in bounds(tech).iter().zip(values) {
        if value < bound.min || value > bound.max {
            return Err(error(
                bound.key,
                format!("{value} is outside {} to {} {}", bound.min, bound.max, bound.source),
            ));
        }
    }

    // Every length is drawn with its halves on the 5 nm grid, so it must be a multiple of two grid steps.
    let step = 2.0 * tech.grid_um;
    for (key, value) in [
        ("coil.radius", description.radius),
        ("coil.width", description.width),
        ("coil.spacing", description.spacing),
        ("coil.lead", description.lead),
    ] {
        let steps = value / step;
        if (steps - steps.round()).abs() > 1e-6 {
            return Err(error(key, format!("{value} is not a multiple of {step} um")));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
[tech]
kit = "ihp-sg13g2"

[coil]
name = "coil"
radius = 75.0
turns = 2
width = 10.0
spacing = 2.0
lead = 20.0
"#;

    fn key_of(text: &str) -> String {
        parse(text).expect_err("description must be refused").key
    }

    #[test]
    fn good_description_reads() {
        let coil = parse(GOOD).unwrap();
        assert_eq!(coil.turns, 2);
        assert_eq!(coil.width, 10.0);
    }

    #[test]
    fn unknown_key_is_named() {
        assert_eq!(
            key_of(&GOOD.replace("lead = 20.0", "lead = 20.0\nshield = 1")),
            "coil.shield"
        );
        assert_eq!(key_of(&format!("{GOOD}\n[extra]\nx = 1\n")), "extra");
    }

    #[test]
    fn missing_key_is_named() {
        assert_eq!(key_of(&GOOD.replace("spacing = 2.0\n", "")), "coil.spacing");
        assert_eq!(key_of(&GOOD.replace("[tech]\nkit = \"ihp-sg13g2\"\n", "")), "tech");
    }

    #[test]
    fn unknown_kit_is_named() {
        assert_eq!(key_of(&GOOD.replace("ihp-sg13g2", "nokit")), "tech.kit");
    }

    #[test]
    fn values_just_past_each_bound_fail() {
        let tech = tech::lookup("ihp-sg13g2").unwrap();
        for bound in bounds(tech) {
            let key = bound.key.trim_start_matches("coil.");
            let line = GOOD
                .lines()
                .find(|line| line.starts_with(&format!("{key} =")))
                .unwrap()
                .to_string();
            let (below, above) = if key == "turns" {
                (
                    format!("{key} = {}", bound.min as i64 - 1),
                    format!("{key} = {}", bound.max as i64 + 1),
                )
            } else {
                (
                    format!("{key} = {:.2}", bound.min - 0.01),
                    format!("{key} = {:.2}", bound.max + 0.01),
                )
            };
            assert_eq!(key_of(&GOOD.replace(&line, &below)), bound.key, "{below}");
            assert_eq!(key_of(&GOOD.replace(&line, &above)), bound.key, "{above}");
        }
    }

    #[test]
    fn values_at_the_bounds_pass() {
        assert!(parse(&GOOD.replace("spacing = 2.0", "spacing = 2.00")).is_ok());
        assert!(
            parse(
                &GOOD
                    .replace("turns = 2", "turns = 5")
                    .replace("radius = 75.0", "radius = 198.0")
            )
            .is_ok()
        );
    }

    #[test]
    fn off_grid_and_garbled_values_fail() {
        assert_eq!(key_of(&GOOD.replace("width = 10.0", "width = 10.005")), "coil.width");
        assert_eq!(key_of(&GOOD.replace("width = 10.0", "width = \"ten\"")), "coil.width");
        assert_eq!(key_of(&GOOD.replace("turns = 2", "turns = 2.5")), "coil.turns");
        assert_eq!(key_of("[tech\nkit = 1"), "file");
        assert_eq!(
            key_of(&GOOD.replace("name = \"coil\"", "name = \"1coil\"")),
            "coil.name"
        );
    }
}
