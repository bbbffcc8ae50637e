mod common;
use common::crossing::{
    Edit, Runner, awk, copy_tree, edit_file, figures_awk, kit, limits_row, replace_figure, row, sizing_value, stub_path,
};
use common::{accepted, refused, stdout};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Output;

const CASES: &str = "tests/cases/crossing_ota";
const SCRIPT: &str = "benches/crossing/ota_ac.sh";
const FIGURES: &str = "benches/crossing/ota_ac_figures.awk";
const SUMMARY: &str = "benches/crossing/ota_ac_summary.awk";
const SPEC: &str = "benches/crossing/spec_limit.awk";
const RUNNER: Runner = Runner {
    script: SCRIPT,
    netlist: "build/netlist/ota.spice",
    logs: ("STUB_LOGS", "logs"),
};
const HEADER: &str = "point\tprocess\tvdd_v\ttemp_c\trescap\tgain_db\tgain_vv\tgbw_hz\tpm_deg\tgain_min_swing_db";

const POINTS: [(&str, &str, &str, &str, &str); 12] = [
    ("tt", "tt", "1.8", "27", "nom"),
    ("ss_cold", "ss", "1.62", "-40", "low"),
    ("ff_hot", "ff", "1.98", "125", "low"),
    ("ff_1v62_125c", "ff", "1.62", "125", "low"),
    ("ss_1v62_125c", "ss", "1.62", "125", "low"),
    ("sf_1v62_125c", "sf", "1.62", "125", "low"),
    ("fs_1v62_m40c", "fs", "1.62", "-40", "low"),
    ("ss_1v98_m40c", "ss", "1.98", "-40", "low"),
    ("ss_1v62_m40c_high", "ss", "1.62", "-40", "high"),
    ("ff_1v98_125c_high", "ff", "1.98", "125", "high"),
    ("sf_1v80_27c", "sf", "1.8", "27", "nom"),
    ("fs_1v80_27c", "fs", "1.8", "27", "nom"),
];

// HELPERS
fn scratch(name: &str) -> PathBuf {
    common::scratch("crossing_ota", name)
}

fn case(name: &str) -> String {
    common::crossing::case(CASES, name)
}

fn edited(test: &str, name: &str, edit: impl Fn(String) -> String) -> PathBuf {
    common::crossing::edited("crossing_ota", CASES, test, name, edit)
}

fn figure(name: &str) -> f64 {
    common::crossing::figure(&case("logs/default.txt"), name)
}

/// A figure of the sizing case, from a corner's prediction or else a crossing's.
fn predicted(point: &str, name: &str) -> f64 {
    let text = case("sizing.toml");
    let corner = format!("[ota.predicted.{point}]");
    let section = if text.contains(&corner) {
        corner
    } else {
        format!("[ota.crossing.{point}]")
    };
    sizing_value(&text, &section, name)
}

/// A results table with one field of one point's line replaced.
fn set_field(text: &str, point: &str, column: &str, value: &str) -> String {
    let index = HEADER.split('\t').position(|name| name == column).unwrap();
    let start = format!("{point}\t");
    let mut found = false;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            if !line.starts_with(&start) {
                return line.to_string();
            }
            found = true;
            let mut fields: Vec<&str> = line.split('\t').collect();
            fields[index] = value;
            fields.join("\t")
        })
        .collect();
    assert!(found, "no line of {point}");
    lines.join("\n") + "\n"
}

fn reversed(text: &str) -> String {
    let mut lines: Vec<&str> = text.lines().collect();
    lines[1..].reverse();
    lines.join("\n") + "\n"
}

// FIGURES
fn figures(log: &Path) -> Output {
    let variables = ["point=sf_1v62_125c", "process=sf", "vdd=1.62", "temp=125", "rescap=low"];
    figures_awk(FIGURES, &variables, log)
}

#[test]
fn figures_of_a_log_are_tabulated() {
    let text = accepted(&figures(&Path::new(CASES).join("logs/default.txt")));
    assert_eq!(
        text,
        "sf_1v62_125c\tsf\t1.62\t125\tlow\t79.9999\t9999.83\t1.38804E+07\t66.5338\t77.9343\n"
    );
}

