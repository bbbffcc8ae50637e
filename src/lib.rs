pub mod agree;
pub mod block;
pub mod cf;
pub mod comparator;
pub mod design;
pub mod device;
pub mod error;
pub mod mismatch;
pub mod netlist;
pub mod ota;
pub mod range;
pub mod response;
pub mod size;
pub mod skip;
pub mod switches;
pub mod table;
pub mod tile;

use error::{Error, Result};
use std::path::Path;

// A failure leaves no half-written output, because the text goes to a temporary file first
pub fn write_atomic(path: &Path, text: &[u8]) -> Result<()> {
    if let Some(parent) = path.parent()
        && !parent.as_os_str().is_empty()
    {
        std::fs::create_dir_all(parent)
            .map_err(|error| Error(format!("{}: cannot create folder: {}", parent.display(), error)))?;
    }
    let name = path.file_name().and_then(|n| n.to_str()).unwrap_or("output");
    let temporary = path.with_file_name(format!(".{}.partial", name));
    std::fs::write(&temporary, text)
        .map_err(|error| Error(format!("{}: cannot write: {}", temporary.display(), error)))?;
    std::fs::rename(&temporary, path).map_err(|error| {
        let _ = std::fs::remove_file(&temporary);
        Error(format!("{}: cannot write: {}", path.display(), error))
    })
}

pub fn load_tables(
    directory: &Path,
    design: &design::Design,
    corners: &[design::Corner],
) -> Result<Vec<table::CornerTables>> {
    let mut all = Vec::new();
    for corner in corners {
        let tables = table::CornerTables::load(directory, &design.kit, &corner.process, corner.temp)?;
        check_width(&tables, design)?;
        all.push(tables);
    }
    Ok(all)
}

// The OTA's crossings, each from its own table set
pub fn load_crossing_tables(
    directory: &Path,
    design: &design::Design,
    corners: &[design::Corner],
) -> Result<(Vec<design::Corner>, Vec<table::CornerTables>)> {
    let mut crossings = Vec::new();
    let mut all = Vec::new();
    for (crossing, set) in design.ota_crossings() {
        if corners.iter().any(|c| c.name == crossing.name) {
            return error::fail(format!(
                "ota.crossing '{}' has the name of a sign-off corner",
                crossing.name
            ));
        }
        let tables = table::CornerTables::load_set(directory, &design.kit, &set, &crossing.process, crossing.temp)?;
        check_width(&tables, design)?;
        all.push(tables);
        crossings.push(crossing);
    }
    Ok((crossings, all))
}

fn check_width(tables: &table::CornerTables, design: &design::Design) -> Result<()> {
    for table in [&tables.nfet, &tables.pfet] {
        if (table.w_um - design.layout.finger_w_um).abs() > 1e-9 {
            return error::fail(format!(
                "{}: swept at W = {} um, but the finger cells draw {} um",
                table.path.display(),
                table.w_um,
                design.layout.finger_w_um
            ));
        }
    }
    Ok(())
}

// Both device types at each corner, fitted from the replicated mismatch run
pub fn load_pelgroms(
    directory: &Path,
    design: &design::Design,
    corners: &[design::Corner],
) -> Result<Vec<(mismatch::Pelgrom, mismatch::Pelgrom)>> {
    let (nfet, pfet) = table::kit_devices(&design.kit)?;
    let short = |device: &'static str| device.rsplit("__").next().unwrap_or(device);
    let mut all = Vec::new();
    for corner in corners {
        let fit = |device: &'static str| -> Result<mismatch::Pelgrom> {
            mismatch::fit(&mismatch::load(directory, short(device), &corner.process)?)
        };
        all.push((fit(nfet)?, fit(pfet)?));
    }
    Ok(all)
}
