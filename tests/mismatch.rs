mod common;
use borlet::error::Result;
use borlet::mismatch::{self, MismatchTable, Pair, Pelgrom, fit, load, parse, report};
use std::fs;
use std::path::{Path, PathBuf};

const LENGTHS: [f64; 11] = [0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0];
const FINGERS: [u32; 3] = [1, 2, 4];
const VT_TERMS: [f64; 3] = [40.0, 6.0, 0.6];
const BETA_TERM: f64 = 0.09;
const CASES: &str = "tests/cases/mismatch";

// HELPERS
const BIAS_LENGTHS: &str = "0.15 0.18 0.25 0.35 0.5 0.75 1 1.5 2 3 4";
const MODERATE_V: &str = "0.745 0.74 0.745 0.72 0.72 0.69 0.675 0.665 0.66 0.66 0.66";
const STRONG_V: &str = "1.06 1.06 1.065 1.035 1.035 1.015 1.005 0.99 0.985 0.975 0.97";

fn header(device: &str, corner: &str) -> String {
    format!(
        "# borlet mismatch table\n# generator tests/mismatch.rs\n# device {device}\n# corner {corner}\n# temp 27\n\
         # seed 1\n# finger_w_um 1\n# vds_v 0.9\n# l_um {BIAS_LENGTHS}\n# vgs_moderate_v {MODERATE_V}\n\
         # vgs_strong_v {STRONG_V}\nl_um\tfingers\tdvt_v\tdbeta\n"
    )
}

fn text_of(rows: &[Pair]) -> String {
    let mut text = header("nfet_01v8", "tt");
    for pair in rows {
        text += &format!("{}\t{}\t{}\t{}\n", pair.l_um, pair.fingers, pair.dvt_v, pair.dbeta);
    }
    text
}

fn model_vt(terms: &[f64; 3], l_um: f64) -> f64 {
    terms[0] + terms[1] / l_um + terms[2] / (l_um * l_um)
}

// Pairs of +s and -s at every point, so each mean square is the model's sigma^2
fn exact_pairs(terms: &[f64; 3], beta_term: f64, lengths: &[f64], pairs: usize) -> Vec<Pair> {
    let mut rows = Vec::new();
    for &l_um in lengths {
        for fingers in FINGERS {
            let area = f64::from(fingers) * l_um;
            let sigma_vt = 1e-3 * (model_vt(terms, l_um) / area).sqrt();
            let sigma_beta = 1e-2 * (beta_term / area).sqrt();
            for k in 0..pairs {
                let sign = if k % 2 == 0 { 1.0 } else { -1.0 };
                rows.push(Pair {
                    l_um,
                    fingers,
                    dvt_v: sign * sigma_vt,
                    dbeta: sign * sigma_beta,
                });
            }
        }
    }
    rows
}

fn table(rows: Vec<Pair>) -> MismatchTable {
    MismatchTable {
        device: "nfet_01v8".into(),
        corner: "tt".into(),
        finger_w_um: 1.0,
        pairs: rows,
    }
}

// The pairs of one point, and the rest
fn take_point(rows: &[Pair], l_um: f64, fingers: u32) -> (Vec<Pair>, Vec<Pair>) {
    rows.iter()
        .cloned()
        .partition(|pair| pair.l_um == l_um && pair.fingers == fingers)
}

fn relative(value: f64, expected: f64) -> f64 {
    ((value - expected) / expected).abs()
}

fn refused<T: std::fmt::Debug>(result: Result<T>, says: &[&str]) {
    let message = result.expect_err("accepted").0;
    for words in says {
        assert!(message.contains(words), "'{}' not in: {}", words, message);
    }
}

fn scratch(name: &str) -> PathBuf {
    common::scratch("pelgrom", name)
}

// Fixed-seed normal draws: xorshift64* and Box-Muller
struct Normal {
    state: u64,
}

impl Normal {
    fn new(seed: u64) -> Normal {
        Normal {
            state: seed.wrapping_mul(0x9E37_79B9_7F4A_7C15) | 1,
        }
    }