#[test]
fn a_garbled_figure_is_refused() {
    let cases = [
        ("gain_db", "79.99O9", "not a finite number"),
        ("gain_db", "nan", "not a finite number"),
        ("pm_deg", "inf", "not a finite number"),
        ("gbw_hz", "1.38804E+O7", "not a finite number"),
        ("gain_min_swing_db", "", "unparsed line"),
        ("gain_vv", "9999.83 V/V", "unparsed line"),
        ("gbw_hz", "0", "not positive"),
        ("gain_vv", "-9999.83", "not positive"),
    ];
    for (number, (name, value, says)) in cases.iter().enumerate() {
        let log = edited(&format!("garbled-{number}"), "logs/default.txt", |log| {
            replace_figure(&log, name, value)
        });
        refused(&figures(&log), says);
    }
    let log = edited("glued", "logs/default.txt", |log| log.replace("pm_deg = ", "pm_deg="));
    refused(&figures(&log), "unparsed line");
}

#[test]
fn a_missing_or_doubled_figure_is_refused() {
    let log = edited("missing", "logs/default.txt", |log| {
        log.replace("gbw_hz = 1.38804E+07\n", "")
    });
    refused(&figures(&log), "no gbw_hz");
    let log = edited("doubled", "logs/default.txt", |log| {
        log + "gain_min_swing_db = 75.3121\n"
    });
    refused(&figures(&log), "gain_min_swing_db is printed twice");
    let log = edited("empty", "logs/default.txt", |_| String::new());
    refused(&figures(&log), "no gain_db");
}

#[test]
fn a_figure_script_without_names_is_refused() {
    let script = scratch("no-names").join("no_names.awk");
    fs::write(
        &script,
        "BEGIN { tag = \"no_names.awk\" }\nfunction check_figures() {}\n",
    )
    .unwrap();
    let log = Path::new(CASES).join("logs/default.txt");
    refused(
        &figures_awk(script.to_str().unwrap(), &[], &log),
        "no figure names given",
    );
}

#[test]
fn a_missing_log_is_refused() {
    refused(
        &figures(&scratch("missing-log").join("ngspice.log")),
        "cannot read the log",
    );
}

// The bench echoes its failed checks as lines that begin with Error, and goes on.
#[test]
fn a_log_with_an_error_line_is_refused() {
    let log = edited("error-line", "logs/default.txt", |log| {
        log.replace(
            "gain_min_swing_db",
            "Error: ota_ac: at shift 0.35 the phase at the lowest frequency is 12.5 degrees, not near 0\n\
             gain_min_swing_db",
        )
    });
    refused(&figures(&log), "reports an error");
    let log = edited("error-upper", "logs/default.txt", |log| log + "ERROR: no convergence\n");
    refused(&figures(&log), "reports an error");
}

// SUMMARY
fn summary_with(sizing: &Path, results: &Path, swing: &str) -> Output {
    let variables = [
        "references=tt ss_cold ff_hot",
        "gain_min_db=60",
        "pm_min_deg=60",
        &format!("swing_min_db={swing}"),
    ];
    awk(SUMMARY, &variables, &[sizing, results])
}

fn summary(sizing: &Path, results: &Path) -> Output {
    summary_with(sizing, results, "72.7")
}

fn sizing_case() -> PathBuf {
    Path::new(CASES).join("sizing.toml")
}

fn results_case() -> PathBuf {
    Path::new(CASES).join("results.tsv")
}

fn results_with(test: &str, edit: impl Fn(String) -> String) -> PathBuf {
    edited(test, "results.tsv", edit)
}

// At ff_hot the swing gain is 73.64 dB against 72.0 dB predicted, so the ratio is
// 10^(1.64 / 20) = 10^0.082 = 1.2078. At tt the gain is 10000 V/V against 8000 V/V
// (1.250), the GBW 10 MHz against 12.5 MHz (0.800), and the swing gain 76.0206 dB
// against 70 dB, which is 2.000 in V/V. The crossing ff_1v62_125c has a prediction
// of its own: 7650 V/V against 8500 V/V (0.900), 12.1 MHz against 11 MHz (1.100), and
// 75 dB against 73 dB, 10^(2 / 20) = 1.2589.
#[test]
fn summary_matches_the_hand_calculation() {
    let text = accepted(&summary(&sizing_case(), &results_case()));
    for line in [
        "| tt | tt | 1.8 | 27 | nom | 80.00 | 10000.0 | 10.000 | 66.50 | 76.02 | 1.250 | 0.800 | 2.000 |",
        "| ss_cold | ss | 1.62 | -40 | low | 79.08 | 9000.0 | 15.200 | 64.60 | 75.00 | 0.900 | 0.950 | 1.000 |",
        "| ff_hot | ff | 1.98 | 125 | low | 78.06 | 8000.0 | 12.000 | 69.20 | 73.64 | 0.889 | 1.000 | 1.208 |",
        "| ss_1v62_125c | ss | 1.62 | 125 | low | 74.00 | 5011.9 | 9.000 | 67.00 | 72.80 | none | none | none |",
        "| ff_1v62_125c | ff | 1.62 | 125 | low | 77.67 | 7650.0 | 12.100 | 70.00 | 75.00 | 0.900 | 1.100 | 1.259 |",
        "| ss_1v62_125c | yes | yes | yes |",
        "least gain_db: ss_1v62_125c 74.00 dB of at least 60 dB",
        "least gain_vv: ss_1v62_125c 5011.9",
        "least gbw_hz: ss_1v62_125c 9.000 MHz",
        "least gain_min_swing_db: ss_1v62_125c 72.80 dB of at least 72.7 dB",
        "res/cap low at ss_cold and high at ss_1v62_m40c_high: the same five figures",
        "every point holds every limit",
    ] {
        assert!(text.contains(line), "no '{}' in\n{}", line, text);
    }
}

