use std::path::{Path, PathBuf};
use std::process::Command;

fn folder(name: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("borlet-cli-{}-{}", std::process::id(), name));
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn copy_slices(to: &Path) {
    for entry in std::fs::read_dir("tests/cases/tables").unwrap() {
        let path = entry.unwrap().path();
        if path.extension().is_some_and(|e| e == "tsv") {
            std::fs::copy(&path, to.join(path.file_name().unwrap())).unwrap();
        }
    }
}

// The crossing sets come from the full tables, since the slices hold only the sign-off corners
fn copy_slices_and_crossings(to: &Path) {
    copy_slices(to);
    for entry in std::fs::read_dir(full_tables()).unwrap() {
        let path = entry.unwrap().path();
        let name = path.file_name().unwrap().to_string_lossy().to_string();
        if ["_125c.tsv", "_m40c.tsv"].iter().any(|end| name.ends_with(end)) {
            std::fs::copy(&path, to.join(&name)).unwrap();
        }
    }
}

fn design_with(directory: &Path, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string("design/frontend.toml").unwrap();
    assert!(text.contains(from));
    let path = directory.join("frontend.toml");
    std::fs::write(&path, text.replace(from, to)).unwrap();
    path
}

// Runs `borlet size` and returns its exit success, its error text and whether it wrote anything
fn size(design: &Path, tables: &Path, out: &Path) -> (bool, String, bool) {
    let result = Command::new(env!("CARGO_BIN_EXE_borlet"))
        .args(["size", "--design"])
        .arg(design)
        .arg("--tables")
        .arg(tables)
        .arg("--out")
        .arg(out)
        .output()
        .unwrap();
    let leftovers = std::fs::read_dir(out.parent().unwrap()).unwrap().any(|e| {
        let name = e.unwrap().file_name().to_string_lossy().to_string();
        name.starts_with("sizing") || name.ends_with(".partial")
    });
    (
        result.status.success(),
        String::from_utf8_lossy(&result.stderr).to_string(),
        leftovers,
    )
}

// The OTA's search needs every length and drain voltage, which the slices leave out
fn full_tables() -> &'static Path {
    let path = Path::new("build/tables");
    assert!(
        path.join("nfet_01v8_tt.tsv").exists(),
        "build/tables is missing; run make tables"
    );
    path
}

#[test]
fn sizes_from_the_tables() {
    let out = folder("good").join("out").join("sizing.toml");
    let (ok, error, wrote) = size(Path::new("design/frontend.toml"), full_tables(), &out);
    assert!(ok && wrote, "{}", error);
}

#[test]
// The comparator is sized ahead of the OTA, whose load takes its input
fn slices_alone_cannot_size_the_comparator() {
    let directory = folder("slices");
    copy_slices_and_crossings(&directory);
    let out = directory.join("out").join("sizing.toml");
    std::fs::create_dir_all(out.parent().unwrap()).unwrap();
    let (ok, error, wrote) = size(Path::new("design/frontend.toml"), &directory, &out);
    assert!(!ok && !wrote);
    assert!(error.contains("no comparator"), "{}", error);
}

#[test]
fn a_missing_table_stops_sizing_and_writes_nothing() {
    let directory = folder("missing");
    let out = directory.join("out").join("sizing.toml");
    std::fs::create_dir_all(out.parent().unwrap()).unwrap();
    let (ok, error, wrote) = size(Path::new("design/frontend.toml"), &directory, &out);
    assert!(!ok && !wrote);
    assert!(error.contains("nfet_01v8_tt.tsv"), "{}", error);
}

#[test]
fn a_garbled_table_stops_sizing_at_its_line() {
    let directory = folder("garbled");
    copy_slices(&directory);
    let path = directory.join("pfet_01v8_ss.tsv");
    let text = std::fs::read_to_string(&path).unwrap();
    let mut lines: Vec<&str> = text.lines().collect();
    assert!(lines[15].starts_with("0.15\t0\t0.045\t0\t"), "{}", lines[15]);
    lines[15] = "0.15\t0\t0.045\tgarbled";
    std::fs::write(&path, lines.join("\n") + "\n").unwrap();
    let out = directory.join("out").join("sizing.toml");
    std::fs::create_dir_all(out.parent().unwrap()).unwrap();
    let (ok, error, wrote) = size(Path::new("design/frontend.toml"), &directory, &out);
    assert!(!ok && !wrote);
    assert!(
        error.contains("pfet_01v8_ss.tsv:16:") && error.contains("13 fields"),
        "{}",
        error
    );
}

#[test]
fn an_unknown_kit_stops_sizing() {
    let directory = folder("nokit");
    let design = design_with(&directory, "kit = \"sky130A\"", "kit = \"nokit\"");
    let out = directory.join("out").join("sizing.toml");
    std::fs::create_dir_all(out.parent().unwrap()).unwrap();
    let (ok, error, wrote) = size(&design, Path::new("tests/cases/tables"), &out);
    assert!(!ok && !wrote);
    assert!(error.contains("nokit"), "{}", error);
}