    fn uniform(&mut self) -> f64 {
        self.state ^= self.state >> 12;
        self.state ^= self.state << 25;
        self.state ^= self.state >> 27;
        let bits = self.state.wrapping_mul(0x2545_F491_4F6C_DD1D) >> 11;
        (bits as f64 + 0.5) / (1u64 << 53) as f64
    }

    fn draw(&mut self) -> f64 {
        let radius = (-2.0 * self.uniform().ln()).sqrt();
        radius * (2.0 * std::f64::consts::PI * self.uniform()).cos()
    }
}

fn noisy_pairs(seed: u64, pairs: usize) -> Vec<Pair> {
    let mut normal = Normal::new(seed);
    let mut rows = Vec::new();
    for l_um in LENGTHS {
        for fingers in FINGERS {
            let area = f64::from(fingers) * l_um;
            let sigma_vt = 1e-3 * (model_vt(&VT_TERMS, l_um) / area).sqrt();
            let sigma_beta = 1e-2 * (BETA_TERM / area).sqrt();
            for _ in 0..pairs {
                rows.push(Pair {
                    l_um,
                    fingers,
                    dvt_v: sigma_vt * normal.draw(),
                    dbeta: sigma_beta * normal.draw(),
                });
            }
        }
    }
    rows
}

// EXACT RECOVERY
#[test]
fn exact_pairs_give_the_terms_back() {
    let text = text_of(&exact_pairs(&VT_TERMS, BETA_TERM, &LENGTHS, 30));
    let parsed = parse(&text, "exact").unwrap();
    assert_eq!(parsed.pairs.len(), 990);
    let fitted = fit(&parsed).unwrap();
    for (term, expected) in fitted.vt_terms.iter().zip(VT_TERMS) {
        assert!(relative(*term, expected) < 1e-9, "{:?}", fitted.vt_terms);
    }
    assert!(relative(fitted.beta_term, BETA_TERM) < 1e-9, "{}", fitted.beta_term);
    assert_eq!(fitted.l_range_um, (0.15, 4.0));
    assert_eq!(fitted.pairs, 990);
    assert_eq!((fitted.device.as_str(), fitted.corner.as_str()), ("nfet_01v8", "tt"));

    // Hand values at L = 0.5 um: A_VT^2 = 40 + 6 / 0.5 + 0.6 / 0.25 = 54.4 mV^2 um^2
    //   A_VT = 7.375636 mV um, and for W = 2 um sigma = 7.375636 / sqrt(1) = 7.375636 mV
    //   A_beta = sqrt(0.09) = 0.3 % um, and sigma(dbeta) = 0.003 for W L = 1 um^2
    assert!(relative(fitted.a_vt_mv_um(0.5).unwrap(), 54.4f64.sqrt()) < 1e-9);
    assert!(relative(fitted.a_vt_mv_um(0.5).unwrap(), 7.375636) < 1e-6);
    assert!(relative(fitted.sigma_dvt_v(0.5, 2.0).unwrap(), 7.375636e-3) < 1e-6);
    assert!(relative(fitted.a_beta_pct_um(), 0.3) < 1e-9);
    assert!(relative(fitted.sigma_dbeta(0.5, 2.0).unwrap(), 0.003) < 1e-9);
    assert!(relative(fitted.sigma_dbeta(4.0, 16.0).unwrap(), 0.3e-2 / 8.0) < 1e-9);
}

// Plain Pelgrom (no length terms) and a steep short-channel law both come back.
#[test]
fn other_exact_laws_give_their_terms_back() {
    for terms in [[68.58, 0.0, 0.0], [10.0, 20.0, 5.0]] {
        let fitted = fit(&table(exact_pairs(&terms, 0.25, &LENGTHS, 10))).unwrap();
        for (term, expected) in fitted.vt_terms.iter().zip(terms) {
            assert!(
                (term - expected).abs() < 1e-9 * terms[0],
                "{:?} against {:?}",
                fitted.vt_terms,
                terms
            );
        }
        assert!(relative(fitted.beta_term, 0.25) < 1e-9);
    }
}