#[test]
fn a_passive_corner_that_moves_a_figure_is_shown() {
    let results = results_with("rescap-differs", |text| {
        set_field(&text, "ss_1v62_m40c_high", "pm_deg", "64.7")
    });
    let text = accepted(&summary(&sizing_case(), &results));
    assert!(
        text.contains("res/cap low at ss_cold and high at ss_1v62_m40c_high: figures differ"),
        "{}",
        text
    );
}

// LIMITS
/// One figure of ss_1v62_125c just past its limit gives exit 3 and the row's miss,
/// and just inside it (or on it) a pass.
fn limit_case(test: &str, column: &str, past: &str, inside: &[&str], limits: &str, says: &str, row_name: &str) {
    let results = results_with(&format!("{test}-past"), |text| {
        set_field(&text, "ss_1v62_125c", column, past)
    });
    let output = summary(&sizing_case(), &results);
    let text = stdout(&output);
    assert_eq!(output.status.code(), Some(3), "{}", text);
    assert_eq!(
        limits_row(&text, "ss_1v62_125c"),
        format!("| ss_1v62_125c | {limits} |")
    );
    assert_eq!(limits_row(&text, "tt"), "| tt | yes | yes | yes |");
    assert!(text.contains(says), "{}", text);
    assert_eq!(
        text.lines().last(),
        Some(format!("missed: ss_1v62_125c ({row_name})").as_str())
    );

    for (number, value) in inside.iter().enumerate() {
        let results = results_with(&format!("{test}-inside-{number}"), |text| {
            set_field(&text, "ss_1v62_125c", column, value)
        });
        let text = accepted(&summary(&sizing_case(), &results));
        assert_eq!(limits_row(&text, "ss_1v62_125c"), "| ss_1v62_125c | yes | yes | yes |");
        assert!(text.contains("every point holds every limit"), "{}", text);
    }
}

#[test]
fn a_gain_just_under_its_limit_misses() {
    limit_case(
        "gain",
        "gain_db",
        "59.99",
        &["60.01", "60"],
        "no | yes | yes",
        "misses: ss_1v62_125c ota_gain, gain 59.99 dB under 60 dB",
        "ota_gain",
    );
}

#[test]
fn a_phase_margin_just_under_its_limit_misses() {
    limit_case(
        "phase",
        "pm_deg",
        "59.9",
        &["60.1", "60"],
        "yes | no | yes",
        "misses: ss_1v62_125c ota_phase_margin, PM 59.90 deg under 60 deg",
        "ota_phase_margin",
    );
}

#[test]
fn a_swing_gain_just_under_its_limit_misses() {
    limit_case(
        "swing",
        "gain_min_swing_db",
        "72.69",
        &["72.71", "72.7"],
        "yes | yes | no",
        "misses: ss_1v62_125c ota_swing_gain, least swing gain 72.69 dB under 72.7 dB",
        "ota_swing_gain",
    );
}

#[test]
fn the_last_line_names_every_point_and_row_that_misses() {
    let results = results_with("many-misses", |text| {
        let text = set_field(&text, "ss_cold", "pm_deg", "58");
        let text = set_field(&text, "ss_1v62_125c", "gain_db", "59");
        set_field(&text, "ss_1v62_125c", "gain_min_swing_db", "62.53")
    });
    let output = summary(&sizing_case(), &results);
    assert_eq!(output.status.code(), Some(3));
    assert_eq!(
        stdout(&output).lines().last(),
        Some("missed: ss_cold (ota_phase_margin); ss_1v62_125c (ota_gain, ota_swing_gain)")
    );
}

