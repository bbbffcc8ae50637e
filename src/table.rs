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

// Magnitudes for either polarity, as in the tables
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

// HEADER
#[derive(Default)]
struct Header {
    device: Option<String>,
    corner: Option<String>,
    temp: Option<f64>,
    w_um: Option<f64>,
    axes: [Option<Vec<f64>>; 4],
    rows: Option<(usize, usize)>, // count and its line
}

fn parse_axis(name: &str, words: &[&str]) -> std::result::Result<Vec<f64>, String> {
    let mut axis: Vec<f64> = Vec::with_capacity(words.len());
    for word in words {
        let value =
            parse_number(word, false).ok_or_else(|| format!("{} axis value '{}' is not a number", name, word))?;
        if let Some(&last) = axis.last()
            && value <= last + AXIS_TOLERANCE
        {
            return Err(format!(
                "{} axis is not strictly increasing: {} follows {}",
                name, word, last
            ));
        }
        axis.push(value);
    }
    if axis.len() < 2 {
        return Err(format!(
            "{} axis has {} values, it needs at least two",
            name,
            axis.len()
        ));
    }
    Ok(axis)
}

impl Header {
    // Comments with other keys, such as the title line, are passed over.
    fn read(&mut self, comment: &str, line: usize) -> std::result::Result<(), String> {
        let words: Vec<&str> = comment.split_whitespace().collect();
        let Some((&key, values)) = words.split_first() else {
            return Ok(());
        };
        let known = ["device", "corner", "temp", "w_um", "rows"].contains(&key) || AXES.contains(&key);
        if !known {
            return Ok(());
        }
        let single = || match values {
            [value] => Ok(*value),
            _ => Err(format!(
                "'# {}' line should hold one value, it holds {}",
                key,
                values.len()
            )),
        };
        let number = || {
            let text = single()?;
            parse_number(text, false).ok_or_else(|| format!("{} '{}' is not a number", key, text))
        };
        let taken = match key {
            "device" => self.device.replace(single()?.to_string()).is_some(),
            "corner" => self.corner.replace(single()?.to_string()).is_some(),
            "temp" => self.temp.replace(number()?).is_some(),
            "w_um" => self.w_um.replace(number()?).is_some(),
            "rows" => {
                let text = single()?;
                let count = text
                    .parse::<usize>()
                    .map_err(|_| format!("rows '{}' is not a whole number", text))?;
                self.rows.replace((count, line)).is_some()
            }
            _ => {
                let slot = AXES.iter().position(|&name| name == key).unwrap_or_default();
                self.axes[slot].replace(parse_axis(key, values)?).is_some()
            }
        };
        if taken {
            return Err(format!("second '# {}' line", key));
        }
        Ok(())
    }

    fn missing(&self) -> Option<&'static str> {
        let present = [
            ("device", self.device.is_some()),
            ("corner", self.corner.is_some()),
            ("temp", self.temp.is_some()),
            ("w_um", self.w_um.is_some()),
            ("l_um", self.axes[0].is_some()),
            ("vsb", self.axes[1].is_some()),
            ("vgs", self.axes[2].is_some()),
            ("vds", self.axes[3].is_some()),
            ("rows", self.rows.is_some()),
        ];
        present.iter().find(|(_, found)| !found).map(|(name, _)| *name)
    }
}

// GRID
// Row position to grid point, vds fastest
fn grid_point(axes: &[Vec<f64>; 4], position: usize) -> [f64; 4] {
    let mut point = [0.0; 4];
    let mut rest = position;
    for slot in (0..4).rev() {
        point[slot] = axes[slot][rest % axes[slot].len()];
        rest /= axes[slot].len();
    }
    point
}

fn describe(point: &[f64; 4]) -> String {
    let parts: Vec<String> = AXES
        .iter()
        .zip(point)
        .map(|(name, value)| format!("{} = {}", name, value))
        .collect();
    parts.join(", ")
}