// NOISY RECOVERY
// The fitted A_VT of 990 pairs, 30 at each of the 33 points, has a standard
// error of about 6.3 % at 0.15 um, 4.1 % at 0.5 um, 2.7 % at 1 um and 4.4 % at
// 4 um, and A_beta one of 2.3 %. The tolerances are three of those. The three
// terms trade off against each other within that noise, so they are checked
// through A_VT at these lengths.
const NOISY_TOLERANCES: [(f64, f64); 4] = [(0.15, 0.19), (0.5, 0.12), (1.0, 0.08), (4.0, 0.13)];
const NOISY_BETA_TOLERANCE: f64 = 0.07;

#[test]
fn noisy_pairs_give_the_coefficients_back_within_the_sampling_error() {
    let fitted = fit(&table(noisy_pairs(2024, 30))).unwrap();
    for (l_um, tolerance) in NOISY_TOLERANCES {
        let expected = model_vt(&VT_TERMS, l_um).sqrt();
        let value = fitted.a_vt_mv_um(l_um).unwrap();
        assert!(
            relative(value, expected) < tolerance,
            "A_VT at {} um: {} against {}",
            l_um,
            value,
            expected
        );
    }
    let expected = BETA_TERM.sqrt();
    assert!(relative(fitted.a_beta_pct_um(), expected) < NOISY_BETA_TOLERANCE);
}

// The standard errors behind the tolerances, measured over 300 seeds
#[test]
fn the_noisy_tolerances_are_three_standard_errors() {
    let seeds = 300;
    let mut values = vec![Vec::new(); NOISY_TOLERANCES.len() + 1];
    for seed in 1..=seeds {
        let fitted = fit(&table(noisy_pairs(seed, 30))).unwrap();
        for (slot, (l_um, _)) in NOISY_TOLERANCES.iter().enumerate() {
            values[slot].push(fitted.a_vt_mv_um(*l_um).unwrap() / model_vt(&VT_TERMS, *l_um).sqrt());
        }
        values[NOISY_TOLERANCES.len()].push(fitted.a_beta_pct_um() / BETA_TERM.sqrt());
    }
    let tolerances: Vec<f64> = NOISY_TOLERANCES
        .iter()
        .map(|(_, tolerance)| *tolerance)
        .chain([NOISY_BETA_TOLERANCE])
        .collect();
    for (ratios, tolerance) in values.iter().zip(tolerances) {
        let mean = ratios.iter().sum::<f64>() / seeds as f64;
        let spread = (ratios.iter().map(|ratio| (ratio - mean).powi(2)).sum::<f64>() / (seeds - 1) as f64).sqrt();
        assert!((mean - 1.0).abs() < 0.01, "bias {}", mean - 1.0);
        assert!(
            (3.0 * spread - tolerance).abs() < 0.25 * tolerance,
            "three standard errors are {}, the tolerance is {}",
            3.0 * spread,
            tolerance
        );
    }
}

// ORDER
#[test]
fn two_unequal_points_in_either_order_give_the_same_fit() {
    let rows = exact_pairs(&VT_TERMS, BETA_TERM, &[0.15, 1.0, 4.0], 10);
    let (short, others) = take_point(&rows, 0.15, 1);
    let (long, rest) = take_point(&others, 4.0, 4);
    assert_ne!(short[0].dvt_v, long[0].dvt_v);

    let first = fit(&table([short.clone(), rest.clone(), long.clone()].concat())).unwrap();
    let second = fit(&table([long, rest, short].concat())).unwrap();
    assert_eq!(first, second);

    let mut reversed = rows.clone();
    reversed.reverse();
    let forward = fit(&table(rows)).unwrap();
    let backward = fit(&table(reversed)).unwrap();
    assert_eq!(forward.l_range_um, (0.15, 4.0));
    assert_eq!(backward.l_range_um, (0.15, 4.0));
    for (a, b) in forward.vt_terms.iter().zip(backward.vt_terms) {
        assert!((a - b).abs() < 1e-12 * VT_TERMS[0]);
    }
}

// FAILING INPUTS
#[test]
fn a_missing_file_is_refused_with_its_path() {
    let folder = scratch("missing");
    let path = folder.join("mismatch_pfet_01v8_ss.tsv");
    refused(
        load(&folder, "pfet_01v8", "ss"),
        &[&path.display().to_string(), "cannot read"],
    );
}

