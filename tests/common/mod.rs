use borlet::design::{Corner, Design, load_corners};
use borlet::size::{Sizing, size_switches};
use borlet::table::CornerTables;
use std::path::Path;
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
