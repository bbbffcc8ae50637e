mod common;
use common::crossing::{
    Runner, awk, copy_tree, edit_file, figure, figures_awk, kit, limits_row, replace_figure, row, sizing_value,
};
use common::{accepted, refused, stdout};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const CASES: &str = "tests/cases/crossing_comparator";
const SCRIPT: &str = "benches/crossing/comparator_offset.sh";
const FIGURES: &str = "benches/crossing/comparator_offset_figures.awk";
const SUMMARY: &str = "benches/crossing/comparator_offset_summary.awk";
const SAMPLES: usize = 3;
const RUNNER: Runner = Runner {
    script: SCRIPT,
    netlist: "build/netlist/comparator.spice",
    logs: ("STUB_LOGS", "logs"),
};

const POINTS: [(&str, &str, &str, &str, &str); 13] = [
    ("tt", "tt", "1.8", "27", "nom"),
    ("ss_cold", "ss", "1.62", "-40", "low"),
    ("ff_hot", "ff", "1.98", "125", "low"),
    ("ss_1v62_m40c", "ss", "1.62", "-40", "nom"),
    ("ff_1v62_125c", "ff", "1.62", "125", "nom"),
    ("ss_1v62_125c", "ss", "1.62", "125", "nom"),
    ("sf_1v62_125c", "sf", "1.62", "125", "nom"),
    ("fs_1v62_m40c", "fs", "1.62", "-40", "nom"),
    ("ss_1v98_m40c", "ss", "1.98", "-40", "nom"),
    ("ss_1v62_m40c_high", "ss", "1.62", "-40", "high"),
    ("ff_1v98_125c_high", "ff", "1.98", "125", "high"),
    ("sf_1v80_27c", "sf", "1.8", "27", "nom"),
    ("fs_1v80_27c", "fs", "1.8", "27", "nom"),
];

// HELPERS
fn scratch(name: &str) -> PathBuf {
    common::scratch("crossing_comparator", name)
}

fn canned(seed: usize) -> String {
    fs::read_to_string(Path::new(CASES).join(format!("logs/seed_{seed}.txt"))).unwrap()
}

fn predicted(corner: &str, name: &str) -> f64 {
    let text = fs::read_to_string(Path::new(CASES).join("sizing.toml")).unwrap();
    sizing_value(&text, &format!("[comparator.predicted.{corner}]"), name)
}

fn sample_sigma(values: &[f64]) -> f64 {
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    (values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (count - 1.0)).sqrt()
}

// SCRIPT TREE
// The script runs in a copy of the repository's layout with a stand-in ngspice
// that prints the canned log of the deck's point and seed, and a kit library
// with the mismatch sections and empty model files, so no simulation is run.
fn tree(test: &str) -> PathBuf {
    let root = scratch(&format!("tree-{test}"));
    copy_tree(
        &root,
        &[
            SCRIPT,
            FIGURES,
            SUMMARY,
            "benches/crossing/spec_limit.awk",
            "benches/crossing/models.awk",
            "benches/comparator_offset.sp",
        ],
        &[
            ("tests/cases/crossing_comparator/frontend.toml", "signoff/frontend.toml"),
            (
                "tests/cases/crossing_comparator/frontend.limits.toml",
                "signoff/frontend.limits.toml",
            ),
            ("tests/cases/crossing_comparator/bias.spice", "build/bench/bias.spice"),
            ("tests/cases/crossing_comparator/sizing.toml", "build/sizing.toml"),
            (
                "tests/cases/crossing_comparator/comparator.spice",
                "build/netlist/comparator.spice",
            ),
            ("tests/cases/crossing_comparator/ngspice", "bin/ngspice"),
        ],
    );
    fs::create_dir_all(root.join("logs")).unwrap();
    for seed in 1..=SAMPLES {
        fs::write(root.join(format!("logs/seed_{seed}.txt")), canned(seed)).unwrap();
    }
    kit(&root, |process| {
        format!(
            ".lib {process}_mm\n.param MC_MM_SWITCH=1\n.include continuous/parameters_fet_{process}.spice\n\
             .include continuous/parameters_res_nom.spice\n.include continuous/parameters_cap_nom.spice\n\
             .include continuous/models_fet.spice\n.include rescap/res_typical__cap_typical.spice\n\
             .include rescap/res_typical__cap_typical__lin.spice\n.endl {process}_mm\n\n"
        )
    });
    root
}