// LEAST PICKS
// For each figure, tt and fs_1v80_27c hold the two least values, first one way and
// then the other, and each in both orders of the lines.
#[test]
fn least_picks_do_not_depend_on_the_order_of_the_lines() {
    let extra = "fs_1v80_27c\tfs\t1.8\t27\tnom\t79.5\t9440.6\t1.3e7\t66\t76\n";
    let cases = [
        ("gain_db", "61.5", "61.25", "least gain_db: {} 61.25 dB"),
        ("gain_vv", "1200", "1100", "least gain_vv: {} 1100.0"),
        ("gbw_hz", "2.5e6", "2.4e6", "least gbw_hz: {} 2.400 MHz"),
        ("pm_deg", "61.5", "60.5", "least pm_deg: {} 60.50 deg"),
        (
            "gain_min_swing_db",
            "72.78",
            "72.75",
            "least gain_min_swing_db: {} 72.75 dB",
        ),
    ];
    for (number, (column, higher, lower, says)) in cases.iter().enumerate() {
        for (order, (tt_value, fs_value, least)) in [(higher, lower, "fs_1v80_27c"), (lower, higher, "tt")]
            .iter()
            .enumerate()
        {
            let forward = results_with(&format!("least-{number}-{order}"), |text| {
                let text = set_field(&(text + extra), "tt", column, tt_value);
                set_field(&text, "fs_1v80_27c", column, fs_value)
            });
            let backward = results_with(&format!("least-{number}-{order}-reversed"), |_| {
                reversed(&fs::read_to_string(&forward).unwrap())
            });
            let expected = says.replace("{}", least);
            for results in [&forward, &backward] {
                let text = accepted(&summary(&sizing_case(), results));
                assert!(text.contains(&expected), "no '{}' in\n{}", expected, text);
            }
        }
    }
}

#[test]
fn a_tie_goes_to_the_name_that_sorts_first_in_either_order() {
    let results = results_case();
    let backward = results_with("tie-reversed", |text| reversed(&text));
    for file in [&results, &backward] {
        let text = accepted(&summary(&sizing_case(), file));
        assert!(
            text.contains("least pm_deg: ss_1v62_m40c_high 64.60 deg of at least 60 deg"),
            "{}",
            text
        );
    }
}

// REFUSED SUMMARIES
#[test]
fn garbled_or_missing_results_are_refused() {
    let cases: [Edit; 9] = [
        (
            "garbled-gain",
            |text| set_field(&text, "ff_hot", "gain_db", "78.O6"),
            "not a number",
        ),
        (
            "empty-gbw",
            |text| set_field(&text, "ff_hot", "gbw_hz", ""),
            "not a number",
        ),
        (
            "zero-gbw",
            |text| set_field(&text, "tt", "gbw_hz", "0"),
            "must be positive",
        ),
        (
            "rescap",
            |text| set_field(&text, "tt", "rescap", "typ"),
            "is not nom, low or high",
        ),
        ("short", |text| text.replace("\t72.8\n", "\n"), "has not 10 fields"),
        (
            "twice",
            |text| text.clone() + text.lines().nth(1).unwrap() + "\n",
            "tt appears twice",
        ),
        (
            "header",
            |text| text.replacen("pm_deg", "pm", 1),
            "header is not that of results.tsv",
        ),
        (
            "only-header",
            |text| text.lines().next().unwrap().to_string() + "\n",
            "no results",
        ),
        ("empty", |_| String::new(), "no results"),
    ];
    for (name, edit, says) in cases {
        let results = results_with(name, edit);
        let output = summary(&sizing_case(), &results);
        assert_eq!(output.status.code(), Some(1), "{name}");
        refused(&output, says);
    }
    let output = summary(&sizing_case(), &scratch("no-results").join("results.tsv"));
    assert!(!output.status.success() && output.status.code() != Some(3));
}

