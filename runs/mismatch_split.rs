use borlet::mismatch::{MismatchTable, Pelgrom, fit, load};
use std::collections::BTreeMap;
use std::path::Path;

const DEVICES: [&str; 2] = ["nfet_01v8", "pfet_01v8"];
const CORNERS: [&str; 3] = ["tt", "ss", "ff"];
const LENGTHS_UM: [f64; 3] = [0.15, 0.5, 4.0];

// One (length, fingers) point of a table: pair count, scaled mean squares and the pairs themselves
struct Point {
    l_um: f64,
    pairs: usize,
    vt_area: f64,
    beta_area: f64,
    rows: Vec<(f64, f64)>,
}

fn points(table: &MismatchTable) -> BTreeMap<(u64, u32), Point> {
    let mut points: BTreeMap<(u64, u32), Point> = BTreeMap::new();
    for pair in &table.pairs {
        let area = f64::from(pair.fingers) * table.finger_w_um * pair.l_um;
        let point = points.entry((pair.l_um.to_bits(), pair.fingers)).or_insert(Point {
            l_um: pair.l_um,
            pairs: 0,
            vt_area: 0.0,
            beta_area: 0.0,
            rows: Vec::new(),
        });
        point.pairs += 1;
        point.vt_area += (1e3 * pair.dvt_v).powi(2) * area;
        point.beta_area += (1e2 * pair.dbeta).powi(2) * area;
        point.rows.push((pair.dvt_v, pair.dbeta));
    }
    for point in points.values_mut() {
        point.vt_area /= point.pairs as f64;
        point.beta_area /= point.pairs as f64;
    }
    points
}

fn solve3(matrix: [[f64; 3]; 3], target: [f64; 3]) -> [f64; 3] {
    let det = |m: [[f64; 3]; 3]| {
        m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
            + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0])
    };
    let whole = det(matrix);
    std::array::from_fn(|column| {
        let mut replaced = matrix;
        for row in 0..3 {
            replaced[row][column] = target[row];
        }
        det(replaced) / whole
    })
}

// GAINS
// The fit is linear in the point values, theta = sum over points of g_p y_p
// with g_p = (X' W X)^-1 x_p n_p, so each figure has one gain per point.
fn basis(l_um: f64) -> [f64; 3] {
    [1.0, 1.0 / l_um, 1.0 / (l_um * l_um)]
}

fn gains_of(grid: &[(f64, usize)]) -> Vec<[f64; 3]> {
    let mut normal = [[0.0; 3]; 3];
    for (l_um, pairs) in grid {
        let x = basis(*l_um);
        for row in 0..3 {
            for column in 0..3 {
                normal[row][column] += *pairs as f64 * x[row] * x[column];
            }
        }
    }
    grid.iter()
        .map(|(l_um, pairs)| solve3(normal, basis(*l_um).map(|entry| entry * *pairs as f64)))
        .collect()
}

fn vt_gains(points: &BTreeMap<(u64, u32), Point>) -> BTreeMap<(u64, u32), [f64; 3]> {
    let grid: Vec<(f64, usize)> = points.values().map(|point| (point.l_um, point.pairs)).collect();
    points.keys().copied().zip(gains_of(&grid)).collect()
}

// Relative standard error of A_VT and A_beta of one table of 30 pairs at 33
// points, for the law of the noisy test in tests/mismatch.rs
fn noisy_law_errors() -> Vec<(String, f64)> {
    let terms = [40.0, 6.0, 0.6];
    let beta = 0.09;
    let lengths = [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0];
    let grid: Vec<(f64, usize)> = lengths.iter().flat_map(|l_um| [(*l_um, 30); 3]).collect();
    let gains = gains_of(&grid);
    let law = |l_um: f64| basis(l_um).iter().zip(terms).map(|(x, term)| x * term).sum::<f64>();
    let mut errors = Vec::new();
    for l_um in [0.15, 0.5, 1.0, 4.0] {
        let variance: f64 = grid
            .iter()
            .zip(&gains)
            .map(|((point_l_um, pairs), gain)| {
                let along: f64 = gain.iter().zip(basis(l_um)).map(|(g, x)| g * x).sum();
                along.powi(2) * 2.0 * law(*point_l_um).powi(2) / *pairs as f64
            })
            .sum();
        errors.push((format!("A_VT at {l_um} um"), variance.sqrt() / (2.0 * law(l_um))));
    }
    let total = grid.len() * 30;
    let variance = grid.len() as f64 * (30.0 / total as f64).powi(2) * 2.0 * beta * beta / 30.0;
    errors.push(("A_beta".into(), variance.sqrt() / (2.0 * beta)));
    errors
}

// VARIANCE
// A mean square of n Gaussian pairs has a variance of 2 s^4 / n, taken here
// with s^2 from each fit's own law. A point whose pairs are equal in both
// tables (the same draws) adds nothing to the variance of the difference.
struct Compared {
    figure: String,
    old: f64,
    new: f64,
    error: f64,
}