/// A canned log for one point and seed only, from the seed's own log after an edit.
fn point_log(root: &Path, point: &str, seed: usize, edit: impl Fn(String) -> String) {
    fs::write(root.join(format!("logs/{point}_seed_{seed}.txt")), edit(canned(seed))).unwrap();
}

fn crossing_with(root: &Path, arguments: &[&str]) -> Output {
    RUNNER.run(root, arguments)
}

fn crossing(root: &Path) -> Output {
    crossing_with(root, &["4", &SAMPLES.to_string()])
}

// GOOD RUN
#[test]
fn a_stubbed_run_summarises_every_point() {
    let root = tree("good");
    let text = accepted(&crossing(&root));
    assert!(
        text.contains("bias vcm = 0.8 V, ibias = 2u, cint = 409.422f, tclk = 1000n"),
        "{}",
        text
    );
    assert!(text.contains("sample standard deviation (n - 1)"), "{}", text);

    let logs: Vec<String> = (1..=SAMPLES).map(canned).collect();
    let values = |name: &str| logs.iter().map(|log| figure(log, name)).collect::<Vec<f64>>();
    let greatest = |name: &str| {
        let all = values(name);
        let (index, value) = all
            .iter()
            .enumerate()
            .fold((0, f64::MIN), |best, (k, &v)| if v > best.1 { (k, v) } else { best });
        (index + 1, value)
    };
    let sigma = sample_sigma(&values("offset_mv"));
    let (hysteresis_seed, hysteresis) = greatest("hysteresis_mv");
    let (kick_seed, kick) = greatest("kickback_uv");
    let (delay_seed, delay) = greatest("delay_small_ns");
    for (point, process, vdd, temp, rescap) in POINTS {
        let (sigma_ratio, kick_ratio) = if ["tt", "ss_cold", "ff_hot"].contains(&point) {
            (
                format!("{:.3}", sigma / predicted(point, "offset_sigma_mv")),
                format!("{:.3}", kick / predicted(point, "kickback_uv")),
            )
        } else {
            ("-".to_string(), "-".to_string())
        };
        let expected = format!(
            "| {point} | {process} | {vdd} | {temp} | {rescap} | {SAMPLES} | {sigma:.3} | {sigma_ratio} | {hysteresis:.5} | \
             {hysteresis_seed} | {kick:.2} | {kick_seed} | {kick_ratio} | {delay:.2} | {delay_seed} |"
        );
        assert_eq!(row(&text, point), expected);
        assert_eq!(
            limits_row(&text, point),
            format!("| {point} | yes | yes | 0 | yes | 0 | yes | 0 |")
        );
    }
    assert!(text.contains("every point holds every limit"), "{}", text);

    let results = fs::read_to_string(root.join("out/results.tsv")).unwrap();
    assert_eq!(results.lines().count(), 1 + POINTS.len() * SAMPLES);
    assert!(
        results.contains("ss_cold\tss\t1.62\t-40\tlow\t2\t-1.40372\t0.01239\t"),
        "{}",
        results
    );
    for point in POINTS.map(|point| point.0) {
        for seed in 1..=SAMPLES {
            assert!(root.join(format!("out/run/{point}/{seed}/result.tsv")).is_file());
        }
    }
}