#[test]
fn a_garbled_or_incomplete_sizing_is_refused() {
    let cases: [Edit; 9] = [
        (
            "no-tt",
            |text| text.replace("[ota.predicted.tt]", "[ota.other]"),
            "no [ota.predicted.tt] in the sizing",
        ),
        (
            "no-gain",
            |text| text.replace("gain_vv = 10000.0\n", ""),
            "[ota.predicted.ss_cold] has no gain_vv",
        ),
        (
            "no-swing",
            |text| text.replace("gain_swing_db = 72.0\n", ""),
            "[ota.predicted.ff_hot] has no gain_swing_db",
        ),
        (
            "garbled-gbw",
            |text| text.replace("gbw_hz = 12500000.0", "gbw_hz = 12.5 MHz"),
            "gbw_hz of tt is '12.5 MHz', not a number",
        ),
        (
            "zero-gain",
            |text| text.replace("gain_vv = 8000.0", "gain_vv = 0"),
            "gain_vv and gbw_hz of tt must be positive",
        ),
        (
            "twice",
            |text| text.clone() + "\n[ota.predicted.tt]\ngain_vv = 1\n",
            "[ota.predicted.tt] appears twice",
        ),
        (
            "crossing-and-corner",
            |text| text.clone() + "\n[ota.crossing.tt]\ngain_vv = 1\n",
            "[ota.crossing.tt] appears twice, or as both a corner and a crossing",
        ),
        (
            "crossing-no-swing",
            |text| text.replace("gain_swing_db = 73.0\n", ""),
            "[ota.crossing.ff_1v62_125c] has no gain_swing_db",
        ),
        (
            "reference-as-crossing",
            |text| text.replace("[ota.predicted.tt]", "[ota.crossing.tt]"),
            "no [ota.predicted.tt] in the sizing",
        ),
    ];
    for (name, edit, says) in cases {
        let sizing = edited(name, "sizing.toml", edit);
        let output = summary(&sizing, &results_case());
        assert_eq!(output.status.code(), Some(1), "{name}");
        refused(&output, says);
    }
}

#[test]
fn a_missing_or_garbled_limit_is_refused() {
    for (swing, says) in [
        ("", "swing_min_db is '', not a number"),
        ("72.7dB", "'72.7dB', not a number"),
    ] {
        let output = summary_with(&sizing_case(), &results_case(), swing);
        assert_eq!(output.status.code(), Some(1));
        refused(&output, says);
    }
}

// SPECIFICATION ROWS
fn spec_limit(row: &str, bound: &str, files: &[&Path]) -> Output {
    awk(
        SPEC,
        &["tag=test", &format!("row={row}"), &format!("bound={bound}")],
        files,
    )
}

fn spec_min(row: &str, files: &[&Path]) -> Output {
    spec_limit(row, "min", files)
}

fn spec_files() -> (PathBuf, PathBuf) {
    (
        Path::new(CASES).join("frontend.toml"),
        Path::new(CASES).join("frontend.limits.toml"),
    )
}

#[test]
fn a_row_gives_its_min() {
    let (own, limits) = spec_files();
    for (row, min) in [
        ("ota_gain", "60\n"),
        ("ota_phase_margin", "60\n"),
        ("ota_swing_gain", "72.7\n"),
    ] {
        assert_eq!(accepted(&spec_min(row, &[&own, &limits])), min);
    }
}

#[test]
fn a_missing_doubled_or_garbled_row_is_refused() {
    let (own, limits) = spec_files();
    refused(
        &spec_min("ota_swing_gain", &[&limits]),
        "no [[spec]] named ota_swing_gain",
    );
    refused(
        &spec_min("ota_gain", &[&own, &limits, &limits]),
        "[[spec]] ota_gain appears 2 times",
    );
    refused(
        &spec_min("comparator_kickback", &[&own]),
        "[[spec]] comparator_kickback has no min",
    );
    let garbled = edited("spec-garbled", "frontend.toml", |text| {
        text.replace("min = 72.7", "min = \"72.7 dB\"")
    });
    refused(&spec_min("ota_swing_gain", &[&garbled]), "is '72.7 dB', not a number");
    let moved = edited("spec-other-table", "frontend.toml", |text| {
        text.replace("min = 72.7", "[ota_swing_gain.limits]\nmin = 72.7")
    });
    refused(&spec_min("ota_swing_gain", &[&moved]), "has no min");
    refused(&spec_min("", &[&own]), "no row asked for");
    let output = spec_min("ota_gain", &[&scratch("no-spec").join("frontend.toml")]);
    assert!(!output.status.success());
}

#[test]
fn a_row_gives_its_max_and_a_bound_must_be_named() {
    let (own, limits) = spec_files();
    assert_eq!(
        accepted(&spec_limit("comparator_kickback", "max", &[&own, &limits])),
        "70\n"
    );
    assert_eq!(
        accepted(&spec_limit("ota_gain_agreement", "max", &[&own, &limits])),
        "1.3\n"
    );
    assert_eq!(
        accepted(&spec_limit("ota_gain_agreement", "min", &[&own, &limits])),
        "0.7\n"
    );
    refused(
        &spec_limit("ota_swing_gain", "max", &[&own, &limits]),
        "[[spec]] ota_swing_gain has no max",
    );
    for bound in ["", "mid"] {
        refused(
            &spec_limit("ota_gain", bound, &[&own, &limits]),
            &format!("bound '{bound}' is not min or max"),
        );
    }
}