#[test]
fn a_request_outside_the_tables_stops_sizing() {
    let directory = folder("outside");
    let design = design_with(&directory, "vcm_v = 0.80", "vcm_v = 1.70");
    let text = std::fs::read_to_string(&design).unwrap();
    std::fs::write(&design, text.replace("swing_v = 0.29", "swing_v = 0.05")).unwrap();
    let tables = directory.join("tables");
    std::fs::create_dir_all(&tables).unwrap();
    copy_slices_and_crossings(&tables);
    let out = directory.join("out").join("sizing.toml");
    std::fs::create_dir_all(out.parent().unwrap()).unwrap();
    let (ok, error, wrote) = size(&design, &tables, &out);
    assert!(!ok && !wrote);
    assert!(error.contains("vgs = ") && error.contains("range"), "{}", error);
}

// Runs `borlet netlist` on a sizing file that one edit has spoilt
fn netlist_with(name: &str, from: &str, to: &str, nth: usize) -> (bool, String, bool) {
    let directory = folder(name);
    let sizing = directory.join("sizing.toml");
    let text = std::fs::read_to_string("tests/cases/sizing/frontend.toml").unwrap();
    let at = text
        .match_indices(from)
        .nth(nth)
        .unwrap_or_else(|| panic!("no '{}' number {}", from, nth))
        .0;
    std::fs::write(&sizing, format!("{}{}{}", &text[..at], to, &text[at + from.len()..])).unwrap();
    let out = directory.join("netlist");
    let result = Command::new(env!("CARGO_BIN_EXE_borlet"))
        .args(["netlist", "--sizing"])
        .arg(&sizing)
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    let wrote = out.exists() && std::fs::read_dir(&out).unwrap().next().is_some();
    (
        result.status.success(),
        String::from_utf8_lossy(&result.stderr).to_string(),
        wrote,
    )
}

#[test]
fn a_spoilt_sizing_file_writes_no_netlist() {
    for (from, to, nth, says) in [
        (
            "name = \"s3_vcm\"",
            "name = \"x\"",
            0,
            "throw x is not a throw of the switch block",
        ),
        (
            "nfet_fingers = 1",
            "nfet_fingers = 0",
            0,
            "nfet_fingers = 0 is outside [1, 1000]",
        ),
        (
            "nfet_fingers = 1",
            "nfet_fingers = 0",
            4,
            "throw s3_vcm: nfet_fingers = 0",
        ),
        (
            "finger_w_um = 1.0",
            "finger_w_um = -1.0",
            0,
            "switches.finger_w_um = -1 is outside",
        ),
        ("name = \"input\"", "name = \"x\"", 0, "groups are [\"x\""),
        (
            "fingers = 12",
            "fingers = 0",
            0,
            "ota.input: fingers = 0 is outside [1, 1000]",
        ),
        (
            "finger_w_um = 1.0",
            "finger_w_um = 0.41",
            1,
            "ota.input: finger_w_um = 0.41 is outside",
        ),
        ("gain_db = 80", "gain_db = 70", 0, "does not match gain_vv"),
        (
            "[ota.predicted.ss_cold]",
            "[ota.predicted.ss_hot]",
            0,
            "predictions are for",
        ),
    ] {
        let (ok, error, wrote) = netlist_with("spoilt", from, to, nth);
        assert!(!ok && !wrote, "{}: ok {} wrote {}", to, ok, wrote);
        assert!(
            error.contains("sizing.toml: ") && error.contains(says),
            "{}: {}",
            to,
            error
        );
        assert!(!error.contains("panicked"), "{}", error);
    }
    let (ok, error, wrote) = netlist_with("unspoilt", "nfet_fingers = 1", "nfet_fingers = 1", 0);
    assert!(ok && wrote, "{}", error);
}

#[test]
fn a_missing_mismatch_table_stops_sizing_and_writes_nothing() {
    let directory = folder("mismatch");
    let partial = directory.join("mismatch");
    std::fs::create_dir_all(&partial).unwrap();
    for entry in std::fs::read_dir("tests/cases/mismatch").unwrap() {
        let path = entry.unwrap().path();
        let name = path.file_name().unwrap().to_string_lossy().to_string();
        if name.ends_with(".tsv") && name != "mismatch_pfet_01v8_ss.tsv" {
            std::fs::copy(&path, partial.join(&name)).unwrap();
        }
    }
    let out = directory.join("out").join("sizing.toml");
    std::fs::create_dir_all(out.parent().unwrap()).unwrap();
    let result = Command::new(env!("CARGO_BIN_EXE_borlet"))
        .args(["size", "--tables"])
        .arg(full_tables())
        .arg("--mismatch")
        .arg(&partial)
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    let error = String::from_utf8_lossy(&result.stderr);
    assert!(!result.status.success());
    assert!(error.contains("mismatch_pfet_01v8_ss.tsv"), "{}", error);
    assert!(!out.exists());
}
