use crate::error::{Error, Result, fail};
use std::path::{Path, PathBuf};

pub const AXES: [&str; 4] = ["l_um", "vsb", "vgs", "vds"];
pub const FIGURES: [&str; 9] = ["id_per_w", "gm_id", "gm_gds", "gds", "cgg", "cgs", "cgd", "ft", "vdsat"];

// Ratios whose denominator can be exactly zero at vds = 0 or id = 0
const MAY_BE_NAN: [&str; 2] = ["gm_id", "gm_gds"];

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Figure {
    IdPerW,
    GmId,
    GmGds,
    Gds,
    Cgg,
    Cgs,
    Cgd,
    Ft,
    Vdsat,
}

impl Figure {
    fn column(self) -> usize {
        self as usize
    }

    pub fn name(self) -> &'static str {
        FIGURES[self.column()]
    }
}

/// Terminal voltages of one device, as magnitudes for either polarity.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bias {
    pub l_um: f64,
    pub vsb: f64,
    pub vgs: f64,
    pub vds: f64,
}

#[derive(Debug, Clone)]
pub struct Table {
    pub path: PathBuf,
    pub device: String,
    pub corner: String,
    pub temp: f64,
    pub w_um: f64,
    pub axes: [Vec<f64>; 4],
    values: Vec<[f64; 9]>,
}

const AXIS_TOLERANCE: f64 = 1e-9;

fn parse_number(text: &str, allow_nan: bool) -> Option<f64> {
    if allow_nan && text.eq_ignore_ascii_case("nan") {
        return Some(f64::NAN);
    }
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Some(value),
        _ => None,
    }
}

impl Table {
    pub fn load(path: &Path) -> Result<Table> {
        let text = std::fs::read_to_string(path)
            .map_err(|error| Error(format!("{}: cannot read table: {}", path.display(), error)))?;
        Table::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Table> {
        let at = |line: usize, message: String| Error(format!("{}:{}: {}", path.display(), line, message));
        let mut device = None;
        let mut corner = None;
        let mut temp = None;
        let mut w_um = None;
        let mut header_seen = false;
        let mut rows: Vec<([f64; 4], [f64; 9], usize)> = Vec::new();
        let mut last_line = 0;

        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            last_line = number;
            let line = line.trim_end();
            if let Some(comment) = line.strip_prefix('#') {
                let mut words = comment.split_whitespace();
                let key = words.next().unwrap_or("");
                let value = words.next();
                match (key, value) {
                    ("device", Some(v)) => device = Some(v.to_string()),
                    ("corner", Some(v)) => corner = Some(v.to_string()),
                    ("temp", Some(v)) => {
                        temp = Some(
                            parse_number(v, false)
                                .ok_or_else(|| at(number, format!("temp '{}' is not a number", v)))?,
                        )
                    }
                    ("w_um", Some(v)) => {
                        w_um = Some(
                            parse_number(v, false)
                                .ok_or_else(|| at(number, format!("w_um '{}' is not a number", v)))?,
                        )
                    }
                    _ => {}
                }
                continue;
            }
            if line.is_empty() {
                return Err(at(number, "blank line inside the table".into()));
            }
            let fields: Vec<&str> = line.split('\t').collect();
            if !header_seen {
                let expected: Vec<&str> = AXES.iter().chain(FIGURES.iter()).copied().collect();
                if fields != expected {
                    return Err(at(number, format!("column header should be '{}'", expected.join(" "))));
                }
                header_seen = true;
                continue;
            }
            if fields.len() != 13 {
                return Err(at(number, format!("expected 13 fields, found {}", fields.len())));
            }
            let mut axis = [0.0; 4];
            for (slot, text) in axis.iter_mut().zip(&fields[..4]) {
                *slot = parse_number(text, false).ok_or_else(|| at(number, format!("'{}' is not a number", text)))?;
            }
            let mut figure = [0.0; 9];
            for (column, text) in fields[4..].iter().enumerate() {
                let allow_nan = MAY_BE_NAN.contains(&FIGURES[column]);
                figure[column] = parse_number(text, allow_nan)
                    .ok_or_else(|| at(number, format!("{} '{}' is not a finite number", FIGURES[column], text)))?;
            }
            rows.push((axis, figure, number));
        }

        if !text.is_empty() && !text.ends_with('\n') {
            return Err(at(last_line, "last line is cut off (no newline)".into()));
        }
        let missing = |what: &str| at(last_line.max(1), format!("header has no '# {}' line", what));
        let device = device.ok_or_else(|| missing("device"))?;
        let corner = corner.ok_or_else(|| missing("corner"))?;
        let temp = temp.ok_or_else(|| missing("temp"))?;
        let w_um = w_um.ok_or_else(|| missing("w_um"))?;
        if !header_seen {
            return Err(at(last_line.max(1), "no column header".into()));
        }
        if rows.is_empty() {
            return Err(at(last_line.max(1), "no data rows".into()));
        }

        // Axis values: the sorted distinct values of each column
        let mut axes: [Vec<f64>; 4] = Default::default();
        for (slot, axis) in axes.iter_mut().enumerate() {
            let mut seen: Vec<f64> = rows.iter().map(|(point, _, _)| point[slot]).collect();
            seen.sort_by(f64::total_cmp);
            for value in seen {
                if axis.last().is_none_or(|&last| value - last > AXIS_TOLERANCE) {
                    axis.push(value);
                }
            }
            if axis.len() < 2 {
                return Err(at(last_line, format!("axis {} has fewer than two values", AXES[slot])));
            }
        }

        let expected: usize = axes.iter().map(Vec::len).product();
        if rows.len() != expected {
            return Err(at(
                last_line,
                format!(
                    "table is truncated or has extra rows: {} rows for a grid of {}",
                    rows.len(),
                    expected
                ),
            ));
        }

        // Every row must sit at its own grid point, vds fastest
        let sizes: Vec<usize> = axes.iter().map(Vec::len).collect();
        let mut values = Vec::with_capacity(rows.len());
        for (position, (point, figure, number)) in rows.iter().enumerate() {
            let mut rest = position;
            for slot in (0..4).rev() {
                let index = rest % sizes[slot];
                rest /= sizes[slot];
                if (axes[slot][index] - point[slot]).abs() > AXIS_TOLERANCE {
                    return Err(at(
                        *number,
                        format!(
                            "{} = {} where the grid expects {}",
                            AXES[slot], point[slot], axes[slot][index]
                        ),
                    ));
                }
            }
            values.push(*figure);
        }

        Ok(Table {
            path: path.to_path_buf(),
            device,
            corner,
            temp,
            w_um,
            axes,
            values,
        })
    }