// SCRIPT TREE
// The script runs in a copy of the repository's layout with a stand-in ngspice
// that prints the canned log of the deck's point, and a kit library with the
// process sections and empty model files, so no simulation is run.
fn tree(test: &str) -> PathBuf {
    let root = scratch(&format!("tree-{test}"));
    copy_tree(
        &root,
        &[
            SCRIPT,
            FIGURES,
            SUMMARY,
            SPEC,
            "benches/crossing/models.awk",
            "benches/ota_ac.sp",
        ],
        &[
            ("tests/cases/crossing_ota/bias.spice", "build/bench/bias.spice"),
            ("tests/cases/crossing_ota/sizing.toml", "build/sizing.toml"),
            ("tests/cases/crossing_ota/ota.spice", "build/netlist/ota.spice"),
            ("tests/cases/crossing_ota/frontend.toml", "signoff/frontend.toml"),
            (
                "tests/cases/crossing_ota/frontend.limits.toml",
                "signoff/frontend.limits.toml",
            ),
            ("tests/cases/crossing_ota/logs/default.txt", "logs/default.txt"),
            ("tests/cases/crossing_ota/ngspice", "bin/ngspice"),
        ],
    );
    kit(&root, |process| {
        format!(
            ".lib {process}\n.param MC_MM_SWITCH=0\n.include continuous/parameters_fet_{process}.spice\n\
             .include continuous/parameters_res_nom.spice\n.include continuous/parameters_cap_nom.spice\n\
             .include continuous/models_fet.spice\n.include corners/{process}.spice\n\
             .include rescap/res_typical__cap_typical.spice\n\
             .include rescap/res_typical__cap_typical__lin.spice\n.endl {process}\n\n\
             .lib {process}_mm\n.param MC_MM_SWITCH=1\n.include continuous/parameters_fet_{process}.spice\n.endl {process}_mm\n\n"
        )
    });
    root
}

/// A canned log for one point only, from the default log after an edit.
fn point_log(root: &Path, point: &str, edit: impl Fn(String) -> String) {
    fs::write(root.join(format!("logs/{point}.txt")), edit(case("logs/default.txt"))).unwrap();
}

fn crossing_with(root: &Path, arguments: &[&str]) -> Output {
    RUNNER.run(root, arguments)
}

fn crossing(root: &Path) -> Output {
    crossing_with(root, &["4"])
}

// GOOD RUN
#[test]
fn a_stubbed_run_summarises_every_point() {
    let root = tree("good");
    let text = accepted(&crossing(&root));
    assert!(
        text.contains("bias vcm = 0.8 V, swing = 0.29 V, ibias = 2u, cload = 233f"),
        "{}",
        text
    );
    assert!(
        text.contains("ota_gain 60 dB, ota_phase_margin 60 deg, ota_swing_gain 72.7 dB"),
        "{}",
        text
    );
    assert!(
        text.contains("12 runs, one a point without mismatch, 4 at a time"),
        "{}",
        text
    );

    let gain_vv = figure("gain_vv");
    let gbw_hz = figure("gbw_hz");
    let swing_db = figure("gain_min_swing_db");
    for (point, process, vdd, temp, rescap) in POINTS {
        let ratios = if ["tt", "ss_cold", "ff_hot", "ff_1v62_125c"].contains(&point) {
            format!(
                "{:.3} | {:.3} | {:.3}",
                gain_vv / predicted(point, "gain_vv"),
                gbw_hz / predicted(point, "gbw_hz"),
                10f64.powf((swing_db - predicted(point, "gain_swing_db")) / 20.0)
            )
        } else {
            "none | none | none".to_string()
        };
        let expected = format!(
            "| {point} | {process} | {vdd} | {temp} | {rescap} | {:.2} | {:.1} | {:.3} | {:.2} | {:.2} | {ratios} |",
            figure("gain_db"),
            gain_vv,
            gbw_hz / 1e6,
            figure("pm_deg"),
            swing_db
        );
        assert_eq!(row(&text, point), expected);
        assert_eq!(limits_row(&text, point), format!("| {point} | yes | yes | yes |"));
        assert!(root.join(format!("out/run/{point}/result.tsv")).is_file());
    }
    assert!(
        text.contains("res/cap low at ss_cold and high at ss_1v62_m40c_high: the same five figures"),
        "{}",
        text
    );
    assert!(
        text.contains("res/cap low at ff_hot and high at ff_1v98_125c_high: the same five figures"),
        "{}",
        text
    );
    assert!(text.contains("every point holds every limit"), "{}", text);

    let results = fs::read_to_string(root.join("out/results.tsv")).unwrap();
    assert_eq!(results.lines().count(), 1 + POINTS.len());
    assert_eq!(results.lines().next(), Some(HEADER));
    for name in ["ota.spice", "bias.spice", "ota_ac.sp", "sizing.toml", "summary.txt"] {
        assert!(root.join("out").join(name).is_file(), "no {name}");
    }
}

