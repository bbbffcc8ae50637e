use crate::error::{Error, Result, fail};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

pub const COLUMNS: [&str; 4] = ["l_um", "fingers", "dvt_v", "dbeta"];
pub const HEADER_KEYS: [&str; 10] = [
    "generator",
    "device",
    "corner",
    "temp",
    "seed",
    "finger_w_um",
    "vds_v",
    "l_um",
    "vgs_moderate_v",
    "vgs_strong_v",
];
pub const LIST_KEYS: [&str; 3] = ["l_um", "vgs_moderate_v", "vgs_strong_v"]; // one value per biased length
pub const LEAST_PAIRS: usize = 10;
const VT_TERMS: usize = 3;
pub const REPORT_LENGTHS_UM: [f64; 4] = [0.15, 0.5, 1.0, 4.0];

#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub l_um: f64,
    pub fingers: u32,
    pub dvt_v: f64,
    pub dbeta: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct MismatchTable {
    pub device: String,
    pub corner: String,
    pub finger_w_um: f64,
    pub pairs: Vec<Pair>,
}

fn finite(text: &str) -> Option<f64> {
    text.parse::<f64>().ok().filter(|value| value.is_finite())
}

// HEADER
fn header_value(key: &str, text: &str) -> std::result::Result<(), String> {
    let positive = |name: &str| match finite(text) {
        Some(value) if value > 0.0 => Ok(()),
        _ => Err(format!("{} '{}' is not a positive number", name, text)),
    };
    match key {
        "temp" => finite(text)
            .map(|_| ())
            .ok_or_else(|| format!("temp '{}' is not a number", text)),
        "seed" => match text.parse::<u64>() {
            Ok(value) if value > 0 => Ok(()),
            _ => Err(format!("seed '{}' is not a whole number above zero", text)),
        },
        "finger_w_um" | "vds_v" | "l_um" | "vgs_moderate_v" | "vgs_strong_v" => positive(key),
        _ => Ok(()),
    }
}

// Gate bias per length, magnitudes in V, as the header lists it
fn gate_bias(header: &BTreeMap<&str, Vec<&str>>) -> std::result::Result<Vec<u64>, String> {
    let list = |key: &str| -> Vec<f64> {
        header[key]
            .iter()
            .map(|text| text.parse().unwrap_or_default())
            .collect()
    };
    let lengths = list("l_um");
    let moderate = list("vgs_moderate_v");
    let strong = list("vgs_strong_v");
    for (key, values) in [("vgs_moderate_v", &moderate), ("vgs_strong_v", &strong)] {
        if values.len() != lengths.len() {
            return Err(format!(
                "'# {}' holds {} values and '# l_um' holds {}",
                key,
                values.len(),
                lengths.len()
            ));
        }
    }
    if let Some(pair) = lengths.windows(2).find(|pair| pair[1] <= pair[0]) {
        return Err(format!(
            "'# l_um' is not strictly increasing at {} and {} um",
            pair[0], pair[1]
        ));
    }
    for ((l_um, low), high) in lengths.iter().zip(&moderate).zip(&strong) {
        if high <= low {
            return Err(format!(
                "at L = {} um the strong |VGS| {} V is not above the moderate {} V",
                l_um, high, low
            ));
        }
    }
    Ok(lengths.iter().map(|l_um| l_um.to_bits()).collect())
}