    fn value_at(&self, index: [usize; 4], figure: Figure) -> f64 {
        let sizes: Vec<usize> = self.axes.iter().map(Vec::len).collect();
        let flat = ((index[0] * sizes[1] + index[1]) * sizes[2] + index[2]) * sizes[3] + index[3];
        self.values[flat][figure.column()]
    }

    /// Multilinear interpolation; a point outside any axis is refused.
    pub fn lookup(&self, figure: Figure, bias: Bias) -> Result<f64> {
        let point = [bias.l_um, bias.vsb, bias.vgs, bias.vds];
        let mut lower = [0usize; 4];
        let mut fraction = [0.0f64; 4];
        for slot in 0..4 {
            let axis = &self.axes[slot];
            let (first, last) = (axis[0], axis[axis.len() - 1]);
            let value = point[slot];
            if !value.is_finite() || value < first - AXIS_TOLERANCE || value > last + AXIS_TOLERANCE {
                return fail(format!(
                    "{}: {} = {} is outside the table's range {} to {} ({} {})",
                    self.path.display(),
                    AXES[slot],
                    value,
                    first,
                    last,
                    self.device,
                    self.corner
                ));
            }
            let value = value.clamp(first, last);
            let mut index = axis.partition_point(|&v| v <= value).saturating_sub(1);
            index = index.min(axis.len() - 2);
            lower[slot] = index;
            fraction[slot] = (value - axis[index]) / (axis[index + 1] - axis[index]);
        }

        let mut sum = 0.0;
        for corner in 0..16usize {
            let mut weight = 1.0;
            let mut index = lower;
            for slot in 0..4 {
                if corner >> slot & 1 == 1 {
                    weight *= fraction[slot];
                    index[slot] += 1;
                } else {
                    weight *= 1.0 - fraction[slot];
                }
            }
            if weight == 0.0 {
                continue;
            }
            let value = self.value_at(index, figure);
            if value.is_nan() {
                return fail(format!(
                    "{}: {} is undefined near l_um = {}, vsb = {}, vgs = {}, vds = {}",
                    self.path.display(),
                    figure.name(),
                    bias.l_um,
                    bias.vsb,
                    bias.vgs,
                    bias.vds
                ));
            }
            sum += weight * value;
        }
        Ok(sum)
    }
}

/// Kits that borlet knows, with the device names that their tables describe.
pub fn kit_devices(kit: &str) -> Result<(&'static str, &'static str)> {
    match kit {
        "sky130A" => Ok(("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")),
        other => fail(format!("kit '{}' is not known to borlet (known: sky130A)", other)),
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

/// The nfet and pfet tables of one process corner.
#[derive(Debug, Clone)]
pub struct CornerTables {
    pub nfet: Table,
    pub pfet: Table,
}

impl CornerTables {
    pub fn load(directory: &Path, kit: &str, process: &str, temp: f64) -> Result<CornerTables> {
        let (nfet_device, pfet_device) = kit_devices(kit)?;
        let open = |device: &str| -> Result<Table> {
            let short = device.rsplit("__").next().unwrap_or(device);
            let path = directory.join(format!("{}_{}.tsv", short, process));
            let table = Table::load(&path)?;
            if table.device != device {
                return fail(format!(
                    "{}: describes {}, expected {}",
                    path.display(),
                    table.device,
                    device
                ));
            }
            if table.corner != process {
                return fail(format!(
                    "{}: is corner {}, expected {}",
                    path.display(),
                    table.corner,
                    process
                ));
            }
            if (table.temp - temp).abs() > 1e-6 {
                return fail(format!(
                    "{}: was swept at {} C, but the corner runs at {} C",
                    path.display(),
                    table.temp,
                    temp
                ));
            }
            Ok(table)
        };
        Ok(CornerTables {
            nfet: open(nfet_device)?,
            pfet: open(pfet_device)?,
        })
    }

    pub fn table(&self, polarity: Polarity) -> &Table {
        match polarity {
            Polarity::N => &self.nfet,
            Polarity::P => &self.pfet,
        }
    }
}