#[test]
fn a_deck_is_built_like_the_signoff_deck() {
    let root = tree("deck");
    accepted(&crossing(&root));
    let combined = root.join("pdk/sky130A/libs.tech/combined");
    let include = |file: &str| format!(".include {}", combined.join(file).display());

    let deck = fs::read_to_string(root.join("out/run/ss_1v62_m40c_high/ota_ac.sp")).unwrap();
    let lines: Vec<&str> = deck.lines().collect();
    assert_eq!(
        lines[0],
        "ota_ac at ss_1v62_m40c_high: ss, 1.62 V, -40 C, res high, cap high"
    );
    assert_eq!(lines[1], ".param MC_MM_SWITCH=0");
    assert_eq!(lines[2], include("continuous/parameters_fet_ss.spice"));
    assert_eq!(lines[3], include("continuous/parameters_res_high.spice"));
    assert_eq!(lines[4], include("continuous/parameters_cap_high.spice"));
    assert_eq!(lines[6], include("corners/ss.spice"));
    assert_eq!(lines[7], include("rescap/res_high__cap_high.spice"));
    assert_eq!(lines[8], include("rescap/res_high__cap_high__lin.spice"));
    assert_eq!(lines[9..11], [".temp -40", ".param vdd=1.62"]);
    assert_eq!(
        lines[11],
        format!(".include \"{}\"", root.join("out/ota.spice").display())
    );
    assert!(
        deck.contains(".param vref=0.1 vcm=0.8 ibias=2u cload=233f swing=0.29 cint=409.422f tclk=1000n"),
        "{}",
        deck
    );
    assert!(deck.contains("Xdut vdd 0 ibias inp inn out ota"), "{}", deck);
    assert!(!deck.contains("bias.spice") && !deck.contains("$ROOT"), "{}", deck);
    assert!(
        !deck.contains("MC_MM_SWITCH=1") && !deck.contains(".option seed"),
        "{}",
        deck
    );
    assert!(!deck.contains("ota_ac: open-loop DC gain"), "{}", deck);

    let low = fs::read_to_string(root.join("out/run/sf_1v62_125c/ota_ac.sp")).unwrap();
    assert!(low.contains(&include("continuous/parameters_fet_sf.spice")), "{}", low);
    assert!(low.contains(&include("continuous/parameters_res_low.spice")), "{}", low);
    assert!(low.contains(&include("rescap/res_low__cap_low__lin.spice")), "{}", low);
    let nominal = fs::read_to_string(root.join("out/run/fs_1v80_27c/ota_ac.sp")).unwrap();
    assert!(
        nominal.contains(&include("continuous/parameters_cap_nom.spice")),
        "{}",
        nominal
    );
    assert!(
        nominal.contains(&include("rescap/res_typical__cap_typical.spice")),
        "{}",
        nominal
    );
    assert!(nominal.contains(".temp 27\n.param vdd=1.8\n"), "{}", nominal);

    let init = fs::read_to_string(root.join("out/run/tt/.spiceinit")).unwrap();
    assert!(init.contains("set num_threads=1"), "{}", init);
}

// REFUSED RUNS
#[test]
fn a_point_past_a_limit_fails_the_run_with_exit_3() {
    let root = tree("miss");
    point_log(&root, "sf_1v62_125c", |log| {
        replace_figure(&log, "gain_min_swing_db", "63.67")
    });
    let output = crossing(&root);
    let text = stdout(&output);
    assert_eq!(output.status.code(), Some(3), "{}", text);
    refused(&output, "a point misses a limit");
    assert_eq!(limits_row(&text, "sf_1v62_125c"), "| sf_1v62_125c | yes | yes | no |");
    assert!(text.contains("missed: sf_1v62_125c (ota_swing_gain)"), "{}", text);
}