#[test]
fn a_sample_deck_is_built_like_the_signoff_deck() {
    let root = tree("deck");
    accepted(&crossing(&root));
    let combined = root.join("pdk/sky130A/libs.tech/combined");
    let include = |file: &str| format!(".include {}", combined.join(file).display());

    let deck = fs::read_to_string(root.join("out/run/ss_1v62_m40c_high/2/comparator_offset.sp")).unwrap();
    let lines: Vec<&str> = deck.lines().collect();
    assert_eq!(
        lines[0],
        "comparator_offset at ss_1v62_m40c_high: ss, 1.62 V, -40 C, res high, cap high, seed 2"
    );
    assert_eq!(lines[1], ".param MC_MM_SWITCH=1");
    assert_eq!(lines[2], include("continuous/parameters_fet_ss.spice"));
    assert_eq!(lines[3], include("continuous/parameters_res_high.spice"));
    assert_eq!(lines[4], include("continuous/parameters_cap_high.spice"));
    assert_eq!(lines[6], include("rescap/res_high__cap_high.spice"));
    assert_eq!(lines[7], include("rescap/res_high__cap_high__lin.spice"));
    assert_eq!(lines[8..11], [".option seed=2", ".temp -40", ".param vdd=1.62"]);
    assert_eq!(
        lines[11],
        format!(".include \"{}\"", root.join("out/comparator.spice").display())
    );
    assert!(
        deck.contains(".param vref=0.1 vcm=0.8 ibias=2u cload=233f cint=409.422f tclk=1000n"),
        "{}",
        deck
    );
    assert!(!deck.contains("bias.spice"), "{}", deck);
    assert!(!deck.contains("$ROOT"), "{}", deck);
    assert!(!deck.contains("comparator_offset: input offset"), "{}", deck);

    let low = fs::read_to_string(root.join("out/run/ss_cold/1/comparator_offset.sp")).unwrap();
    assert!(low.contains(&include("continuous/parameters_res_low.spice")), "{}", low);
    assert!(low.contains(&include("rescap/res_low__cap_low__lin.spice")), "{}", low);
    let nominal = fs::read_to_string(root.join("out/run/fs_1v80_27c/3/comparator_offset.sp")).unwrap();
    assert!(
        nominal.contains(&include("continuous/parameters_fet_fs.spice")),
        "{}",
        nominal
    );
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
    assert!(
        nominal.contains(".option seed=3\n.temp 27\n.param vdd=1.8\n"),
        "{}",
        nominal
    );

    let init = fs::read_to_string(root.join("out/run/tt/1/.spiceinit")).unwrap();
    assert!(init.contains("set num_threads=1"), "{}", init);
}

// LIMITS
/// A point whose sample 2 log has one figure changed: exit 3 and a miss past the limit, a pass inside it.
fn limit_case(test: &str, name: &str, past: &str, inside: &str, limits: &str, says: &str) {
    let root = tree(&format!("{test}-past"));
    point_log(&root, "fs_1v80_27c", 2, |log| replace_figure(&log, name, past));
    let output = crossing(&root);
    let text = stdout(&output);
    assert_eq!(output.status.code(), Some(3), "{}", text);
    refused(&output, "a point misses a limit");
    assert_eq!(limits_row(&text, "fs_1v80_27c"), format!("| fs_1v80_27c | {limits} |"));
    assert_eq!(
        limits_row(&text, "sf_1v80_27c"),
        "| sf_1v80_27c | yes | yes | 0 | yes | 0 | yes | 0 |"
    );
    assert!(text.contains(says), "{}", text);
    assert!(!text.contains("every point holds"), "{}", text);

    let root = tree(&format!("{test}-inside"));
    point_log(&root, "fs_1v80_27c", 2, |log| replace_figure(&log, name, inside));
    let text = accepted(&crossing(&root));
    assert_eq!(
        limits_row(&text, "fs_1v80_27c"),
        "| fs_1v80_27c | yes | yes | 0 | yes | 0 | yes | 0 |"
    );
    assert!(text.contains("every point holds every limit"), "{}", text);
}

#[test]
fn hysteresis_just_past_its_limit_misses() {
    limit_case(
        "hysteresis",
        "hysteresis_mv",
        "0.0701",
        "0.0699",
        "yes | no | 1 | yes | 0 | yes | 0",
        "misses: fs_1v80_27c hysteresis over 0.07 mV in 1 of 3 samples",
    );
}

#[test]
fn kickback_just_past_its_limit_misses() {
    limit_case(
        "kick",
        "kickback_uv",
        "70.01",
        "69.99",
        "yes | yes | 0 | no | 1 | yes | 0",
        "misses: fs_1v80_27c kick over 70 uV in 1 of 3 samples",
    );
}