#[test]
fn a_table_under_another_name_is_refused() {
    let folder = scratch("renamed");
    let text = text_of(&exact_pairs(&VT_TERMS, BETA_TERM, &LENGTHS, 10));
    fs::write(folder.join("mismatch_pfet_01v8_tt.tsv"), &text).unwrap();
    refused(load(&folder, "pfet_01v8", "tt"), &["header names nfet_01v8 at tt"]);
    fs::write(folder.join("mismatch_nfet_01v8_tt.tsv"), &text).unwrap();
    assert_eq!(load(&folder, "nfet_01v8", "tt").unwrap().pairs.len(), 330);
}

// Line 12 is the column header, so the first pair is line 13.
fn good_text() -> String {
    text_of(&exact_pairs(&VT_TERMS, BETA_TERM, &[0.15, 1.0, 4.0], 10))
}

fn edit_line(text: &str, line: usize, edit: impl Fn(&str) -> String) -> String {
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    lines[line - 1] = edit(&lines[line - 1]);
    lines.join("\n") + "\n"
}

fn set_field(text: &str, line: usize, column: usize, value: &str) -> String {
    edit_line(text, line, |row| {
        let mut fields: Vec<&str> = row.split('\t').collect();
        fields[column - 1] = value;
        fields.join("\t")
    })
}

#[test]
fn a_garbled_or_non_finite_number_is_refused() {
    let good = good_text();
    parse(&good, "good").unwrap();
    for (line, column, value, says) in [
        (14, 3, "1.2O3e-3", "case:14: dvt_v '1.2O3e-3' is not a finite number"),
        (15, 1, "0.1S", "case:15: l_um '0.1S' is not a positive length"),
        (16, 2, "1.5", "case:16: fingers '1.5' is not a whole number above zero"),
        (17, 3, "nan", "case:17: dvt_v 'nan' is not a finite number"),
        (18, 3, "inf", "case:18: dvt_v 'inf' is not a finite number"),
        (19, 4, "-inf", "case:19: dbeta '-inf' is not a number above -1"),
        (20, 4, "-1", "case:20: dbeta '-1' is not a number above -1"),
        (21, 4, "", "case:21: expected 4 fields, found 3"),
    ] {
        refused(parse(&set_field(&good, line, column, value), "case"), &[says]);
    }
    parse(&set_field(&good, 20, 4, "-0.999"), "case").unwrap();
}

#[test]
fn a_missing_or_garbled_header_key_is_refused() {
    let good = good_text();
    for key in mismatch::HEADER_KEYS {
        let text: String = good
            .lines()
            .filter(|line| !line.starts_with(&format!("# {key} ")))
            .map(|line| format!("{line}\n"))
            .collect();
        refused(
            parse(&text, "case"),
            &[&format!("case:11: header has no '# {key}' line")],
        );
    }
    for (from, to, says) in [
        (
            "# finger_w_um 1",
            "# finger_w_um 0",
            "case:7: finger_w_um '0' is not a positive number",
        ),
        ("# seed 1", "# seed 1.5", "case:6: seed '1.5'"),
        ("# temp 27", "# temp hot", "case:5: temp 'hot'"),
        (
            "# corner tt",
            "# corner tt ss",
            "case:4: '# corner' line should hold one value",
        ),
        ("# vds_v 0.9", "# vds_v 0", "case:8: vds_v '0' is not a positive number"),
        (
            "# vds_v 0.9",
            "# vds_v 0.9 0.9",
            "case:8: '# vds_v' line should hold one value, it holds 2",
        ),
        ("# seed 1\n", "# seed 1\n# seed 2\n", "case:7: second '# seed' line"),
    ] {
        let text = good.replacen(from, to, 1);
        refused(parse(&text, "case"), &[says]);
    }
}