#[test]
fn a_bad_log_fails_the_run() {
    let root = tree("run-error");
    point_log(&root, "fs_1v62_m40c", |log| {
        log + "Error: ota_ac: |v(out)/v(inp)| does not cross 1 between 1 Hz and 1 GHz\n"
    });
    refused(&crossing(&root), "ngspice reported errors");

    let root = tree("run-missing-figure");
    point_log(&root, "ss_1v98_m40c", |log| log.replace("pm_deg = 66.5338\n", ""));
    refused(&crossing(&root), "no pm_deg");

    let root = tree("run-doubled-figure");
    point_log(&root, "tt", |log| log + "gain_db = 80\n");
    refused(&crossing(&root), "gain_db is printed twice");

    let root = tree("run-garbled-figure");
    point_log(&root, "ff_hot", |log| replace_figure(&log, "gbw_hz", "1.1685e+O7"));
    refused(&crossing(&root), "not a finite number");

    let root = tree("no-canned-log");
    fs::remove_file(root.join("logs/default.txt")).unwrap();
    refused(&crossing(&root), "ngspice failed");
}

#[test]
fn a_missing_swing_row_stops_the_script() {
    let cases: [Edit; 2] = [
        (
            "no-swing-row",
            |text| text.replace("name = \"ota_swing_gain\"", "name = \"ota_swing\""),
            "no [[spec]] named ota_swing_gain",
        ),
        (
            "no-swing-min",
            |text| text.replace("min = 72.7 # least gain over the output swing\n", ""),
            "[[spec]] ota_swing_gain has no min",
        ),
    ];
    for (name, edit, says) in cases {
        let root = tree(name);
        edit_file(&root.join("signoff/frontend.toml"), edit);
        refused(&crossing(&root), says);
        assert!(!root.join("out").exists());
    }

    let root = tree("no-limits-file");
    fs::remove_file(root.join("signoff/frontend.limits.toml")).unwrap();
    refused(&crossing(&root), "frontend.limits.toml not found");
}

#[test]
fn a_missing_or_garbled_bias_stops_the_script() {
    let root = tree("no-bias");
    fs::remove_file(root.join("build/bench/bias.spice")).unwrap();
    refused(&crossing(&root), "build/bench/bias.spice not found");
    assert!(!root.join("out").exists());

    for (name, bias) in [
        ("bias-no-cload", ".param vcm=0.8 ibias=2u\n"),
        ("bias-unit", ".param vcm=0.8 ibias=2uA cload=233f\n"),
        ("bias-other-line", ".param vcm=0.8 ibias=2u cload=233f\nvcm 0 0.8\n"),
    ] {
        let root = tree(name);
        fs::write(root.join("build/bench/bias.spice"), bias).unwrap();
        refused(&crossing(&root), "no bias in");
        assert!(!root.join("out").exists());
    }
}

#[test]
fn a_netlist_with_other_ports_is_refused() {
    let root = tree("ports");
    edit_file(&root.join("build/netlist/ota.spice"), |text| {
        text.replace("+ INP INN OUT", "+ INN INP OUT")
    });
    refused(
        &crossing(&root),
        "has ports 'VDD VSS IBIAS INN INP OUT', the bench expects 'VDD VSS IBIAS INP INN OUT'",
    );
    assert!(!root.join("out").exists());

    let root = tree("no-netlist");
    fs::remove_file(root.join("build/netlist/ota.spice")).unwrap();
    refused(&crossing(&root), "ota.spice not found");
}

#[test]
fn a_missing_kit_file_section_or_tool_stops_the_script() {
    let root = tree("no-kit-file");
    fs::remove_file(root.join("pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice")).unwrap();
    refused(&crossing(&root), "res_high__cap_high__lin.spice not found");
    assert!(!root.join("out/run/tt").exists());

    let root = tree("no-section");
    edit_file(&root.join("pdk/sky130A/libs.tech/combined/sky130.lib.spice"), |text| {
        text.replace(".lib fs\n", ".lib fx\n")
    });
    refused(&crossing(&root), "no single section fs");

    let root = tree("wrong-kit");
    let output = RUNNER
        .command(&root)
        .arg("4")
        .env("PDK_ROOT", root.join("nokit"))
        .env("PATH", stub_path(&root))
        .output()
        .unwrap();
    refused(&output, "nokit/sky130A/libs.tech/combined/sky130.lib.spice not found");

    RUNNER.refuses_a_missing_library_or_ngspice(tree, &["4"]);
}

#[test]
fn bad_arguments_are_refused() {
    let root = tree("arguments");
    for arguments in [&["0"][..], &[], &["x"], &[""], &["-2"], &["4", "extra"]] {
        let output = crossing_with(&root, arguments);
        assert_eq!(output.status.code(), Some(2), "{:?}", arguments);
        refused(&output, "usage:");
    }
    assert!(!root.join("out").exists());
}