impl Table {
    pub fn load(path: &Path) -> Result<Table> {
        let text = std::fs::read_to_string(path)
            .map_err(|error| Error(format!("{}: cannot read table: {}", path.display(), error)))?;
        Table::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Table> {
        let at = |line: usize, message: String| Error(format!("{}:{}: {}", path.display(), line, message));
        let mut header = Header::default();
        let mut grid: Option<([Vec<f64>; 4], usize)> = None;
        let mut values: Vec<[f64; 9]> = Vec::new();
        let mut last_line = 0;

        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            last_line = number;
            let line = line.trim_end();

            // HEADER LINES
            if let Some(comment) = line.strip_prefix('#') {
                if grid.is_some() {
                    return Err(at(number, "comment line among the rows".into()));
                }
                header.read(comment, number).map_err(|message| at(number, message))?;
                continue;
            }
            if line.is_empty() {
                return Err(at(number, "blank line inside the table".into()));
            }
            let fields: Vec<&str> = line.split('\t').collect();

            // COLUMN HEADER
            let Some((axes, total)) = &grid else {
                let expected: Vec<&str> = AXES.iter().chain(FIGURES.iter()).copied().collect();
                if fields != expected {
                    return Err(at(number, format!("column header should be '{}'", expected.join(" "))));
                }
                if let Some(name) = header.missing() {
                    return Err(at(number, format!("header has no '# {}' line", name)));
                }
                let axes: [Vec<f64>; 4] = std::array::from_fn(|slot| header.axes[slot].clone().unwrap_or_default());
                let total: usize = axes.iter().map(Vec::len).product();
                let (declared, rows_line) = header.rows.unwrap_or_default();
                if declared != total {
                    let sizes: Vec<String> = axes.iter().map(|axis| axis.len().to_string()).collect();
                    return Err(at(
                        rows_line,
                        format!(
                            "'# rows {}' does not match the axes, whose grid has {} = {} points",
                            declared,
                            sizes.join(" x "),
                            total
                        ),
                    ));
                }
                grid = Some((axes, total));
                continue;
            };

            // ROWS
            let position = values.len();
            if position == *total {
                return Err(at(
                    number,
                    format!("extra row past the end of the grid, which has {} points", total),
                ));
            }
            if fields.len() != 13 {
                return Err(at(number, format!("expected 13 fields, found {}", fields.len())));
            }
            let mut point = [0.0; 4];
            for (slot, field) in point.iter_mut().zip(&fields[..4]) {
                *slot = parse_number(field, false).ok_or_else(|| at(number, format!("'{}' is not a number", field)))?;
            }
            let expected = grid_point(axes, position);
            if let Some(slot) = (0..4).find(|&slot| (point[slot] - expected[slot]).abs() > AXIS_TOLERANCE) {
                return Err(at(
                    number,
                    format!(
                        "{} = {} where the grid expects {} (row {} of {}: {})",
                        AXES[slot],
                        point[slot],
                        expected[slot],
                        position + 1,
                        total,
                        describe(&expected)
                    ),
                ));
            }
            let mut figure = [0.0; 9];
            for (column, field) in fields[4..].iter().enumerate() {
                let allow_nan = MAY_BE_NAN.contains(&FIGURES[column]);
                figure[column] = parse_number(field, allow_nan).ok_or_else(|| {
                    at(
                        number,
                        format!("{} '{}' is not a finite number", FIGURES[column], field),
                    )
                })?;
            }
            values.push(figure);
        }

        // END OF FILE
        if !text.is_empty() && !text.ends_with('\n') {
            return Err(at(last_line, "last line is cut off (no newline)".into()));
        }
        let last_line = last_line.max(1);
        let Some((axes, total)) = grid else {
            if let Some(name) = header.missing() {
                return Err(at(last_line, format!("header has no '# {}' line", name)));
            }
            return Err(at(last_line, "no column header".into()));
        };
        if values.len() < total {
            return Err(at(
                last_line,
                format!(
                    "table ends after {} of the grid's {} rows, the next grid point is {}",
                    values.len(),
                    total,
                    describe(&grid_point(&axes, values.len()))
                ),
            ));
        }

        Ok(Table {
            path: path.to_path_buf(),
            device: header.device.unwrap_or_default(),
            corner: header.corner.unwrap_or_default(),
            temp: header.temp.unwrap_or_default(),
            w_um: header.w_um.unwrap_or_default(),
            axes,
            values,
        })
    }

    fn value_at(&self, index: [usize; 4], figure: Figure) -> f64 {
        let sizes: Vec<usize> = self.axes.iter().map(Vec::len).collect();
        let flat = ((index[0] * sizes[1] + index[1]) * sizes[2] + index[2]) * sizes[3] + index[3];
        self.values[flat][figure.column()]
    }

    // LOOKUP
    // Multilinear, and a point outside any axis is refused rather than extrapolated.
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
            let mut index = axis
                .partition_point(|&grid_value| grid_value <= value)
                .saturating_sub(1);
            index = index.min(axis.len() - 2);
            lower[slot] = index;
            fraction[slot] = (value - axis[index]) / (axis[index + 1] - axis[index]);
        }

        let mut sum = 0.0;
        for vertex in 0..16usize {
            let mut weight = 1.0;
            let mut index = lower;
            for slot in 0..4 {
                if vertex >> slot & 1 == 1 {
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

// KITS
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

// CORNERS
#[derive(Debug, Clone)]
pub struct CornerTables {
    pub nfet: Table,
    pub pfet: Table,
}

impl CornerTables {
    pub fn load(directory: &Path, kit: &str, process: &str, temp: f64) -> Result<CornerTables> {
        CornerTables::load_set(directory, kit, process, process, temp)
    }

    // A set other than a sign-off corner's is named apart from its process, for example ss_125c
    pub fn load_set(directory: &Path, kit: &str, set: &str, process: &str, temp: f64) -> Result<CornerTables> {
        let (nfet_device, pfet_device) = kit_devices(kit)?;
        let open = |device: &str| -> Result<Table> {
            let short = device.rsplit("__").next().unwrap_or(device);
            let path = directory.join(format!("{}_{}.tsv", short, set));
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

    // The first named voltage that lies outside a named axis of either table
    pub fn outside_axes(&self, corner: &str, axes: &[(usize, &str)], voltages: &[(&str, f64)]) -> Option<String> {
        for table in [&self.nfet, &self.pfet] {
            for &(axis, name) in axes {
                let values = &table.axes[axis];
                let (first, last) = (values[0], values[values.len() - 1]);
                for &(what, value) in voltages {
                    if value < first || value > last {
                        return Some(format!(
                            "{} = {} V at {} is outside {}'s {} range {} to {} V",
                            what,
                            value,
                            corner,
                            table.path.display(),
                            name,
                            first,
                            last
                        ));
                    }
                }
            }
        }
        None
    }
}