// The bias lists give one |VGS| per length at each point, strong above moderate.
#[test]
fn a_garbled_or_inconsistent_gate_bias_is_refused() {
    let good = good_text();
    let swapped = BIAS_LENGTHS.replacen("0.15 0.18", "0.18 0.15", 1);
    for (from, to, says) in [
        (
            BIAS_LENGTHS,
            "0.15 0.1S 0.25",
            "case:9: l_um '0.1S' is not a positive number",
        ),
        (BIAS_LENGTHS, "", "case:9: '# l_um' line holds no value"),
        (
            MODERATE_V,
            "0.745 -0.74",
            "case:10: vgs_moderate_v '-0.74' is not a positive number",
        ),
        (
            STRONG_V,
            "1.06 1.06",
            "case:12: '# vgs_strong_v' holds 2 values and '# l_um' holds 11",
        ),
        (
            MODERATE_V,
            "0.745",
            "case:12: '# vgs_moderate_v' holds 1 values and '# l_um' holds 11",
        ),
        (
            BIAS_LENGTHS,
            &swapped,
            "case:12: '# l_um' is not strictly increasing at 0.18 and 0.15 um",
        ),
        (
            BIAS_LENGTHS,
            &BIAS_LENGTHS.replacen("0.18", "0.15", 1),
            "case:12: '# l_um' is not strictly increasing at 0.15 and 0.15 um",
        ),
        (
            STRONG_V,
            &STRONG_V.replacen("1.035 1.035", "1.035 0.72", 1),
            "case:12: at L = 0.5 um the strong |VGS| 0.72 V is not above the moderate 0.72 V",
        ),
    ] {
        let text = good.replacen(from, to, 1);
        assert_ne!(text, good, "{}", says);
        refused(parse(&text, "case"), &[says]);
    }

    // Strong just above moderate
    let text = good.replacen(STRONG_V, &STRONG_V.replacen("1.035 1.035", "1.035 0.721", 1), 1);
    parse(&text, "case").unwrap();

    // A pair at a length the header does not bias
    let text = set_field(&good, 13, 1, "0.6");
    refused(
        parse(&text, "case"),
        &["case:13: L = 0.6 um has no gate bias in the header"],
    );
    let text = good.replacen(BIAS_LENGTHS, &BIAS_LENGTHS.replacen("0.15", "0.16", 1), 1);
    refused(
        parse(&text, "case"),
        &["case:13: L = 0.15 um has no gate bias in the header"],
    );
}

#[test]
fn a_short_or_long_row_is_refused() {
    let good = good_text();
    let text = edit_line(&good, 22, |row| row.rsplit_once('\t').unwrap().0.to_string());
    refused(parse(&text, "case"), &["case:22: expected 4 fields, found 3"]);
    let text = edit_line(&good, 23, |row| format!("{row}\t0"));
    refused(parse(&text, "case"), &["case:23: expected 4 fields, found 5"]);
    let text = edit_line(&good, 24, |row| row.replace('\t', " "));
    refused(parse(&text, "case"), &["case:24: expected 4 fields, found 1"]);
}

#[test]
fn a_bad_column_header_blank_line_or_cut_end_is_refused() {
    let good = good_text();
    refused(
        parse(&good.replacen("dvt_v\tdbeta", "dvt\tdbeta", 1), "case"),
        &["case:12: column header should be"],
    );
    refused(
        parse(&edit_line(&good, 27, |_| String::new()), "case"),
        &["case:27: blank line"],
    );
    refused(
        parse(&edit_line(&good, 28, |_| "# seed 2".into()), "case"),
        &["case:28: comment line among the pairs"],
    );
    refused(parse(good.trim_end(), "case"), &["last line is cut off"]);
    refused(parse("", "case"), &["case:1: header has no '# generator' line"]);
    let header_only: String = good.lines().take(11).map(|line| format!("{line}\n")).collect();
    refused(parse(&header_only, "case"), &["case:11: no column header"]);
}

#[test]
fn an_empty_table_is_refused() {
    let good = good_text();
    let empty: String = good.lines().take(12).map(|line| format!("{line}\n")).collect();
    refused(parse(&empty, "case"), &["case:12: no pairs"]);
}