pub fn parse(text: &str, source: &str) -> Result<MismatchTable> {
    let at = |line: usize, message: String| Error(format!("{}:{}: {}", source, line, message));
    let mut header: BTreeMap<&str, Vec<&str>> = BTreeMap::new();
    let mut biased: Vec<u64> = Vec::new();
    let mut columns_seen = false;
    let mut pairs: Vec<Pair> = Vec::new();
    let mut points: BTreeMap<(u64, u32), (usize, usize)> = BTreeMap::new(); // first line and pair count
    let mut last_line = 0;

    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        last_line = number;
        let line = line.trim_end();

        // HEADER LINES
        if let Some(comment) = line.strip_prefix('#') {
            if columns_seen {
                return Err(at(number, "comment line among the pairs".into()));
            }
            let words: Vec<&str> = comment.split_whitespace().collect();
            let Some((&key, values)) = words.split_first() else {
                continue;
            };
            if !HEADER_KEYS.contains(&key) {
                continue;
            }
            if values.is_empty() {
                return Err(at(number, format!("'# {}' line holds no value", key)));
            }
            if values.len() > 1 && !LIST_KEYS.contains(&key) {
                return Err(at(
                    number,
                    format!("'# {}' line should hold one value, it holds {}", key, values.len()),
                ));
            }
            for value in values {
                header_value(key, value).map_err(|message| at(number, message))?;
            }
            if header.insert(key, values.to_vec()).is_some() {
                return Err(at(number, format!("second '# {}' line", key)));
            }
            continue;
        }
        if line.is_empty() {
            return Err(at(number, "blank line inside the table".into()));
        }
        let fields: Vec<&str> = line.split('\t').collect();

        // COLUMN HEADER
        if !columns_seen {
            if fields != COLUMNS {
                return Err(at(number, format!("column header should be '{}'", COLUMNS.join(" "))));
            }
            if let Some(key) = HEADER_KEYS.iter().find(|key| !header.contains_key(*key)) {
                return Err(at(number, format!("header has no '# {}' line", key)));
            }
            biased = gate_bias(&header).map_err(|message| at(number, message))?;
            columns_seen = true;
            continue;
        }

        // PAIRS
        if fields.len() != COLUMNS.len() {
            return Err(at(
                number,
                format!("expected {} fields, found {}", COLUMNS.len(), fields.len()),
            ));
        }
        let l_um = match finite(fields[0]) {
            Some(value) if value > 0.0 => value,
            _ => return Err(at(number, format!("l_um '{}' is not a positive length", fields[0]))),
        };
        let fingers = match fields[1].parse::<u32>() {
            Ok(value) if value > 0 => value,
            _ => {
                return Err(at(
                    number,
                    format!("fingers '{}' is not a whole number above zero", fields[1]),
                ));
            }
        };
        if !biased.contains(&l_um.to_bits()) {
            return Err(at(number, format!("L = {} um has no gate bias in the header", l_um)));
        }
        let dvt_v =
            finite(fields[2]).ok_or_else(|| at(number, format!("dvt_v '{}' is not a finite number", fields[2])))?;
        let dbeta = match finite(fields[3]) {
            Some(value) if value > -1.0 => value,
            _ => return Err(at(number, format!("dbeta '{}' is not a number above -1", fields[3]))),
        };
        points.entry((l_um.to_bits(), fingers)).or_insert((number, 0)).1 += 1;
        pairs.push(Pair {
            l_um,
            fingers,
            dvt_v,
            dbeta,
        });
    }

    // END OF FILE
    if !text.is_empty() && !text.ends_with('\n') {
        return Err(at(last_line, "last line is cut off (no newline)".into()));
    }
    let last_line = last_line.max(1);
    if !columns_seen {
        if let Some(key) = HEADER_KEYS.iter().find(|key| !header.contains_key(*key)) {
            return Err(at(last_line, format!("header has no '# {}' line", key)));
        }
        return Err(at(last_line, "no column header".into()));
    }
    if pairs.is_empty() {
        return Err(at(last_line, "no pairs".into()));
    }
    if let Some(((length, fingers), (line, count))) = points
        .iter()
        .filter(|(_, (_, count))| *count < LEAST_PAIRS)
        .min_by_key(|(_, (line, _))| *line)
    {
        return Err(at(
            *line,
            format!(
                "L = {} um with {} fingers has {} pairs, a point needs at least {}",
                f64::from_bits(*length),
                fingers,
                count,
                LEAST_PAIRS
            ),
        ));
    }

    Ok(MismatchTable {
        device: header["device"][0].to_string(),
        corner: header["corner"][0].to_string(),
        finger_w_um: header["finger_w_um"][0].parse().unwrap_or_default(),
        pairs,
    })
}