fn compare(device: &str, corner: &str, old_table: &MismatchTable, new_table: &MismatchTable) -> Vec<Compared> {
    let old_fit = fit(old_table).unwrap();
    let new_fit = fit(new_table).unwrap();
    let old_points = points(old_table);
    let new_points = points(new_table);
    assert_eq!(
        old_points.keys().collect::<Vec<_>>(),
        new_points.keys().collect::<Vec<_>>(),
        "{device} {corner}"
    );
    let gains = vt_gains(&old_points);
    let law = |fitted: &Pelgrom, l_um: f64| -> f64 {
        basis(l_um).iter().zip(fitted.vt_terms).map(|(x, term)| x * term).sum()
    };

    // Gains against borlet's fit
    for (fitted, table_points) in [(&old_fit, &old_points), (&new_fit, &new_points)] {
        let terms: [f64; 3] = std::array::from_fn(|term| {
            table_points
                .iter()
                .map(|(key, point)| gains[key][term] * point.vt_area)
                .sum()
        });
        for (mine, theirs) in terms.iter().zip(fitted.vt_terms) {
            assert!(
                (mine - theirs).abs() < 1e-6 * fitted.vt_terms[0].abs(),
                "{device} {corner}"
            );
        }
        let pairs: usize = table_points.values().map(|point| point.pairs).sum();
        let beta: f64 = table_points
            .values()
            .map(|point| point.pairs as f64 * point.beta_area)
            .sum::<f64>()
            / pairs as f64;
        assert!(
            (beta - fitted.beta_term).abs() < 1e-9 * fitted.beta_term,
            "{device} {corner}"
        );
    }

    let shared: BTreeMap<(u64, u32), bool> = old_points
        .iter()
        .map(|(key, point)| (*key, point.rows == new_points[key].rows))
        .collect();
    let point_variance = |key: &(u64, u32), vt: bool| -> f64 {
        if shared[key] {
            return 0.0;
        }
        let mut sum = 0.0;
        for (fitted, table_points) in [(&old_fit, &old_points), (&new_fit, &new_points)] {
            let point = &table_points[key];
            let expected = if vt { law(fitted, point.l_um) } else { fitted.beta_term };
            sum += 2.0 * expected * expected / point.pairs as f64;
        }
        sum
    };

    let mut compared = Vec::new();
    let term_names = ["a0 (mV^2 um^2)", "a1 (mV^2 um^3)", "a2 (mV^2 um^4)"];
    for (term, name) in term_names.iter().enumerate() {
        let variance: f64 = gains
            .iter()
            .map(|(key, gain)| gain[term].powi(2) * point_variance(key, true))
            .sum();
        compared.push(Compared {
            figure: name.to_string(),
            old: old_fit.vt_terms[term],
            new: new_fit.vt_terms[term],
            error: variance.sqrt(),
        });
    }
    let total: usize = old_points.values().map(|point| point.pairs).sum();
    let variance: f64 = old_points
        .iter()
        .map(|(key, point)| (point.pairs as f64 / total as f64).powi(2) * point_variance(key, false))
        .sum();
    compared.push(Compared {
        figure: "A_beta^2 (%^2 um^2)".into(),
        old: old_fit.beta_term,
        new: new_fit.beta_term,
        error: variance.sqrt(),
    });
    for l_um in LENGTHS_UM {
        let x = basis(l_um);
        let variance: f64 = gains
            .iter()
            .map(|(key, gain)| {
                let along: f64 = gain.iter().zip(x).map(|(g, entry)| g * entry).sum();
                along.powi(2) * point_variance(key, true)
            })
            .sum();
        let old = old_fit.a_vt_mv_um(l_um).unwrap();
        let new = new_fit.a_vt_mv_um(l_um).unwrap();
        compared.push(Compared {
            figure: format!("A_VT at {l_um} um (mV um)"),
            old,
            new,
            error: variance.sqrt() / (old + new),
        });
    }
    compared
}

fn main() {
    let arguments: Vec<String> = std::env::args().collect();
    assert_eq!(arguments.len(), 3, "usage: mismatch_split OLD_DIR NEW_DIR");
    println!("| device | corner | figure | old | new | difference | standard error | difference / error |");
    println!("|---|---|---|---|---|---|---|---|");
    let mut beyond = 0;
    for device in DEVICES {
        for corner in CORNERS {
            let old_table = load(Path::new(&arguments[1]), device, corner).unwrap();
            let new_table = load(Path::new(&arguments[2]), device, corner).unwrap();
            for row in compare(device, corner, &old_table, &new_table) {
                let difference = row.new - row.old;
                let ratio = if row.error > 0.0 {
                    difference / row.error
                } else {
                    f64::NAN
                };
                if ratio.abs() > 3.0 {
                    beyond += 1;
                }
                println!(
                    "| {} | {} | {} | {:.4} | {:.4} | {:+.4} | {:.4} | {:+.2} |",
                    device, corner, row.figure, row.old, row.new, difference, row.error, ratio
                );
            }
        }
    }
    println!();
    println!("figures beyond 3 standard errors: {beyond}");
    for (figure, error) in noisy_law_errors() {
        println!("noisy test law, one table: {figure} {:.1} %", 100.0 * error);
    }
}
