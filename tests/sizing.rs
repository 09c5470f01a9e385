mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use common::{coils, number, root, sg13g2, sizes, table};
use luncoil::coil::{self, model};
use luncoil::sizing::circuit::Coil;
use luncoil::sizing::cost::{self, Context, Row};
use luncoil::sizing::description::{self, VcoDescription};
use luncoil::sizing::worst::Sense;
use luncoil::sizing::{devices, report};

fn vco36() -> String {
    std::fs::read_to_string(root().join("designs/vco36.toml")).unwrap()
}

fn sized_file() -> PathBuf {
    root().join("designs/vco36.sized.toml")
}

/// The description with one edit, which must find its text.
fn edited(from: &str, to: &str) -> String {
    let text = vco36();
    assert!(text.contains(from), "designs/vco36.toml has no '{from}'");
    text.replacen(from, to, 1)
}

fn folder_for(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("luncoil-sizing-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn listing(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder)
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    names.sort();
    names
}

/// Reads a description from a file of its own, which must be refused for its key and leave the folder as it was.
fn assert_refused(text: &str, key: &str, case: &str) {
    let folder = folder_for(case);
    let file = folder.join("vco.toml");
    std::fs::write(&file, text).unwrap();
    let read = description::read(&file);
    let left = listing(&folder);
    std::fs::remove_dir_all(&folder).unwrap();

    match read {
        Ok(_) => panic!("{case}: accepted"),
        Err(problem) => {
            println!("{case}: {problem}");
            assert_eq!(problem.key, key, "{case}: {problem}");
            assert!(!problem.message.is_empty(), "{case}: no message");
        }
    }
    assert_eq!(left, ["vco.toml"], "{case}");
}

/// A sized text with one edit in its [coil] and [core] tables, which must find its text.
fn result_edited(text: &str, from: &str, to: &str) -> String {
    let (description, result) = text.split_at(text.find("\n[coil]\n").unwrap());
    assert!(result.contains(from), "the result has no '{from}'");
    format!("{description}{}", result.replacen(from, to, 1))
}

fn assert_accepted(text: &str, case: &str) -> VcoDescription {
    description::parse(text).unwrap_or_else(|problem| panic!("{case}: refused with {problem}"))
}

fn size(description: &Path, out: &Path, extra: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_luncoil"))
        .arg("size")
        .arg(description)
        .arg("--out")
        .arg(out)
        .args(extra)
        .output()
        .unwrap()
}

#[test]
fn the_committed_description_reads() {
    let vco = assert_accepted(&vco36(), "designs/vco36.toml");
    assert_eq!(vco.variables.len(), description::VARIABLES.len());
    assert_eq!(vco.spec.corners.len(), 5);
    assert!(vco.sized.is_none());
}

#[test]
fn an_unknown_key_is_refused() {
    let cases = [
        (
            edited("offset_khz = 600\n", "offset_khz = 600\nspare = 1\n"),
            "spec.spare",
        ),
        (
            edited("hbt = \"typ\"\n", "hbt = \"typ\"\nguard = 1\n"),
            "spec.corner[0].guard",
        ),
        (edited("seed = 1\n", "seed = 1\nworkers = 4\n"), "anneal.workers"),
        (
            edited("feed_length = 7.0\n", "feed_length = 7.0\nfeed_width = 0.5\n"),
            "start.feed_width",
        ),
        (vco36() + "\n[extra]\nvalue = 1\n", "extra"),
    ];
    for (index, (text, key)) in cases.iter().enumerate() {
        assert_refused(text, key, &format!("unknown{index}"));
    }
}

#[test]
fn a_missing_key_is_refused() {
    let cases = [
        (edited("offset_khz = 600\n", ""), "spec.offset_khz"),
        (edited("feed_length = [1.0, 100.0]\n", ""), "bounds.feed_length"),
        (edited("feed_length = 7.0\n", ""), "start.feed_length"),
        (edited("coil_rsh_tm1 = 0.021\n", ""), "spec.corner[1].coil_rsh_tm1"),
        (edited("well_reference_v = 0.15\n", ""), "fixed.well_reference_v"),
        (edited("[tech]\nkit = \"ihp-sg13g2\"\n", ""), "tech"),
    ];
    for (index, (text, key)) in cases.iter().enumerate() {
        assert_refused(text, key, &format!("missing{index}"));
    }
}

#[test]
fn a_value_just_past_its_bound_is_refused_and_one_just_inside_read() {
    let past = [
        ("radius = 120.0\n", "radius = 198.01\n", "start.radius"),
        ("radius = 120.0\n", "radius = 59.99\n", "start.radius"),
        ("turns = 3\n", "turns = 6\n", "start.turns"),
        ("clamp_ua = 117.0\n", "clamp_ua = 200.1\n", "start.clamp_ua"),
        ("set_swing_v = 0.75\n", "set_swing_v = 0.649\n", "start.set_swing_v"),
        ("radius = [60.0, 198.0]", "radius = [60.0, 198.01]", "bounds.radius"),
        ("width = [4.0, 29.99]", "width = [4.0, 30.0]", "bounds.width"),
        ("spacing = [2.0, 12.0]", "spacing = [1.99, 12.0]", "bounds.spacing"),
        ("coil_lead = 20.0", "coil_lead = 4.99", "fixed.coil_lead"),
        ("coil_lead = 20.0", "coil_lead = 200.01", "fixed.coil_lead"),
        ("frequency_ghz = 3.6", "frequency_ghz = 0.0", "spec.frequency_ghz"),
        ("tuning_min_v = 0.2", "tuning_min_v = 1.0", "spec.tuning_min_v"),
    ];
    for (index, (from, to, key)) in past.iter().enumerate() {
        assert_refused(&edited(from, to), key, &format!("past{index}"));
    }

    let inside = [
        ("radius = 120.0\n", "radius = 198.0\n"),
        ("radius = 120.0\n", "radius = 197.99\n"),
        ("radius = 120.0\n", "radius = 60.01\n"),
        ("turns = 3\n", "turns = 5\n"),
        ("clamp_ua = 117.0\n", "clamp_ua = 200.0\n"),
        ("set_swing_v = 0.75\n", "set_swing_v = 0.65\n"),
        ("radius = [60.0, 198.0]", "radius = [60.0, 197.99]"),
        ("spacing = [2.0, 12.0]", "spacing = [2.01, 12.0]"),
        ("coil_lead = 20.0", "coil_lead = 5.0"),
        ("coil_lead = 20.0", "coil_lead = 200.0"),
        ("frequency_ghz = 3.6", "frequency_ghz = 0.001"),
        ("tuning_min_v = 0.2", "tuning_min_v = 0.99"),
    ];
    for (from, to) in inside {
        assert_accepted(&edited(from, to), to);
    }
}

#[test]
fn a_sized_value_just_past_its_bound_is_refused() {
    let vco = assert_accepted(&vco36(), "designs/vco36.toml");
    let sized = |index: usize, value: f64| {
        let mut values = vco.start.clone();
        values[index] = value;
        description::sized_text(&vco, &vco36(), "luncoil size", &values, "coil_probe")
    };
    let clamp = description::VARIABLES
        .iter()
        .position(|(name, _)| *name == "clamp_ua")
        .unwrap();
    assert_refused(&sized(0, 198.01), "coil.radius", "sized_radius");
    assert_refused(&sized(clamp, 200.1), "core.clamp_ua", "sized_clamp");
    assert_accepted(&sized(0, 198.0), "sized radius 198.0");
    assert_accepted(&sized(clamp, 200.0), "sized clamp 200.0");

    let text = sized(0, 120.0);
    assert_refused(
        &result_edited(&text, "lead = 20.00", "lead = 20.01"),
        "coil.lead",
        "sized_lead",
    );
    assert_refused(
        &result_edited(&text, "\n[core]\n", "\n[kernel]\n"),
        "core",
        "sized_core",
    );
}

#[test]
fn a_sized_value_off_its_step_is_refused() {
    let vco = assert_accepted(&vco36(), "designs/vco36.toml");
    let text = description::sized_text(&vco, &vco36(), "luncoil size", &vco.start, "coil_probe");
    assert_refused(
        &result_edited(&text, "turns = 3\n", "turns = 3.5\n"),
        "coil.turns",
        "sized_turns",
    );
    assert_refused(
        &result_edited(&text, "varactor_fingers = 10\n", "varactor_fingers = 10.5\n"),
        "core.varactor_fingers",
        "sized_fingers",
    );
}

#[test]
fn a_sized_coil_without_room_for_its_turns_is_refused() {
    let vco = assert_accepted(&vco36(), "designs/vco36.toml");
    let mut values = vco.start.clone();
    let text = description::sized_text(&vco, &vco36(), "luncoil size", &values, "coil_probe");
    assert_accepted(&text, "sized radius 120.0 with 3 turns");
    values[0] = 60.0;
    let text = description::sized_text(&vco, &vco36(), "luncoil size", &values, "coil_probe");
    assert_refused(&text, "coil.radius", "sized_room");
}

#[test]
fn an_unknown_kit_is_refused() {
    assert_refused(&edited("kit = \"ihp-sg13g2\"", "kit = \"nokit\""), "tech.kit", "nokit");
    let problem = description::parse(&edited("ihp-sg13g2", "nokit")).unwrap_err();
    assert!(problem.message.contains("nokit"), "{problem}");
}

#[test]
fn garbled_toml_is_refused() {
    let cases = [
        edited("[spec]\n", "[spec\n"),
        edited("radius = [60.0, 198.0]", "radius = [60.0, 198.0"),
        edited("seed = 1\n", "seed = 1\nseed = 2\n"),
        vco36() + "\n= 4\n",
    ];
    for (index, text) in cases.iter().enumerate() {
        assert_refused(text, "file", &format!("garbled{index}"));
        let problem = description::parse(text).unwrap_err();
        assert!(problem.message.starts_with("not TOML"), "{problem}");
    }
}

#[test]
fn luncoil_size_refuses_a_description_and_writes_nothing() {
    let cases = [
        (
            "unknown",
            edited("offset_khz = 600\n", "offset_khz = 600\nspare = 1\n"),
            "spec.spare",
        ),
        ("bound", edited("radius = 120.0\n", "radius = 198.01\n"), "start.radius"),
        ("kit", edited("kit = \"ihp-sg13g2\"", "kit = \"nokit\""), "tech.kit"),
    ];
    for (case, text, key) in cases {
        let folder = folder_for(&format!("cli-{case}"));
        let file = folder.join("vco.toml");
        let out = folder.join("sized").join("vco.sized.toml");
        std::fs::write(&file, &text).unwrap();
        let output = size(&file, &out, &["--evaluations", "20"]);
        let said = String::from_utf8_lossy(&output.stderr);
        println!("{case}: {said}");
        assert!(!output.status.success(), "{case}: accepted");
        assert!(said.contains(key), "{case}: said {said}");
        assert!(!out.exists(), "{case}: wrote {}", out.display());
        assert_eq!(listing(&folder), ["vco.toml"], "{case}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}

fn locked_limits() -> toml::Table {
    std::fs::read_to_string(root().join("signoff/vco.limits.toml"))
        .unwrap()
        .parse()
        .unwrap()
}

fn locked_row<'a>(limits: &'a toml::Table, name: &str) -> &'a toml::Table {
    limits["spec"]
        .as_array()
        .unwrap()
        .iter()
        .filter_map(toml::Value::as_table)
        .find(|row| row["name"].as_str() == Some(name))
        .unwrap_or_else(|| panic!("signoff/vco.limits.toml has no row {name}"))
}

fn value(item: &toml::Value) -> f64 {
    item.as_float()
        .or_else(|| item.as_integer().map(|whole| whole as f64))
        .unwrap_or_else(|| panic!("{item} is not a number"))
}

/// The two numbers of a comment's "LABEL A UNIT to B UNIT".
fn comment_range(text: &str, label: &str, unit: &str) -> (f64, f64) {
    let line = text
        .lines()
        .filter(|line| line.starts_with('#'))
        .find(|line| line.contains(label))
        .unwrap_or_else(|| panic!("no comment gives the {label} range"));
    let words: Vec<&str> = line[line.find(label).unwrap() + label.len()..]
        .split_whitespace()
        .collect();
    assert!(
        words.len() >= 5 && words[1] == unit && words[2] == "to" && words[4].starts_with(unit),
        "{line}"
    );
    (number(words[0]), number(words[3]))
}

#[test]
fn the_specification_repeats_the_locked_limits() {
    let vco = assert_accepted(&vco36(), "designs/vco36.toml");
    let spec = &vco.spec;
    let text = std::fs::read_to_string(root().join("signoff/vco.limits.toml")).unwrap();
    let limits = locked_limits();
    let row = |name: &str, sense: &str| value(&locked_row(&limits, name)[sense]);

    let mut differences = Vec::new();
    let mut compared = 0;
    let mut compare = |what: &str, ours: f64, locked: f64| {
        compared += 1;
        if (ours - locked).abs() > 1e-9 * locked.abs().max(1.0) {
            differences.push(format!("{what}: the description gives {ours}, the limits {locked}"));
        }
    };

    // rows
    let (band_low, band_high) = spec.band();
    compare("band low edge against tune_low max", band_low, row("tune_low", "max"));
    compare(
        "band high edge against tune_high min",
        band_high,
        row("tune_high", "min"),
    );
    compare("current_max_ma", spec.current_max_ma, row("core_current", "max"));
    compare("swing_min_v", spec.swing_min_v, row("swing", "min"));
    compare(
        "swing_min_v against mismatch_swing",
        spec.swing_min_v,
        row("mismatch_swing", "min"),
    );
    compare("vce_max_v", spec.vce_max_v, row("vce_peak", "max"));
    compare(
        "supply_max_v against the vdd of vce_peak",
        spec.supply_max_v,
        value(&locked_row(&limits, "vce_peak")["at"]["vdd"]),
    );
    compare("startup_max_ns", spec.startup_max_ns, row("startup", "max"));
    compare(
        "startup_max_ns against mismatch_startup",
        spec.startup_max_ns,
        row("mismatch_startup", "max"),
    );
    compare(
        "pushing_max_mhz_per_v",
        spec.pushing_max_mhz_per_v,
        row("pushing", "max"),
    );
    compare("phase_noise_dbc_hz", spec.phase_noise_dbc_hz, row("phase_noise", "max"));
    let figure = locked_row(&limits, "phase_noise")["figure"].as_str().unwrap();
    let offset = figure
        .strip_prefix("noise.pn_")
        .and_then(|rest| rest.split_once("k_"))
        .map(|(khz, _)| number(khz))
        .unwrap_or_else(|| panic!("no offset in the figure {figure}"));
    compare("offset_khz against the phase noise figure", spec.offset_khz, offset);

    // ranges of the header
    let (tuning_low, tuning_high) = comment_range(&text, "tuning voltage", "V");
    compare("tuning_min_v", spec.tuning_min_v, tuning_low);
    compare("tuning_max_v", spec.tuning_max_v, tuning_high);
    let (supply_low, supply_high) = comment_range(&text, "Supply", "V");
    compare("supply_max_v", spec.supply_max_v, supply_high);
    let least = |values: Vec<f64>| values.into_iter().fold(f64::INFINITY, f64::min);
    let greatest = |values: Vec<f64>| values.into_iter().fold(f64::NEG_INFINITY, f64::max);
    compare(
        "least corner vdd",
        least(spec.corners.iter().map(|corner| corner.vdd).collect()),
        supply_low,
    );
    let (cold, hot) = comment_range(&text, "temperature", "C");
    compare(
        "least corner temp",
        least(spec.corners.iter().map(|corner| corner.temp).collect()),
        cold,
    );
    compare(
        "greatest corner temp",
        greatest(spec.corners.iter().map(|corner| corner.temp).collect()),
        hot,
    );

    // corners, in order
    let locked: Vec<&toml::Table> = limits["corner"]
        .as_array()
        .unwrap()
        .iter()
        .map(|corner| corner.as_table().unwrap())
        .collect();
    compare("corner count", spec.corners.len() as f64, locked.len() as f64);
    let typical = locked
        .iter()
        .find(|corner| corner["name"].as_str() == Some("tt"))
        .unwrap();
    compare("supply_v against the vdd of tt", spec.supply_v, value(&typical["vdd"]));
    let mut names = Vec::new();
    for (ours, theirs) in spec.corners.iter().zip(&locked) {
        let name = &ours.name;
        for (key, mine) in [
            ("name", &ours.name),
            ("process", &ours.process),
            ("res", &ours.res),
            ("cap", &ours.cap),
            ("hbt", &ours.hbt),
        ] {
            if theirs[key].as_str() != Some(mine.as_str()) {
                names.push(format!(
                    "corner {name} {key}: the description gives {mine}, the limits {}",
                    theirs[key]
                ));
            }
        }
        compare(&format!("corner {name} vdd"), ours.vdd, value(&theirs["vdd"]));
        compare(&format!("corner {name} temp"), ours.temp, value(&theirs["temp"]));
        compare(
            &format!("corner {name} coil_rsh_tm2"),
            ours.coil_rsh_tm2,
            value(&theirs["params"]["coil_rsh_tm2"]),
        );
        compare(
            &format!("corner {name} coil_rsh_tm1"),
            ours.coil_rsh_tm1,
            value(&theirs["params"]["coil_rsh_tm1"]),
        );
    }
    if limits["kit"].as_str() != Some(vco.kit.as_str()) {
        names.push(format!(
            "kit: the description gives {}, the limits {}",
            vco.kit, limits["kit"]
        ));
    }

    differences.extend(names);
    println!("{compared} numbers compared, {} differences", differences.len());
    for difference in &differences {
        println!("{difference}");
    }
    assert!(differences.is_empty(), "{} differences", differences.len());
}

#[test]
fn every_locked_binding_row_is_predicted_at_its_limit() {
    let vco = assert_accepted(&vco36(), "designs/vco36.toml");
    let tables = devices::committed().unwrap();
    let context = Context::new(&vco, &tables).unwrap();
    let prediction = cost::predict(&context, &vco.start).expect("the start builds");
    let limits = locked_limits();
    let mut checked = 0;
    for locked in limits["spec"]
        .as_array()
        .unwrap()
        .iter()
        .filter_map(toml::Value::as_table)
    {
        let name = locked["name"].as_str().unwrap();
        let stretch = locked.get("stretch").and_then(toml::Value::as_bool).unwrap_or(false);
        if stretch || locked["figure"].as_str().unwrap().starts_with("coil.") {
            continue;
        }
        let row = prediction
            .rows
            .iter()
            .find(|row| row.name == name)
            .unwrap_or_else(|| panic!("{name} is not predicted"));
        let (sense, limit) = match (locked.get("max"), locked.get("min")) {
            (Some(max), None) => (Sense::Greatest, value(max)),
            (None, Some(min)) => (Sense::Least, value(min)),
            _ => panic!("{name} has no single limit"),
        };
        println!(
            "{name}: locked {limit}, predicted against {} ({:?})",
            row.limit, row.sense
        );
        assert!(row.binding, "{name} is not binding");
        assert_eq!(row.sense, sense, "{name}");
        assert!(
            (row.limit - limit).abs() <= 1e-9 * limit.abs().max(1.0),
            "{name}: {} against {limit}",
            row.limit
        );
        checked += 1;
    }
    assert_eq!(checked, 10);
}

#[test]
fn a_sized_text_reads_back_to_its_values() {
    let vco = assert_accepted(&vco36(), "designs/vco36.toml");

    // a point on every variable's grid near the start, off its round numbers
    let values: Vec<f64> = vco
        .variables
        .iter()
        .zip(&vco.start)
        .map(|(variable, start)| {
            let steps = if variable.step < 1.0 { 37.0 } else { -1.0 };
            let moved = start + steps * variable.step;
            if (variable.min..=variable.max).contains(&moved) {
                moved
            } else {
                start - steps * variable.step
            }
        })
        .collect();
    let text = description::sized_text(&vco, &vco36(), "luncoil size probe", &values, "coil_probe");
    let back = assert_accepted(&text, "sized text");
    let read = back.sized.clone().expect("the sized text has no values");
    assert_eq!(back.coil_name.as_deref(), Some("coil_probe"));
    for ((variable, wrote), read) in vco.variables.iter().zip(&values).zip(&read) {
        println!("{:24} wrote {wrote} read {read}", variable.name);
        assert!(
            (wrote - read).abs() <= 1e-6 * variable.step,
            "{}: wrote {wrote}, read {read}",
            variable.name
        );
    }
    let drawn = |vco: &VcoDescription, values: &[f64]| {
        let drawing = coil::draw(&vco.coil(values, "coil_probe"), sg13g2()).unwrap();
        model::Sizes::from(drawing.deck)
    };
    assert_eq!(drawn(&back, &read), drawn(&vco, &values));
    assert_eq!(back.coil(&read, "coil_probe").lead, vco.fixed.coil_lead);

    // the rest of the description is unchanged, and a second writing gives the same text
    assert_eq!(back.spec, vco.spec);
    assert_eq!(back.variables, vco.variables);
    assert_eq!(back.start, vco.start);
    assert_eq!(back.fixed, vco.fixed);
    assert_eq!(back.model, vco.model);
    assert_eq!(back.weights, vco.weights);
    assert_eq!(back.schedule, vco.schedule);
    let again = description::sized_text(&back, &text, "luncoil size probe", &read, "coil_probe");
    assert_eq!(again, text);
}

#[test]
fn the_committed_sized_file_is_written_from_the_current_description() {
    let text = std::fs::read_to_string(sized_file()).expect("designs/vco36.sized.toml is committed");
    let sized = assert_accepted(&text, "designs/vco36.sized.toml");
    let values = sized
        .sized
        .clone()
        .expect("designs/vco36.sized.toml has no [coil] and [core]");
    let command = text
        .lines()
        .next()
        .and_then(|line| line.strip_prefix("# generated by "))
        .expect("designs/vco36.sized.toml names its command");
    let vco = assert_accepted(&vco36(), "designs/vco36.toml");
    let name = sized.coil_name.clone().unwrap();
    let rewritten = description::sized_text(&vco, &vco36(), command, &values, &name);
    assert_eq!(name, "coil_vco36");
    assert!(
        rewritten == text,
        "designs/vco36.sized.toml is not the sizing of designs/vco36.toml as it stands; size it again"
    );
}

#[test]
fn the_committed_sized_design_meets_every_binding_row() {
    let vco = description::read(&sized_file()).unwrap_or_else(|problem| panic!("{problem}"));
    let values = vco
        .sized
        .clone()
        .expect("designs/vco36.sized.toml has no [coil] and [core]");
    let tables = devices::committed().unwrap();
    let context = Context::new(&vco, &tables).unwrap();
    let prediction = cost::predict(&context, &values).expect("the sized design builds");
    println!("{}", report::rows(&prediction));

    let binding: Vec<&Row> = prediction.rows.iter().filter(|row| row.binding).collect();
    assert!(binding.len() >= 10, "only {} binding rows", binding.len());
    let missed: Vec<String> = binding
        .iter()
        .filter(|row| !row.meets_limit())
        .map(|row| format!("{} {:?} against {}", row.name, row.worst(), row.limit))
        .collect();
    assert!(missed.is_empty(), "missed: {missed:?}");
}

#[test]
fn luncoil_size_gives_the_same_file_for_the_same_seed_on_any_workers() {
    let folder = folder_for("repeat");
    let file = folder.join("vco36.toml");
    std::fs::write(&file, vco36()).unwrap();
    let runs = [("first", "1"), ("again", "1"), ("pair", "2")];
    let mut texts = Vec::new();
    for (name, workers) in runs {
        let out = folder.join(format!("{name}.toml"));
        let output = size(&file, &out, &["--evaluations", "300", "--workers", workers]);
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        texts.push(std::fs::read(&out).unwrap());
    }
    assert_eq!(texts[0], texts[1], "two runs on 1 worker differ");
    assert_eq!(texts[0], texts[2], "1 and 2 workers differ");

    // another seed must move the result, or the seed is not read
    let other = folder.join("seed").join("vco36.toml");
    std::fs::create_dir_all(other.parent().unwrap()).unwrap();
    std::fs::write(&other, edited("seed = 1\n", "seed = 2\n")).unwrap();
    let out = folder.join("seed.toml");
    let output = size(&other, &out, &["--evaluations", "300", "--workers", "2"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let result = |text: &[u8]| {
        let text = String::from_utf8(text.to_vec()).unwrap();
        text[text.find("\n[coil]\n").unwrap()..].to_string()
    };
    let seeded = std::fs::read(&out).unwrap();
    println!("seed 1:{}\nseed 2:{}", result(&texts[0]), result(&seeded));
    assert_ne!(result(&texts[0]), result(&seeded), "seeds 1 and 2 size alike");
    std::fs::remove_dir_all(&folder).unwrap();
}

fn row(sense: Sense, limit: f64, target: f64, figures: &[(&str, f64)]) -> Row {
    Row {
        name: "probe",
        unit: "",
        sense,
        limit,
        target,
        binding: true,
        figures: figures.iter().map(|(name, value)| (name.to_string(), *value)).collect(),
    }
}

fn close(what: &str, got: f64, want: f64) {
    assert!((got - want).abs() <= 1e-9 * want.abs(), "{what}: {got} against {want}");
}

#[test]
fn a_figure_just_past_the_limit_misses_and_just_inside_meets() {
    // a greatest value: vce_peak
    let vce = |figure: f64| row(Sense::Greatest, 1.5, 1.455, &[("tt", figure)]);
    assert!(!vce(1.5 + 1e-9).meets_limit());
    assert!(vce(1.5).meets_limit());
    assert!(vce(1.5 - 1e-9).meets_limit());
    assert!(vce(1.455 + 1e-9).miss() > 0.0);
    assert_eq!(vce(1.455).miss(), 0.0);
    assert_eq!(vce(1.455 - 1e-9).miss(), 0.0);
    close("vce miss", vce(1.6).miss(), (1.6 - 1.455) / 1.5);

    // a least value: swing
    let swing = |figure: f64| row(Sense::Least, 0.6, 0.63, &[("tt", figure)]);
    assert!(!swing(0.6 - 1e-9).meets_limit());
    assert!(swing(0.6).meets_limit());
    assert!(swing(0.6 + 1e-9).meets_limit());
    assert!(swing(0.63 - 1e-9).miss() > 0.0);
    assert_eq!(swing(0.63 + 1e-9).miss(), 0.0);
    close("swing miss", swing(0.5).miss(), (0.63 - 0.5) / 0.63);

    // a least value of zero: tune_overlap
    let overlap = |figure: f64| row(Sense::Least, 0.0, 20.0, &[("tt", figure)]);
    assert!(!overlap(-1e-9).meets_limit());
    assert!(overlap(0.0).meets_limit());
    close("overlap miss", overlap(10.0).miss(), 0.5);

    // a failed measure and no corners
    assert!(!vce(f64::NAN).meets_limit());
    assert_eq!(vce(f64::NAN).miss(), f64::INFINITY);
    assert!(!swing(f64::INFINITY).meets_limit());
    let empty = row(Sense::Greatest, 1.5, 1.455, &[]);
    assert!(!empty.meets_limit());
    assert_eq!(empty.miss(), f64::INFINITY);
}

#[test]
fn the_worst_corner_judges_the_row_in_either_order() {
    let cases = [
        (
            Sense::Greatest,
            1.5,
            1.455,
            [("tt", 1.4), ("slow_hot", 1.6)],
            "slow_hot",
            false,
        ),
        (
            Sense::Greatest,
            1.5,
            1.455,
            [("tt", 1.4), ("fast_cold", 1.49)],
            "fast_cold",
            true,
        ),
        (
            Sense::Least,
            0.6,
            0.63,
            [("tt", 0.7), ("slow_hot", 0.59)],
            "slow_hot",
            false,
        ),
        (
            Sense::Least,
            0.6,
            0.63,
            [("tt", 0.7), ("slow_cold", 0.61)],
            "slow_cold",
            true,
        ),
    ];
    for (sense, limit, target, figures, worst, meets) in cases {
        let expected = figures.iter().find(|(name, _)| *name == worst).unwrap().1;
        let past: f64 = match sense {
            Sense::Greatest => expected - target,
            Sense::Least => target - expected,
        };
        let miss = past.max(0.0) / f64::max(limit, target);
        for order in [[0, 1], [1, 0]] {
            let given = [figures[order[0]], figures[order[1]]];
            let probe = row(sense, limit, target, &given);
            assert_eq!(probe.worst(), Some((worst.to_string(), expected)), "{given:?}");
            assert_eq!(probe.meets_limit(), meets, "{given:?}");
            close(&format!("miss of {given:?}"), probe.miss(), miss);
        }
    }
}

#[test]
fn the_sizing_coil_carries_the_corrected_model_inductance_within_3_percent_of_the_filament_sums() {
    let tech = sg13g2();
    let vco = assert_accepted(&vco36(), "designs/vco36.toml");
    let sums = table("filament_sums.csv", "coil,w_um,s_um,d_um,nr_r,l_total_nh,l1_nh,l2_nh,k");
    let drawn = coils();
    assert_eq!(sums.len(), drawn.len());

    // each test coil as the sizing builds it from its variables
    let mut misses = Vec::new();
    for (fields, (_, described, _)) in sums.iter().zip(&drawn) {
        assert_eq!(fields[0], described.name);
        let mut values = vco.start.clone();
        values[..4].copy_from_slice(&[
            described.radius,
            described.turns as f64,
            described.width,
            described.spacing,
        ]);
        let drawing = coil::draw(&vco.coil(&values, &described.name), tech).unwrap();
        let deck_sizes = model::Sizes::from(drawing.deck);
        assert_eq!(deck_sizes, sizes(fields), "{}", described.name);

        let carried = Coil::new(deck_sizes, tech).low_frequency.total;
        let corrected = model::correction(deck_sizes) * model::path_sum(deck_sizes, tech);
        let filaments = number(&fields[5]) * 1e-9;
        let error = 100.0 * (carried / filaments - 1.0);
        println!(
            "{:24} carried {:.4} nH, corrected model {:.4} nH, filament sum {:.4} nH, error {error:+.2} %",
            described.name,
            carried * 1e9,
            corrected * 1e9,
            filaments * 1e9
        );
        assert!(
            (carried - corrected).abs() <= 1e-12 * corrected,
            "{}: carried {carried:e}, corrected {corrected:e}",
            described.name
        );
        if error.abs() > 3.0 {
            misses.push(described.name.clone());
        }
    }
    assert!(misses.is_empty(), "outside 3 %: {misses:?}");

    // and what the prediction reports for the start
    let tables = devices::committed().unwrap();
    let context = Context::new(&vco, &tables).unwrap();
    let prediction = cost::predict(&context, &vco.start).unwrap();
    let drawing = coil::draw(&vco.coil(&vco.start, "start"), tech).unwrap();
    let corrected = model::inductance(model::Sizes::from(drawing.deck), tech).total * 1e9;
    assert!(
        (prediction.inductance_nh - corrected).abs() <= 1e-9 * corrected,
        "predicted {} nH, model {corrected} nH",
        prediction.inductance_nh
    );
}

const DEVICE_FILES: [&str; 5] = [
    "npn13G2.csv",
    "sg13_lv_nmos.csv",
    "sg13_lv_pmos.csv",
    "cap_cmim.csv",
    "rppd.csv",
];

fn device_texts() -> [String; 5] {
    DEVICE_FILES.map(|file| std::fs::read_to_string(root().join("models/devices").join(file)).unwrap())
}

fn parsed(texts: &[String; 5]) -> Result<Vec<devices::Corner>, String> {
    devices::parse(texts.each_ref().map(String::as_str))
}

fn assert_tables_refused(texts: &[String; 5], says: &str, case: &str) {
    match parsed(texts) {
        Ok(_) => panic!("{case}: the tables read"),
        Err(problem) => {
            println!("{case}: {problem}");
            assert!(problem.contains(says), "{case}: said {problem}");
        }
    }
}

/// A table without the lines that start with a prefix.
fn without(text: &str, prefix: &str) -> String {
    let kept: Vec<&str> = text.lines().filter(|line| !line.starts_with(prefix)).collect();
    assert!(kept.len() < text.lines().count(), "no line starts with {prefix}");
    kept.join("\n") + "\n"
}

#[test]
fn the_committed_device_tables_cover_the_description() {
    let corners = parsed(&device_texts()).unwrap();
    let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
    let vco = assert_accepted(&vco36(), "designs/vco36.toml");
    let wanted: Vec<&str> = vco.spec.corners.iter().map(|corner| corner.name.as_str()).collect();
    assert_eq!(names, wanted);
}

#[test]
fn a_missing_device_table_fails() {
    for (index, file) in DEVICE_FILES.iter().enumerate() {
        let mut texts = device_texts();
        texts[index] = String::new();
        assert_tables_refused(&texts, file, &format!("empty {file}"));

        let mut texts = device_texts();
        let header: Vec<&str> = texts[index].lines().take(2).collect();
        texts[index] = header.join("\n") + "\n";
        assert_tables_refused(&texts, &format!("{file}: no rows"), &format!("header only {file}"));
    }
}

#[test]
fn a_garbled_device_table_fails() {
    // a field that is not a number, on file line 10
    let mut texts = device_texts();
    let mut lines: Vec<String> = texts[0].lines().map(str::to_string).collect();
    lines[9] = lines[9].replacen(",0.", ",x.", 1);
    texts[0] = lines.join("\n") + "\n";
    assert_tables_refused(&texts, "npn13G2.csv line 10: 'x.", "letter");

    // a short row
    let mut texts = device_texts();
    let mut lines: Vec<String> = texts[4].lines().map(str::to_string).collect();
    let cut = lines[5].rfind(',').unwrap();
    lines[5].truncate(cut);
    texts[4] = lines.join("\n") + "\n";
    assert_tables_refused(&texts, "rppd.csv line 6: 4 fields, not 5", "short row");

    // the wrong header
    let mut texts = device_texts();
    texts[3] = texts[3].replace("c_lf,c_rf", "c_rf,c_lf");
    assert_tables_refused(&texts, "cap_cmim.csv: the header", "header");

    // a corner that one table lacks
    let mut texts = device_texts();
    texts[3] = without(&texts[3], "slow_hot,");
    assert_tables_refused(&texts, "cap_cmim.csv: no rows for the corner slow_hot", "corner");

    // a bias point dropped from the grid, and one given twice
    let mut texts = device_texts();
    let line = texts[1].lines().nth(7).unwrap().to_string();
    texts[1] = texts[1].replacen(&format!("{line}\n"), "", 1);
    assert_tables_refused(&texts, "missing from the grid", "dropped");
    let mut texts = device_texts();
    texts[0] = texts[0].clone() + texts[0].lines().nth(5).unwrap() + "\n";
    assert_tables_refused(&texts, "given twice", "twice");
    let mut texts = device_texts();
    texts[2] = texts[2].clone() + texts[2].lines().nth(5).unwrap() + "\n";
    assert_tables_refused(&texts, "not distinct", "varactor twice");
}

#[test]
fn device_tables_short_of_the_description_are_refused() {
    let vco = assert_accepted(&vco36(), "designs/vco36.toml");
    let texts = device_texts().map(|text| without(&text, "slow_hot,"));
    let tables = parsed(&texts).unwrap();
    match Context::new(&vco, &tables) {
        Ok(_) => panic!("tables without slow_hot accepted"),
        Err(problem) => assert!(problem.contains("no corner slow_hot"), "{problem}"),
    }

    let tables = devices::committed().unwrap();
    let cases = [
        ("tail_length = 0.25", "tail_length = 0.3", "fixed.tail_length"),
        (
            "varactor_length = 0.5",
            "varactor_length = 0.6",
            "fixed.varactor_length",
        ),
        ("feed_width = 0.5", "feed_width = 0.7", "fixed.feed_width"),
        (
            "pair_emitters = [1, 8]",
            "pair_emitters = [1, 9]",
            "bounds.pair_emitters",
        ),
    ];
    for (from, to, key) in cases {
        let vco = assert_accepted(&edited(from, to), to);
        match Context::new(&vco, &tables) {
            Ok(_) => panic!("{to}: accepted"),
            Err(problem) => assert!(problem.starts_with(key), "{to}: said {problem}"),
        }
    }
}