#[test]
fn a_slow_decision_just_past_its_limit_misses() {
    limit_case(
        "delay",
        "delay_small_ns",
        "498.01",
        "497.99",
        "yes | yes | 0 | yes | 0 | no | 1",
        "misses: fs_1v80_27c delay_small over 498 ns in 1 of 3 samples",
    );
}

// Offsets of -d, 0 and +d have a sample sigma of exactly d.
#[test]
fn an_offset_sigma_just_past_its_limit_misses() {
    let spread = |root: &Path, d: &str| {
        for (seed, offset) in [(1, format!("-{d}")), (2, "0".to_string()), (3, d.to_string())] {
            point_log(root, "ss_1v62_125c", seed, |log| {
                replace_figure(&log, "offset_mv", &offset)
            });
        }
    };
    let root = tree("sigma-past");
    spread(&root, "5.0001");
    let output = crossing(&root);
    let text = stdout(&output);
    assert_eq!(output.status.code(), Some(3), "{}", text);
    assert_eq!(
        limits_row(&text, "ss_1v62_125c"),
        "| ss_1v62_125c | no | yes | 0 | yes | 0 | yes | 0 |"
    );
    assert!(
        text.contains("misses: ss_1v62_125c offset sigma 5.000 mV over 5 mV"),
        "{}",
        text
    );
    assert!(
        text.contains("worst offset sigma: ss_1v62_125c 5.000 mV of 5 mV"),
        "{}",
        text
    );

    let root = tree("sigma-inside");
    spread(&root, "4.9999");
    let text = accepted(&crossing(&root));
    assert_eq!(
        limits_row(&text, "ss_1v62_125c"),
        "| ss_1v62_125c | yes | yes | 0 | yes | 0 | yes | 0 |"
    );
}

// The limits come from the rows of the tree's signoff files, so a tighter own row moves the kick limit.
#[test]
fn the_limits_follow_the_specification_rows() {
    let root = tree("tight-kick");
    edit_file(&root.join("signoff/frontend.toml"), |text| {
        text.replace("max = 70 # in every sample", "max = 57.7 # in every sample")
    });
    point_log(&root, "fs_1v80_27c", 2, |log| {
        replace_figure(&log, "kickback_uv", "57.71")
    });
    let output = crossing(&root);
    let text = stdout(&output);
    assert_eq!(output.status.code(), Some(3), "{}", text);
    assert!(
        text.contains("comparator_offset 5 mV, comparator_hysteresis 0.07 mV, comparator_kickback 57.7 uV"),
        "{}",
        text
    );
    assert!(
        text.contains("misses: fs_1v80_27c kick over 57.7 uV in 1 of 3 samples"),
        "{}",
        text
    );
}

#[test]
fn a_missing_limit_row_or_file_stops_the_script() {
    for (name, file, from, to, says) in [
        (
            "no-kick-row",
            "signoff/frontend.toml",
            "name = \"comparator_kickback\"",
            "name = \"comparator_kick\"",
            "no [[spec]] named comparator_kickback",
        ),
        (
            "no-hysteresis-max",
            "signoff/frontend.toml",
            "max = 0.070\n",
            "",
            "[[spec]] comparator_hysteresis has no max",
        ),
        (
            "garbled-offset-max",
            "signoff/frontend.limits.toml",
            "max = 5\n",
            "max = \"5 mV\"\n",
            "is '5 mV', not a number",
        ),
    ] {
        let root = tree(name);
        edit_file(&root.join(file), |text| {
            assert!(text.contains(from), "{}", text);
            text.replace(from, to)
        });
        refused(&crossing(&root), says);
        assert!(!root.join("out").exists());
    }

    let root = tree("no-own-rows");
    fs::remove_file(root.join("signoff/frontend.toml")).unwrap();
    refused(&crossing(&root), "frontend.toml not found");
}