pub fn load(dir: &Path, device: &str, corner: &str) -> Result<MismatchTable> {
    let path = dir.join(format!("mismatch_{}_{}.tsv", device, corner));
    let text = std::fs::read_to_string(&path)
        .map_err(|error| Error(format!("{}: cannot read mismatch table: {}", path.display(), error)))?;
    let table = parse(&text, &path.display().to_string())?;
    if table.device != device || table.corner != corner {
        return fail(format!(
            "{}: header names {} at {}, the file name {} at {}",
            path.display(),
            table.device,
            table.corner,
            device,
            corner
        ));
    }
    Ok(table)
}

// FIT
#[derive(Debug, Clone, PartialEq)]
pub struct Pelgrom {
    pub device: String,
    pub corner: String,
    pub vt_terms: [f64; 3], // mV^2 um^2, times 1, 1/L and 1/L^2
    pub beta_term: f64,     // %^2 um^2
    pub l_range_um: (f64, f64),
    pub pairs: usize,
}

// One (length, fingers) point: pair count, mean squares scaled by W L
struct Point {
    l_um: f64,
    pairs: usize,
    vt_area: f64,
    beta_area: f64,
}

// Weighted least squares by Householder QR, so the 1/L^2 column does not square its condition number
fn least_squares<const N: usize>(rows: &[([f64; N], f64, f64)]) -> Option<[f64; N]> {
    let mut matrix: Vec<[f64; N]> = Vec::with_capacity(rows.len());
    let mut target: Vec<f64> = Vec::with_capacity(rows.len());
    for (basis, value, weight) in rows {
        let root = weight.sqrt();
        matrix.push(basis.map(|entry| entry * root));
        target.push(value * root);
    }
    if matrix.len() < N {
        return None;
    }

    // TRIANGULATION
    // A column left with almost none of its own norm after the reflections
    // depends on the others, and the fit is refused.
    let original: [f64; N] =
        std::array::from_fn(|column| matrix.iter().map(|row| row[column].powi(2)).sum::<f64>().sqrt());
    for column in 0..N {
        let norm = matrix[column..]
            .iter()
            .map(|row| row[column] * row[column])
            .sum::<f64>()
            .sqrt();
        if norm.is_nan() || norm <= 1e-10 * original[column] {
            return None;
        }
        let alpha = if matrix[column][column] > 0.0 { -norm } else { norm };
        let mut reflector: Vec<f64> = matrix[column..].iter().map(|row| row[column]).collect();
        reflector[0] -= alpha;
        let length = reflector.iter().map(|entry| entry * entry).sum::<f64>();
        if length == 0.0 {
            continue;
        }
        for other in column..N {
            let dot: f64 = reflector
                .iter()
                .zip(&matrix[column..])
                .map(|(v, row)| v * row[other])
                .sum();
            let factor = 2.0 * dot / length;
            for (v, row) in reflector.iter().zip(matrix[column..].iter_mut()) {
                row[other] -= factor * v;
            }
        }
        let dot: f64 = reflector.iter().zip(&target[column..]).map(|(v, t)| v * t).sum();
        let factor = 2.0 * dot / length;
        for (v, t) in reflector.iter().zip(target[column..].iter_mut()) {
            *t -= factor * v;
        }
    }

    // BACK SUBSTITUTION
    let mut solution = [0.0; N];
    for row in (0..N).rev() {
        let known: f64 = (row + 1..N).map(|column| matrix[row][column] * solution[column]).sum();
        solution[row] = (target[row] - known) / matrix[row][row];
    }
    solution.iter().all(|value| value.is_finite()).then_some(solution)
}

fn vt_polynomial(terms: &[f64; 3], inverse_l: f64) -> f64 {
    terms[0] + terms[1] * inverse_l + terms[2] * inverse_l * inverse_l
}