#[test]
fn a_non_positive_length_or_finger_count_is_refused() {
    let good = good_text();
    for (to, says) in [
        ("0\t", "case:13: l_um '0' is not a positive length"),
        ("-0.15\t", "case:13: l_um '-0.15'"),
    ] {
        refused(parse(&good.replacen("0.15\t", to, 1), "case"), &[says]);
    }
    let text = edit_line(&good, 13, |row| row.replacen("\t1\t", "\t0\t", 1));
    refused(
        parse(&text, "case"),
        &["case:13: fingers '0' is not a whole number above zero"],
    );
    let text = edit_line(&good, 13, |row| row.replacen("\t1\t", "\t-1\t", 1));
    refused(parse(&text, "case"), &["case:13: fingers '-1'"]);
}

// A point needs ten pairs, and the first short point in the file is named.
#[test]
fn a_point_with_too_few_pairs_is_refused() {
    let lengths = [0.15, 1.0, 4.0];
    parse(&text_of(&exact_pairs(&VT_TERMS, BETA_TERM, &lengths, 10)), "ten").unwrap();

    let mut rows = exact_pairs(&VT_TERMS, BETA_TERM, &lengths, 10);
    rows.remove(0);
    refused(
        parse(&text_of(&rows), "nine"),
        &["nine:13: L = 0.15 um with 1 fingers has 9 pairs, a point needs at least 10"],
    );

    // Two short points, the one at 4 um with 8 pairs and the one at 1 um with 9,
    // in both orders
    let rows = exact_pairs(&VT_TERMS, BETA_TERM, &lengths, 10);
    let (long_point, others) = take_point(&rows, 4.0, 2);
    let (middle_point, rest) = take_point(&others, 1.0, 4);
    let short_long = long_point[2..].to_vec();
    let short_middle = middle_point[1..].to_vec();
    let text = text_of(&[short_long.clone(), short_middle.clone(), rest.clone()].concat());
    refused(parse(&text, "case"), &["case:13: L = 4 um with 2 fingers has 8 pairs"]);
    let text = text_of(&[short_middle, short_long, rest].concat());
    refused(parse(&text, "case"), &["case:13: L = 1 um with 4 fingers has 9 pairs"]);
}

#[test]
fn a_fit_needs_three_lengths() {
    let two = table(exact_pairs(&VT_TERMS, BETA_TERM, &[0.5, 2.0], 10));
    refused(
        fit(&two),
        &["nfet_01v8 tt: 2 distinct lengths, the fit needs at least three"],
    );
    let three = table(exact_pairs(&VT_TERMS, BETA_TERM, &[0.5, 1.0, 2.0], 10));
    let fitted = fit(&three).unwrap();
    assert_eq!(fitted.l_range_um, (0.5, 2.0));
}

// A fit called directly holds the floors that parsing holds, so a table built in code cannot slip past them
#[test]
fn a_fit_refuses_a_point_of_too_few_pairs() {
    let rows = exact_pairs(&VT_TERMS, BETA_TERM, &LENGTHS, 10);
    let (point, rest) = take_point(&rows, 1.0, 2);
    let short = [rest.clone(), point[1..].to_vec()].concat();
    refused(
        fit(&table(short)),
        &["nfet_01v8 tt: L = 1 um has a point of 9 pairs, a point needs at least 10"],
    );
    fit(&table([rest, point].concat())).unwrap();
}

#[test]
fn a_fit_needs_more_points_than_threshold_terms() {
    let one_finger = |rows: Vec<Pair>| -> Vec<Pair> { rows.into_iter().filter(|pair| pair.fingers == 1).collect() };
    let three = one_finger(exact_pairs(&VT_TERMS, BETA_TERM, &[0.5, 1.0, 2.0], 10));
    refused(
        fit(&table(three)),
        &["nfet_01v8 tt: 3 points for 3 threshold terms leave no degree of freedom"],
    );
    let four = one_finger(exact_pairs(&VT_TERMS, BETA_TERM, &[0.5, 1.0, 2.0, 4.0], 10));
    fit(&table(four)).unwrap();
}

