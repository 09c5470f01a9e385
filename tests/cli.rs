use std::path::PathBuf;
use std::process::Command;

fn folder_for(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("luncoil-cli-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn draw(description: &str, into: &PathBuf) -> std::process::Output {
    let file = into.join("coil.toml");
    std::fs::write(&file, description).unwrap();
    let views = ["gds", "lef", "cells", "extracted"].map(|name| into.join(name));
    Command::new(env!("CARGO_BIN_EXE_luncoil"))
        .arg("draw")
        .arg(&file)
        .args([
            "--gds",
            views[0].to_str().unwrap(),
            "--lef",
            views[1].to_str().unwrap(),
            "--cells",
            views[2].to_str().unwrap(),
            "--extracted",
            views[3].to_str().unwrap(),
        ])
        .output()
        .unwrap()
}

fn good() -> String {
    std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/designs/coil.toml")).unwrap()
}

#[test]
fn draw_writes_four_views() {
    let into = folder_for("good");
    let output = draw(&good(), &into);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for view in [
        "gds/coil.gds",
        "lef/coil.lef",
        "cells/coil.spice",
        "extracted/coil.spice",
    ] {
        assert!(into.join(view).is_file(), "{view} missing");
    }
    std::fs::remove_dir_all(&into).unwrap();
}

/// Draws a description that must be refused, naming its key and writing nothing.
fn assert_refused(text: &str, key: &str, case: &str) {
    let into = folder_for(case);
    let output = draw(text, &into);
    assert!(!output.status.success(), "{case}: accepted");
    let said = String::from_utf8_lossy(&output.stderr);
    assert!(said.contains(key), "{case}: said {said}");
    let written: Vec<_> = std::fs::read_dir(&into)
        .unwrap()
        .map(|entry| entry.unwrap().file_name())
        .collect();
    assert_eq!(
        written,
        vec![std::ffi::OsString::from("coil.toml")],
        "{case}: wrote {written:?}"
    );
    std::fs::remove_dir_all(&into).unwrap();
}

#[test]
fn a_refused_description_writes_nothing_and_names_its_key() {
    let cases = [
        (good().replace("ihp-sg13g2", "nokit"), "tech.kit"),
        (good().replace("turns = 2", "turns = 6"), "coil.turns"),
        (good().replace("radius = 75.0", "radius = 40.0"), "coil.radius"),
        (good().replace("lead = 20.0\n", ""), "coil.lead"),
        (good().replace("lead = 20.0", "lead = 20.0\nguard = true"), "coil.guard"),
    ];
    for (index, (text, key)) in cases.iter().enumerate() {
        assert_refused(text, key, &format!("bad{index}"));
    }
}

#[test]
fn descriptions_past_the_bounds_are_refused() {
    let expected = [
        ("coil_t2w30s2r198.toml", "coil.width"),
        ("coil_t4w15s3r198p01.toml", "coil.radius"),
        ("rand_t4w21p0s3p0r241.toml", "coil.radius"),
    ];
    let folder = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/coils/refused");
    let mut files: Vec<String> = std::fs::read_dir(folder)
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    files.sort();
    let named: Vec<&str> = expected.iter().map(|(file, _)| *file).collect();
    assert_eq!(files, named, "every refused case needs its key here");

    for (file, key) in expected {
        let text = std::fs::read_to_string(format!("{folder}/{file}")).unwrap();
        assert_refused(&text, key, file);
    }
}