// WORST PICKS
// Seed 1 and seed 3 of one point trade the greatest hysteresis and kick, first one
// way and then the other, and seed 2 stays below both.
#[test]
fn the_greatest_hysteresis_and_kick_keep_their_seeds() {
    for (test, first, third, hysteresis_seed, kick_seed) in [
        ("worst-low-seed", ("0.0512", "61.5"), ("0.0433", "64.25"), 1, 3),
        ("worst-high-seed", ("0.0433", "64.25"), ("0.0512", "61.5"), 3, 1),
    ] {
        let root = tree(test);
        for (seed, (hysteresis, kick)) in [(1, first), (3, third)] {
            point_log(&root, "sf_1v62_125c", seed, |log| {
                replace_figure(&replace_figure(&log, "hysteresis_mv", hysteresis), "kickback_uv", kick)
            });
        }
        let text = accepted(&crossing(&root));
        let fields: Vec<String> = row(&text, "sf_1v62_125c").split(" | ").map(str::to_string).collect();
        let expected = [
            "0.05120".to_string(),
            hysteresis_seed.to_string(),
            "64.25".to_string(),
            kick_seed.to_string(),
        ];
        assert_eq!(fields[8..12], expected, "{}", text);
        assert!(
            text.contains(&format!(
                "worst hysteresis: sf_1v62_125c seed {hysteresis_seed} 0.05120 mV of 0.07 mV"
            )),
            "{}",
            text
        );
        assert!(
            text.contains(&format!("worst kick: sf_1v62_125c seed {kick_seed} 64.25 uV of 70 uV")),
            "{}",
            text
        );
    }
}

#[test]
fn the_summary_does_not_depend_on_the_order_of_the_rows() {
    let root = tree("order");
    point_log(&root, "ff_hot", 3, |log| {
        replace_figure(&log, "hysteresis_mv", "0.0301")
    });
    accepted(&crossing(&root));
    let results = fs::read_to_string(root.join("out/results.tsv")).unwrap();
    let mut lines: Vec<&str> = results.lines().collect();
    lines[1..].reverse();
    let reversed = root.join("reversed.tsv");
    fs::write(&reversed, lines.join("\n") + "\n").unwrap();
    let forward = accepted(&summary(&root.join("build/sizing.toml"), &root.join("out/results.tsv")));
    let backward = accepted(&summary(&root.join("build/sizing.toml"), &reversed));
    assert_eq!(row(&forward, "ff_hot"), row(&backward, "ff_hot"));
    assert_eq!(row(&backward, "ff_hot").split(" | ").nth(9), Some("3"), "{}", backward);
    assert!(
        backward.contains("worst hysteresis: ff_hot seed 3 0.03010 mV of 0.07 mV"),
        "{}",
        backward
    );
}

fn summary(sizing: &Path, results: &Path) -> Output {
    let variables = [
        "references=tt ss_cold ff_hot",
        &format!("samples={SAMPLES}"),
        "max_sigma_mv=5",
        "max_hysteresis_mv=0.070",
        "max_kickback_uv=70",
        "max_delay_small_ns=498",
    ];
    awk(SUMMARY, &variables, &[sizing, results])
}

// REFUSED LOGS
fn figures(log: &Path) -> Output {
    let variables = [
        "point=fs_1v80_27c",
        "process=fs",
        "vdd=1.8",
        "temp=27",
        "rescap=nom",
        "seed=2",
    ];
    figures_awk(FIGURES, &variables, log)
}

fn edited_log(test: &str, edit: impl Fn(String) -> String) -> PathBuf {
    let path = scratch(test).join("ngspice.log");
    fs::write(&path, edit(canned(2))).unwrap();
    path
}

#[test]
fn a_log_gives_one_row() {
    let text = accepted(&figures(&edited_log("one-row", |log| log)));
    assert_eq!(
        text,
        "fs_1v80_27c\tfs\t1.8\t27\tnom\t2\t-1.40372\t0.01239\t18.0377\t19.8804\t51.2204\t-1.40991\t-1.39752\n"
    );
}