#[test]
fn a_fit_refuses_a_point_without_spread() {
    let no_beta = exact_pairs(&VT_TERMS, 0.0, &LENGTHS, 10);
    refused(
        fit(&table(no_beta)),
        &[
            "nfet_01v8 tt: L = 0.15 um has a mean square of",
            "in current factor, and a spread must be positive",
        ],
    );
    let rows = exact_pairs(&VT_TERMS, BETA_TERM, &LENGTHS, 10);
    let (point, rest) = take_point(&rows, 2.0, 4);
    let flat: Vec<Pair> = point.into_iter().map(|pair| Pair { dvt_v: 0.0, ..pair }).collect();
    refused(
        fit(&table([rest, flat].concat())),
        &["nfet_01v8 tt: L = 2 um has a mean square of 0 mV^2 um^2 in threshold"],
    );
}

// A_VT^2 = c (x - x0)^2 - d with x = 1/L dips between the measured lengths of
// 0.25 and 0.35 um (x = 4 and 2.857), where x0 = 3.43. The measured points
// themselves stay positive.
#[test]
fn a_fit_whose_square_dips_below_zero_is_refused() {
    let x0: f64 = 3.43;
    let terms = |dip: f64| [x0 * x0 - dip, -2.0 * x0, 1.0];
    refused(
        fit(&table(exact_pairs(&terms(1e-3), 0.1, &LENGTHS, 10))),
        &["nfet_01v8 tt: A_VT^2 = -0.0010", "at L = 0.2915 um", "0.15 to 4 um"],
    );
    let fitted = fit(&table(exact_pairs(&terms(-1e-3), 0.1, &LENGTHS, 10))).unwrap();
    assert!(fitted.a_vt_mv_um(1.0 / x0).unwrap() < 0.04);
}

// A_VT^2 = +-(1/L - 1/L_end) + offset reaches its least at one end of the
// range, at 4 um for the rising law and at 0.15 um for the falling one. Below
// zero the end point is held at 1e-6 mV^2 um^2, since a point without spread is
// refused before the fit, and the fit lands between the offset and zero there.
#[test]
fn a_fit_that_falls_to_zero_at_either_end_is_refused() {
    for (slope, end_um, says) in [(1.0, 4.0, "at L = 4.0000 um"), (-1.0, 0.15, "at L = 0.1500 um")] {
        for offset in [-1e-3, 1e-3] {
            let law = [offset - slope / end_um, slope, 0.0];
            let rows: Vec<Pair> = LENGTHS
                .iter()
                .flat_map(|&l_um| {
                    let clamped = [model_vt(&law, l_um).max(1e-6), 0.0, 0.0];
                    exact_pairs(&clamped, 0.1, &[l_um], 10)
                })
                .collect();
            let result = fit(&table(rows));
            if offset < 0.0 {
                refused(result, &["nfet_01v8 tt: A_VT^2 = -0.000", says]);
            } else {
                let fitted = result.unwrap();
                assert!(relative(fitted.a_vt_mv_um(end_um).unwrap(), offset.sqrt()) < 1e-6);
            }
        }
    }
}

// RANGE
#[test]
fn a_length_outside_the_fitted_range_is_refused() {
    let fitted = fit(&table(exact_pairs(&VT_TERMS, BETA_TERM, &LENGTHS, 10))).unwrap();
    let below = 0.15 * (1.0 - 1e-9);
    let above = 4.0 * (1.0 + 1e-9);
    for l_um in [below, above, 0.0, -1.0, f64::NAN] {
        for result in [
            fitted.a_vt_mv_um(l_um),
            fitted.sigma_dvt_v(l_um, 1.0),
            fitted.sigma_dbeta(l_um, 1.0),
        ] {
            refused(result, &["nfet_01v8 tt: L = ", "outside the fitted range 0.15 to 4 um"]);
        }
    }
    for l_um in [0.15, 0.15 * (1.0 + 1e-9), 4.0 * (1.0 - 1e-9), 4.0] {
        fitted.a_vt_mv_um(l_um).unwrap();
        fitted.sigma_dvt_v(l_um, 1.0).unwrap();
        fitted.sigma_dbeta(l_um, 1.0).unwrap();
    }
    for w_um in [0.0, -1.0, f64::INFINITY] {
        refused(fitted.sigma_dvt_v(1.0, w_um), &["W = "]);
        refused(fitted.sigma_dbeta(1.0, w_um), &["W = "]);
    }
}