// Least A_VT^2 over the range and the length where it occurs
fn least_vt_square(terms: &[f64; 3], l_range_um: (f64, f64)) -> (f64, f64) {
    let mut candidates = vec![l_range_um.0, l_range_um.1];
    if terms[2] > 0.0 {
        let vertex = -terms[1] / (2.0 * terms[2]);
        if vertex > 1.0 / l_range_um.1 && vertex < 1.0 / l_range_um.0 {
            candidates.push(1.0 / vertex);
        }
    }
    candidates
        .into_iter()
        .map(|l_um| (vt_polynomial(terms, 1.0 / l_um), l_um))
        .fold((f64::INFINITY, 0.0), |least, candidate| {
            if candidate.0 < least.0 { candidate } else { least }
        })
}

pub fn fit(table: &MismatchTable) -> Result<Pelgrom> {
    let name = format!("{} {}", table.device, table.corner);
    if !(table.finger_w_um.is_finite() && table.finger_w_um > 0.0) {
        return fail(format!("{}: finger width {} um", name, table.finger_w_um));
    }

    // POINTS
    // Sums run in file order within a point and the points in key order, so the
    // fit does not depend on the order of the points in the table.
    let mut sums: BTreeMap<(u64, u32), (usize, f64, f64)> = BTreeMap::new();
    for pair in &table.pairs {
        if !(pair.l_um.is_finite() && pair.l_um > 0.0 && pair.fingers > 0) {
            return fail(format!(
                "{}: pair at L = {} um with {} fingers",
                name, pair.l_um, pair.fingers
            ));
        }
        let sum = sums.entry((pair.l_um.to_bits(), pair.fingers)).or_insert((0, 0.0, 0.0));
        sum.0 += 1;
        sum.1 += (1e3 * pair.dvt_v).powi(2);
        sum.2 += (1e2 * pair.dbeta).powi(2);
    }
    let points: Vec<Point> = sums
        .iter()
        .map(|((length, fingers), (count, vt_sum, beta_sum))| {
            let l_um = f64::from_bits(*length);
            let area = f64::from(*fingers) * table.finger_w_um * l_um;
            Point {
                l_um,
                pairs: *count,
                vt_area: vt_sum / *count as f64 * area,
                beta_area: beta_sum / *count as f64 * area,
            }
        })
        .collect();
    if let Some(point) = points.iter().find(|point| point.pairs < LEAST_PAIRS) {
        return fail(format!(
            "{}: L = {} um has a point of {} pairs, a point needs at least {}",
            name, point.l_um, point.pairs, LEAST_PAIRS
        ));
    }
    if let Some(point) = points
        .iter()
        .find(|point| !(point.vt_area > 0.0 && point.beta_area > 0.0))
    {
        return fail(format!(
            "{}: L = {} um has a mean square of {} mV^2 um^2 in threshold and {} %^2 um^2 in current factor, and a spread must be positive",
            name, point.l_um, point.vt_area, point.beta_area
        ));
    }
    if points.len() <= VT_TERMS {
        return fail(format!(
            "{}: {} points for {} threshold terms leave no degree of freedom",
            name,
            points.len(),
            VT_TERMS
        ));
    }
    let mut lengths: Vec<f64> = points.iter().map(|point| point.l_um).collect();
    lengths.dedup();
    if lengths.len() < 3 {
        return fail(format!(
            "{}: {} distinct lengths, the fit needs at least three",
            name,
            lengths.len()
        ));
    }
    let l_range_um = (
        lengths.iter().copied().fold(f64::INFINITY, f64::min),
        lengths.iter().copied().fold(0.0, f64::max),
    );

    // THRESHOLD TERMS
    let rows: Vec<([f64; 3], f64, f64)> = points
        .iter()
        .map(|point| {
            let inverse = 1.0 / point.l_um;
            ([1.0, inverse, inverse * inverse], point.vt_area, point.pairs as f64)
        })
        .collect();
    let Some(vt_terms) = least_squares(&rows) else {
        return fail(format!("{}: the threshold terms cannot be solved", name));
    };
    let (least, at_l_um) = least_vt_square(&vt_terms, l_range_um);
    if least <= 0.0 {
        return fail(format!(
            "{}: A_VT^2 = {:.4} mV^2 um^2 at L = {:.4} um, the fit is not positive over {} to {} um",
            name, least, at_l_um, l_range_um.0, l_range_um.1
        ));
    }

    // CURRENT FACTOR TERM
    let rows: Vec<([f64; 1], f64, f64)> = points
        .iter()
        .map(|point| ([1.0], point.beta_area, point.pairs as f64))
        .collect();
    let Some([beta_term]) = least_squares(&rows) else {
        return fail(format!("{}: the current factor term cannot be solved", name));
    };

    Ok(Pelgrom {
        device: table.device.clone(),
        corner: table.corner.clone(),
        vt_terms,
        beta_term,
        l_range_um,
        pairs: table.pairs.len(),
    })
}