#[test]
fn a_garbled_figure_is_refused() {
    let cases = [
        ("hysteresis_mv", "0.0O854", "not a finite number"),
        ("hysteresis_mv", "nan", "not a finite number"),
        ("offset_mv", "inf", "not a finite number"),
        ("offset_mv", "-inf", "not a finite number"),
        ("kickback_uv", "", "unparsed line"),
        ("kickback_uv", "51.2 uV", "unparsed line"),
        ("delay_small_ns", "0", "not positive"),
        ("kickback_uv", "-3.5", "negative"),
    ];
    for (number, (name, value, says)) in cases.iter().enumerate() {
        let log = edited_log(&format!("garbled-{number}"), |log| replace_figure(&log, name, value));
        refused(&figures(&log), says);
    }
    let log = edited_log("glued", |log| log.replace("trip_up_mv = ", "trip_up_mv="));
    refused(&figures(&log), "unparsed line");
}

#[test]
fn a_missing_or_doubled_figure_is_refused() {
    let log = edited_log("missing", |log| log.replace("kickback_uv = 51.2204\n", ""));
    refused(&figures(&log), "no kickback_uv");
    let log = edited_log("doubled", |log| log + "offset_mv = 1.25\n");
    refused(&figures(&log), "offset_mv is printed twice");
    let log = edited_log("empty", |_| String::new());
    refused(&figures(&log), "no offset_mv");
}

// The bench echoes its failed checks as lines that begin with Error, and goes on.
#[test]
fn a_log_with_an_error_line_is_refused() {
    let log = edited_log("error-line", |log| {
        log.replace(
            "kickback_uv",
            "Error: comparator_offset: up: at 0.5 mV the kick at INP was not measured\nkickback_uv",
        )
    });
    refused(&figures(&log), "reports an error");
}

#[test]
fn a_missing_log_is_refused() {
    refused(
        &figures(&scratch("missing-log").join("ngspice.log")),
        "cannot read the log",
    );
}

// REFUSED RUNS
#[test]
fn a_bad_figure_in_one_run_fails_the_script() {
    let root = tree("run-missing-figure");
    point_log(&root, "ss_1v98_m40c", 3, |log| {
        log.replace("delay_small_ns = 21.0093\n", "")
    });
    refused(&crossing(&root), "no delay_small_ns");

    let root = tree("run-doubled-figure");
    point_log(&root, "tt", 1, |log| log + "hysteresis_mv = 0.001\n");
    refused(&crossing(&root), "hysteresis_mv is printed twice");

    let root = tree("run-garbled-figure");
    point_log(&root, "ff_hot", 2, |log| replace_figure(&log, "offset_mv", "-1.4O372"));
    refused(&crossing(&root), "not a finite number");
}

#[test]
fn an_ngspice_error_fails_the_script() {
    let root = tree("ngspice-error");
    point_log(&root, "sf_1v62_125c", 2, |log| {
        log + "Error: unknown subckt: xdut vdd 0 ibias inp inn clk cmp comparator\n"
    });
    refused(&crossing(&root), "ngspice reported errors");

    let root = tree("no-canned-log");
    fs::remove_file(root.join("logs/seed_3.txt")).unwrap();
    refused(&crossing(&root), "ngspice failed");
}

