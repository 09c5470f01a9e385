//! Holds luncoil's inductor sizes to the ones that the kit's LVS deck extracted.

use super::geometry::DeckSizes;

/// The sign-off compares sizes within 1%, so luncoil's own must land well inside that.
pub const TOLERANCE: f64 = 1e-3;

/// The inductor3 devices of a netlist that the kit's KLayout deck wrote.
pub fn inductors(netlist: &str) -> Result<Vec<DeckSizes>, String> {
    // join continuation lines
    let mut cards: Vec<String> = Vec::new();
    for line in netlist.lines() {
        if let Some(rest) = line.strip_prefix('+') {
            let Some(last) = cards.last_mut() else {
                return Err("the netlist starts with a continuation line".into());
            };
            last.push(' ');
            last.push_str(rest.trim());
        } else {
            cards.push(line.trim().to_string());
        }
    }

    let mut found = Vec::new();
    for card in cards.iter().filter(|card| !card.starts_with('*') && !card.is_empty()) {
        let words: Vec<&str> = card.split_whitespace().collect();
        if !words.iter().any(|word| word.eq_ignore_ascii_case("inductor3")) {
            continue;
        }
        let value = |key: &str| -> Result<f64, String> {
            let prefix = format!("{key}=");
            let text = words
                .iter()
                .find_map(|word| word.to_ascii_lowercase().strip_prefix(&prefix).map(str::to_string))
                .ok_or_else(|| format!("'{card}' has no {key}"))?;
            number(&text).ok_or_else(|| format!("'{card}' has an unreadable {key} ({text})"))
        };
        let turns = value("nr_r")?;
        if turns.fract() != 0.0 || turns < 1.0 {
            return Err(format!("'{card}' has nr_r {turns}, which is no count of turns"));
        }
        found.push(DeckSizes {
            w_um: value("w")? * 1e6,
            s_um: value("s")? * 1e6,
            d_um: value("d")? * 1e6,
            nr_r: turns as u32,
        });
    }
    Ok(found)
}

/// A SPICE number with an optional scale suffix, in base units.
fn number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let scales = [
        ("meg", 1e6),
        ("f", 1e-15),
        ("p", 1e-12),
        ("n", 1e-9),
        ("u", 1e-6),
        ("m", 1e-3),
        ("k", 1e3),
        ("g", 1e9),
    ];
    for (suffix, scale) in scales {
        if let Some(stem) = lower.strip_suffix(suffix) {
            return stem.parse::<f64>().ok().map(|value| value * scale);
        }
    }
    lower.parse().ok()
}

/// Lines on each size that differs, or an empty list when the netlist holds exactly this one inductor.
pub fn differences(expected: &DeckSizes, netlist: &str) -> Result<Vec<String>, String> {
    let found = inductors(netlist)?;
    let [one] = found.as_slice() else {
        return Err(format!("the netlist holds {} inductor3 devices, not one", found.len()));
    };
    let mut lines = Vec::new();
    for (name, ours, theirs) in [
        ("w", expected.w_um, one.w_um),
        ("s", expected.s_um, one.s_um),
        ("d", expected.d_um, one.d_um),
        ("nr_r", expected.nr_r as f64, one.nr_r as f64),
    ] {
        if (ours - theirs).abs() > TOLERANCE * theirs.abs().max(1e-9) {
            lines.push(format!("{name}: luncoil has {ours}, the deck {theirs}"));
        }
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    const EXTRACTED: &str = "* Extracted by KLayout with SG13G2 LVS runset on : 23/12/2026 22:50

.SUBCKT flat_layout label3x LA|label0x LB|label1x LC|label2x
L$1 LA|label0x LC|label2x LB|label1x label3x inductor3 w=9.995u s=2u d=172.03u
+ nr_r=3
.ENDS flat_layout
";

    fn ours() -> DeckSizes {
        DeckSizes {
            w_um: 9.995,
            s_um: 2.0,
            d_um: 172.03,
            nr_r: 3,
        }
    }

    #[test]
    fn a_matching_netlist_passes() {
        assert_eq!(differences(&ours(), EXTRACTED).unwrap(), Vec::<String>::new());
    }

    #[test]
    fn continuation_lines_are_read() {
        assert_eq!(inductors(EXTRACTED).unwrap()[0].nr_r, 3);
    }

    #[test]
    fn a_size_just_past_the_tolerance_fails() {
        let mut near = ours();
        near.d_um = 172.03 * (1.0 + 0.9 * TOLERANCE);
        assert!(differences(&near, EXTRACTED).unwrap().is_empty());
        near.d_um = 172.03 * (1.0 + 1.1 * TOLERANCE);
        assert_eq!(differences(&near, EXTRACTED).unwrap().len(), 1);
        near.d_um = 172.03 * (1.0 - 1.1 * TOLERANCE);
        assert_eq!(differences(&near, EXTRACTED).unwrap().len(), 1);
    }

    #[test]
    fn each_size_is_compared() {
        for change in 0..4 {
            let mut other = ours();
            match change {
                0 => other.w_um = 10.1,
                1 => other.s_um = 2.1,
                2 => other.d_um = 170.0,
                _ => other.nr_r = 2,
            }
            let lines = differences(&other, EXTRACTED).unwrap();
            assert_eq!(lines.len(), 1, "change {change}: {lines:?}");
        }
    }

    #[test]
    fn a_netlist_without_one_inductor_fails() {
        assert!(differences(&ours(), "* empty\n.SUBCKT flat_layout\n.ENDS\n").is_err());
        let twice = EXTRACTED.replace(".ENDS", "L$2 a b c d inductor3 w=1u s=2u d=3u nr_r=2\n.ENDS");
        assert!(differences(&ours(), &twice).is_err());
    }

    #[test]
    fn a_garbled_inductor_fails() {
        assert!(inductors(&EXTRACTED.replace("d=172.03u", "d=abc")).is_err());
        assert!(inductors(&EXTRACTED.replace("s=2u ", "")).is_err());
        assert!(inductors(&EXTRACTED.replace("nr_r=3", "nr_r=2.5")).is_err());
        assert!(inductors("+ nr_r=2\n").is_err());
    }
}
