pub mod crossing;

use borlet::design::{Corner, Design, load_corners};
use borlet::size::{Sizing, size_switches};
use borlet::table::CornerTables;
use std::path::{Path, PathBuf};
use std::process::Output;
use std::sync::OnceLock;

pub fn design() -> Design {
    Design::load(Path::new("design/frontend.toml")).unwrap()
}

pub fn corners() -> Vec<Corner> {
    load_corners(Path::new("signoff/frontend.limits.toml")).unwrap()
}

/// Tables of the committed slices, one set a corner.
pub fn tables(corners: &[Corner]) -> Vec<CornerTables> {
    corners
        .iter()
        .map(|c| CornerTables::load(Path::new("tests/cases/tables"), "sky130A", &c.process, c.temp).unwrap())
        .collect()
}

#[allow(dead_code)]
pub fn sizing() -> Sizing {
    let corners = corners();
    size_switches(&design(), &corners, &tables(&corners)).unwrap()
}

/// A whole sizing written by borlet size from the full tables, kept in tests/cases/sizing.
#[allow(dead_code)]
pub fn frontend_sizing() -> Sizing {
    Sizing::load(Path::new("tests/cases/sizing/frontend.toml")).unwrap()
}

#[allow(dead_code)]
pub fn design_text() -> String {
    std::fs::read_to_string("design/frontend.toml").unwrap()
}

/// The full tables in build/tables for the signoff corners, loaded once for the whole test binary.
#[allow(dead_code)]
pub fn full_tables() -> &'static [CornerTables] {
    static TABLES: OnceLock<Vec<CornerTables>> = OnceLock::new();
    TABLES.get_or_init(|| {
        borlet::load_tables(Path::new("build/tables"), &design(), &corners())
            .unwrap_or_else(|error| panic!("the full tables are needed here, run make tables: {}", error))
    })
}

/// The OTA's crossings with their full table sets, loaded once for the whole test binary.
#[allow(dead_code)]
pub fn full_crossings() -> (&'static [Corner], &'static [CornerTables]) {
    static CROSSINGS: OnceLock<(Vec<Corner>, Vec<CornerTables>)> = OnceLock::new();
    let (corners, tables) = CROSSINGS.get_or_init(|| {
        borlet::load_crossing_tables(Path::new("build/tables"), &design(), &corners())
            .unwrap_or_else(|error| panic!("the full tables are needed here, run make tables: {}", error))
    });
    (corners, tables)
}

/// A fresh folder under the temporary folder, named by the test file, the process and the case.
#[allow(dead_code)]
pub fn scratch(file: &str, name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("borlet-{}-{}-{}", file, std::process::id(), name));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

#[allow(dead_code)]
pub fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

/// The command failed and its standard error says `says`.
#[allow(dead_code)]
pub fn refused(output: &Output, says: &str) {
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "accepted: {}", stdout(output));
    assert!(message.contains(says), "{}", message);
}

/// The command succeeded; its standard output.
#[allow(dead_code)]
pub fn accepted(output: &Output) -> String {
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    stdout(output)
}