#[test]
fn a_missing_bias_file_stops_the_script() {
    let root = tree("no-bias");
    fs::remove_file(root.join("build/bench/bias.spice")).unwrap();
    refused(&crossing(&root), "build/bench/bias.spice not found");
    assert!(!root.join("out").exists());

    for (name, bias) in [
        ("bias-no-cint", ".param vref=0.1 vcm=0.8 ibias=2u tclk=1000n\n"),
        ("bias-unit", ".param vcm=0.8 ibias=2uA cint=409.422f tclk=1000n\n"),
        (
            "bias-other-line",
            ".param vcm=0.8 ibias=2u cint=409.422f tclk=1000n\nvcm 0 0.8\n",
        ),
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
    edit_file(&root.join("build/netlist/comparator.spice"), |text| {
        text.replace("IBIAS INP\n+ INN", "IBIAS INN\n+ INP")
    });
    refused(
        &crossing(&root),
        "has ports 'VDD VSS IBIAS INN INP CLK CMP', the bench expects 'VDD VSS IBIAS INP INN CLK CMP'",
    );
    assert!(!root.join("out").exists());

    let root = tree("two-subckts");
    edit_file(&root.join("build/netlist/comparator.spice"), |text| {
        text.clone() + &text
    });
    refused(&crossing(&root), "has no single .subckt comparator");

    let root = tree("no-netlist");
    fs::remove_file(root.join("build/netlist/comparator.spice")).unwrap();
    refused(&crossing(&root), "comparator.spice not found");
}

#[test]
fn a_missing_kit_file_or_tool_stops_the_script() {
    let root = tree("no-kit-file");
    fs::remove_file(root.join("pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice")).unwrap();
    refused(&crossing(&root), "parameters_cap_high.spice not found");
    assert!(!root.join("out/run/tt").exists());

    let root = tree("no-section");
    edit_file(&root.join("pdk/sky130A/libs.tech/combined/sky130.lib.spice"), |text| {
        text.replace("sf_mm", "sf_xx")
    });
    refused(&crossing(&root), "no single section sf_mm");

    RUNNER.refuses_a_missing_library_or_ngspice(tree, &["4", &SAMPLES.to_string()]);
}

#[test]
fn bad_arguments_are_refused() {
    let root = tree("arguments");
    for arguments in [
        &["0"][..],
        &["x"],
        &[""],
        &["-2"],
        &["4", "1"],
        &["4", "0"],
        &["4", "twenty"],
        &["4", "3", "extra"],
    ] {
        let output = crossing_with(&root, arguments);
        assert_eq!(output.status.code(), Some(2), "{:?}", arguments);
        refused(&output, "usage:");
    }
    assert!(!root.join("out").exists());
}

// REFUSED SUMMARIES
#[test]
fn a_summary_without_a_prediction_or_with_a_short_point_is_refused() {
    let root = tree("summary-input");
    accepted(&crossing(&root));
    let sizing = root.join("build/sizing.toml");
    let results = root.join("out/results.tsv");

    let no_tt = root.join("no-tt.toml");
    fs::write(
        &no_tt,
        fs::read_to_string(&sizing)
            .unwrap()
            .replace("[comparator.predicted.tt]", "[comparator.other]"),
    )
    .unwrap();
    refused(&summary(&no_tt, &results), "no [comparator.predicted.tt] in the sizing");

    let short = root.join("short.tsv");
    let text = fs::read_to_string(&results).unwrap();
    let kept: Vec<&str> = text
        .lines()
        .filter(|line| !line.starts_with("ff_hot\t") || !line.contains("\tlow\t3\t"))
        .collect();
    fs::write(&short, kept.join("\n") + "\n").unwrap();
    let output = summary(&sizing, &short);
    assert_eq!(output.status.code(), Some(1));
    refused(&output, "ff_hot has 2 samples, not 3");

    let twice = root.join("twice.tsv");
    let extra = text.lines().nth(1).unwrap();
    fs::write(&twice, format!("{text}{extra}\n")).unwrap();
    refused(&summary(&sizing, &twice), "tt seed 1 appears twice");
}

// BENCH BODY
fn body(root: Option<&str>, bias: Option<&Path>) -> Output {
    let mut command = Command::new("awk");
    command.args(["-f", "benches/crossing/body.awk"]);
    if let Some(root) = root {
        command.args(["-v", &format!("root={root}")]);
    }
    if let Some(bias) = bias {
        command.args(["-v", &format!("bias={}", bias.display())]);
    }
    command.arg("benches/comparator_offset.sp").output().unwrap()
}

#[test]
fn the_body_drops_the_title_and_takes_the_bias_in() {
    let bias = Path::new("tests/cases/crossing_comparator/bias.spice");
    let text = accepted(&body(Some("/repo"), Some(bias)));
    let bench = fs::read_to_string("benches/comparator_offset.sp").unwrap();
    assert_eq!(text.lines().next(), bench.lines().nth(1));
    assert!(text.contains(fs::read_to_string(bias).unwrap().trim_end()));
    assert!(!text.contains("$ROOT") && !text.contains("bias.spice"));

    let plain = accepted(&body(Some("/repo"), None));
    assert!(plain.contains(".include /repo/build/bench/bias.spice"));

    refused(
        &body(
            Some("/repo"),
            Some(Path::new("tests/cases/crossing_comparator/none.spice")),
        ),
        "cannot read",
    );
    refused(&body(None, Some(bias)), "no repository given");
}