impl Pelgrom {
    fn check_length(&self, l_um: f64) -> Result<()> {
        if !(l_um >= self.l_range_um.0 && l_um <= self.l_range_um.1) {
            return fail(format!(
                "{} {}: L = {} um lies outside the fitted range {} to {} um",
                self.device, self.corner, l_um, self.l_range_um.0, self.l_range_um.1
            ));
        }
        Ok(())
    }

    fn check_area(&self, l_um: f64, w_um: f64) -> Result<()> {
        self.check_length(l_um)?;
        if !(w_um.is_finite() && w_um > 0.0) {
            return fail(format!(
                "{} {}: W = {} um is not a width",
                self.device, self.corner, w_um
            ));
        }
        Ok(())
    }

    /// Pair-difference coefficient in mV um at one length
    pub fn a_vt_mv_um(&self, l_um: f64) -> Result<f64> {
        self.check_length(l_um)?;
        Ok(vt_polynomial(&self.vt_terms, 1.0 / l_um).sqrt())
    }

    /// Sigma of VT(a) - VT(b) in V for two devices of W x L each
    pub fn sigma_dvt_v(&self, l_um: f64, w_um: f64) -> Result<f64> {
        self.check_area(l_um, w_um)?;
        Ok(1e-3 * self.a_vt_mv_um(l_um)? / (w_um * l_um).sqrt())
    }

    pub fn a_beta_pct_um(&self) -> f64 {
        self.beta_term.sqrt()
    }

    /// Sigma of beta(a) / beta(b) - 1, relative, for two devices of W x L each
    pub fn sigma_dbeta(&self, l_um: f64, w_um: f64) -> Result<f64> {
        self.check_area(l_um, w_um)?;
        Ok(1e-2 * self.a_beta_pct_um() / (w_um * l_um).sqrt())
    }
}

// REPORT
pub fn report(fits: &[Pelgrom]) -> String {
    let mut text = String::new();
    let lengths: Vec<String> = REPORT_LENGTHS_UM
        .iter()
        .map(|l_um| format!(" A_VT at {} um (mV um) |", l_um))
        .collect();
    writeln!(text, "| device | corner | pairs |{} A_beta (% um) |", lengths.concat()).unwrap();
    writeln!(text, "|---|---|---|{}---|", "---|".repeat(REPORT_LENGTHS_UM.len())).unwrap();
    for fit in fits {
        let values: Vec<String> = REPORT_LENGTHS_UM
            .iter()
            .map(|&l_um| match fit.a_vt_mv_um(l_um) {
                Ok(value) => format!(" {:.2} |", value),
                Err(_) => " n/a |".to_string(),
            })
            .collect();
        writeln!(
            text,
            "| {} | {} | {} |{} {:.3} |",
            fit.device,
            fit.corner,
            fit.pairs,
            values.concat(),
            fit.a_beta_pct_um()
        )
        .unwrap();
    }
    text
}