// REPORT
#[test]
fn the_report_lists_every_fit() {
    let whole = fit(&table(exact_pairs(&VT_TERMS, BETA_TERM, &LENGTHS, 10))).unwrap();
    let part = Pelgrom {
        corner: "ss".into(),
        l_range_um: (0.5, 2.0),
        ..whole.clone()
    };
    let text = report(&[whole, part]);
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(
        lines[0],
        "| device | corner | pairs | A_VT at 0.15 um (mV um) | A_VT at 0.5 um (mV um) | A_VT at 1 um (mV um) | \
         A_VT at 4 um (mV um) | A_beta (% um) |"
    );
    // 0.15 um: sqrt(40 + 40 + 26.667) = 10.33, 1 um: sqrt(46.6) = 6.83, 4 um: sqrt(41.5375) = 6.44
    assert_eq!(
        lines[2],
        "| nfet_01v8 | tt | 330 | 10.33 | 7.38 | 6.83 | 6.44 | 0.300 |"
    );
    assert_eq!(lines[3], "| nfet_01v8 | ss | 330 | n/a | 7.38 | 6.83 | n/a | 0.300 |");
}

// MEASURED TABLES
// The kit draws one threshold shift per finger, and a pair of equal devices
// differs by sqrt(2) times its sigma:
//   nfet  A_VT(L) = sqrt(2) * 3.356 * (0.064 / L + 0.992) * 1.21 * (0.056 / L + 0.999) mV um
//   pfet  A_VT = sqrt(2) * 5.856 = 8.2816 mV um at every length
// with W = 1 um fingers. All three corners share seed 1 and so the same draws.
// The tolerances are the three standard errors of the noisy test at each length.
fn kit_a_vt_mv_um(device: &str, l_um: f64) -> f64 {
    match device {
        "nfet_01v8" => 2f64.sqrt() * 3.356 * (0.064 / l_um + 0.992) * 1.21 * (0.056 / l_um + 0.999),
        _ => 2f64.sqrt() * 5.856,
    }
}

#[test]
fn the_kit_formulas_give_the_hand_values() {
    assert!((kit_a_vt_mv_um("pfet_01v8", 0.15) - 8.2816).abs() < 1e-4);
    assert!((kit_a_vt_mv_um("nfet_01v8", 1.0) - 6.3979).abs() < 1e-4);
    assert!((kit_a_vt_mv_um("nfet_01v8", 0.15) - 11.1805).abs() < 1e-4);
}

#[test]
fn the_measured_tables_follow_the_kit_within_the_sampling_error() {
    for device in ["nfet_01v8", "pfet_01v8"] {
        for corner in ["tt", "ss", "ff"] {
            let fitted = fit(&load(Path::new(CASES), device, corner).unwrap()).unwrap();
            for (l_um, tolerance) in NOISY_TOLERANCES {
                let value = fitted.a_vt_mv_um(l_um).unwrap();
                let kit = kit_a_vt_mv_um(device, l_um);
                assert!(
                    relative(value, kit) < tolerance,
                    "{} {}: A_VT at {} um is {} mV um, the kit gives {}",
                    device,
                    corner,
                    l_um,
                    value,
                    kit
                );
            }
        }
    }
}

#[test]
fn every_measured_table_loads_and_fits() {
    let mut fits = Vec::new();
    for device in ["nfet_01v8", "pfet_01v8"] {
        for corner in ["tt", "ss", "ff"] {
            let measured = load(Path::new(CASES), device, corner).unwrap();
            assert_eq!(measured.pairs.len(), 990);
            assert_eq!(measured.finger_w_um, 1.0);
            let text = fs::read_to_string(Path::new(CASES).join(format!("mismatch_{device}_{corner}.tsv"))).unwrap();
            assert!(text.lines().any(|line| line == "# generator char/mismatch.sh"));
            fits.push(fit(&measured).unwrap());
        }
    }
    let text = report(&fits);
    assert_eq!(text.lines().count(), 8);
}
