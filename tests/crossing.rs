mod common;
use common::crossing::{Edit, Runner, awk, copy_tree, edit_file, touch};
use common::{accepted, refused, stdout};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Output;

const CASES: &str = "tests/cases/crossing";
const FIGURES: &str = "benches/crossing/switch_ron_figures.awk";
const SUMMARY: &str = "benches/crossing/switch_ron_summary.awk";
const RUNNER: Runner = Runner {
    script: "benches/crossing/switch_ron.sh",
    netlist: "build/netlist/switches.spice",
    logs: ("STUB_LOG", "stub_log.txt"),
};

// HELPERS
fn scratch(name: &str) -> PathBuf {
    common::scratch("crossing", name)
}

fn edited(test: &str, name: &str, edit: impl Fn(String) -> String) -> PathBuf {
    common::crossing::edited("crossing", CASES, test, name, edit)
}

// FIGURES
fn figures(log: &Path) -> Output {
    awk(
        FIGURES,
        &["point=fs_cold", "process=fs", "vdd=1.62", "temp=-40"],
        &[log],
    )
}

#[test]
fn figures_of_a_log_are_tabulated() {
    let text = accepted(&figures(&Path::new(CASES).join("ngspice_fs_cold.txt")));
    let expected = [
        ("s1_vref", "876.952"),
        ("s1_vss", "780.218"),
        ("s2_vref", "876.952"),
        ("s2_vss", "780.218"),
        ("s3_vcm", "21245.1"),
        ("s3_sum", "21245.1"),
    ]
    .iter()
    .map(|(throw, ron)| format!("fs_cold\tfs\t1.62\t-40\t{throw}\t{ron}\n"))
    .collect::<String>();
    assert_eq!(text, expected);
}

#[test]
fn a_garbled_figure_is_refused() {
    let cases = [
        ("2124S.1", "not a positive number"),
        ("nan", "not a positive number"),
        ("-21245.1", "not a positive number"),
        ("0", "not a positive number"),
        ("21245.1 ohm", "unparsed line"),
        ("", "unparsed line"),
    ];
    for (number, (value, says)) in cases.iter().enumerate() {
        let log = edited(&format!("garbled-figure-{number}"), "ngspice_fs_cold.txt", |text| {
            text.replace("s3_vcm_ron_ohm = 21245.1", &format!("s3_vcm_ron_ohm = {value}"))
        });
        refused(&figures(&log), says);
    }
}

#[test]
fn a_figure_printed_twice_is_refused() {
    let log = edited("twice", "ngspice_fs_cold.txt", |text| {
        text + "s1_vss_ron_ohm = 780.218\n"
    });
    refused(&figures(&log), "s1_vss is printed twice");
}

#[test]
fn a_log_without_figures_is_refused() {
    let log = edited("no-figures", "ngspice_fs_cold.txt", |text| {
        text.lines()
            .filter(|line| !line.contains("_ron_ohm"))
            .map(|line| format!("{line}\n"))
            .collect()
    });
    refused(&figures(&log), "no Ron figure");
}

#[test]
fn a_missing_log_is_refused() {
    let output = figures(&scratch("missing-log").join("ngspice.log"));
    assert!(!output.status.success());
}

// SUMMARY
fn summary(sizing: &Path, results: &Path) -> Output {
    awk(SUMMARY, &["reference=ss_cold"], &[sizing, results])
}

fn sizing_case() -> PathBuf {
    Path::new(CASES).join("sizing.toml")
}

fn results_case() -> PathBuf {
    Path::new(CASES).join("results.tsv")
}

// Loads are 1000 fF except s3_sum at 2000 fF, and ln(1e4) = 9.2103, so a throw at
// 1000 ohm and 1000 fF settles in 9.21 ns. The worst S3 throw is s3_vcm at tt
// (2000 against 1500 ohm) and s3_sum at ss_cold (20000 against 10000 ohm). At tt the
// slowest throw is s3_sum (1500 ohm at 2000 fF, 27.63 ns) although s3_vcm has more Ron.
#[test]
fn summary_matches_the_hand_calculation() {
    let text = accepted(&summary(&sizing_case(), &results_case()));
    for line in [
        "| tt | tt | 1.8 | 27 | 1000.0 | 900.0 | 1000.0 | 900.0 | 2000.0 | 1500.0 | 0.100 |",
        "| ss_cold | ss | 1.62 | -40 | 1100.0 | 1000.0 | 1100.0 | 1000.0 | 10000.0 | 20000.0 | 1.000 |",
        "| fs_cold | fs | 1.62 | -40 | 900.0 | 800.0 | 900.0 | 800.0 | 25000.0 | 24000.0 | 1.250 |",
        "| tt | 9.21 | 8.29 | 9.21 | 8.29 | 18.42 | 27.63 | 27.63 | yes |",
        "| ss_cold | 10.13 | 9.21 | 10.13 | 9.21 | 92.10 | 368.41 | 368.41 | yes |",
        "| fs_cold | 8.29 | 7.37 | 8.29 | 7.37 | 230.26 | 442.10 | 442.10 | yes |",
        "worst S3: fs_cold s3_vcm 25000.0 ohm, 1.250 of ss_cold (20000.0 ohm)",
        "slowest throw: fs_cold s3_sum 442.10 ns of 498 ns",
        "every throw settles in 498 ns",
    ] {
        assert!(text.contains(line), "no '{}' in\n{}", line, text);
    }
}

// With a residue of 1e-2 the settling takes ln(100)/ln(1e4) = half as long: 221.05 ns for s3_sum at fs_cold.
#[test]
fn the_settling_follows_the_residue_of_the_sizing() {
    let sizing = edited("residue", "sizing.toml", |text| {
        text.replace("settle_error = 1.0e-4", "settle_error = 1.0e-2")
    });
    let text = accepted(&summary(&sizing, &results_case()));
    assert!(
        text.contains("slowest throw: fs_cold s3_sum 221.05 ns of 498 ns"),
        "{}",
        text
    );
}

#[test]
fn worst_picks_do_not_depend_on_the_order_of_the_lines() {
    let results = edited("reversed", "results.tsv", |text| {
        let mut lines: Vec<&str> = text.lines().collect();
        lines[1..].reverse();
        lines.join("\n") + "\n"
    });
    let text = accepted(&summary(&sizing_case(), &results));
    assert!(text.contains("| tt | tt | 1.8 | 27 | 1000.0 | 900.0 | 1000.0 | 900.0 | 2000.0 | 1500.0 | 0.100 |"));
    assert!(
        text.contains("worst S3: fs_cold s3_vcm 25000.0 ohm, 1.250 of ss_cold (20000.0 ohm)"),
        "{}",
        text
    );
    assert!(
        text.contains("slowest throw: fs_cold s3_sum 442.10 ns of 498 ns"),
        "{}",
        text
    );

    let swapped = edited("swapped", "results.tsv", |text| {
        text.replace("s3_vcm\t25000", "s3_vcm\t24000")
            .replace("s3_sum\t24000", "s3_sum\t25000")
    });
    let text = accepted(&summary(&sizing_case(), &swapped));
    assert!(
        text.contains("worst S3: fs_cold s3_sum 25000.0 ohm, 1.250 of ss_cold (20000.0 ohm)"),
        "{}",
        text
    );
}

// 498 ns at 2000 fF is 27034.86 ohm.
#[test]
fn a_throw_just_past_the_available_time_does_not_settle() {
    let late = edited("late", "results.tsv", |text| {
        text.replace("s3_sum\t24000", "s3_sum\t27035")
    });
    let output = summary(&sizing_case(), &late);
    let text = stdout(&output);
    assert_eq!(output.status.code(), Some(3), "{}", text);
    assert!(
        text.contains("| fs_cold | 8.29 | 7.37 | 8.29 | 7.37 | 230.26 | 498.00 | 498.00 | no |"),
        "{}",
        text
    );
    assert!(
        text.contains("does not settle: fs_cold s3_sum 498.00 ns of 498 ns"),
        "{}",
        text
    );
    assert!(!text.contains("every throw settles"), "{}", text);

    let in_time = edited("in-time", "results.tsv", |text| {
        text.replace("s3_sum\t24000", "s3_sum\t27034")
    });
    let text = accepted(&summary(&sizing_case(), &in_time));
    assert!(
        text.contains("| fs_cold | 8.29 | 7.37 | 8.29 | 7.37 | 230.26 | 497.98 | 497.98 | yes |"),
        "{}",
        text
    );
    assert!(text.contains("every throw settles in 498 ns"), "{}", text);
}

#[test]
fn garbled_or_missing_results_are_refused() {
    let cases: [Edit; 9] = [
        (
            "garbled-ron",
            |text| text.replace("s3_vcm\t25000", "s3_vcm\t25k00"),
            "not a number",
        ),
        (
            "missing-ron",
            |text| text.replace("s3_vcm\t25000", "s3_vcm\t"),
            "not a number",
        ),
        (
            "missing-line",
            |text| text.replace("fs_cold\tfs\t1.62\t-40\ts3_sum\t24000\n", ""),
            "fs_cold has no Ron for s3_sum",
        ),
        (
            "unknown-throw",
            |text| text.replace("s3_sum\t24000", "s4_sum\t24000"),
            "s4_sum is not in the sizing",
        ),
        (
            "twice",
            |text| text + "tt\ttt\t1.8\t27\ts1_vss\t900\n",
            "tt s1_vss appears twice",
        ),
        (
            "no-reference",
            |text| text.replace("ss_cold", "ss_warm"),
            "no ss_cold point",
        ),
        (
            "moved",
            |text| text.replacen("tt\ttt\t1.8\t27", "tt\ttt\t1.62\t27", 1),
            "tt changes its process",
        ),
        (
            "header",
            |text| text.replacen("ron_ohm", "ron", 1),
            "header is not that of results.tsv",
        ),
        (
            "only-header",
            |text| text.lines().next().unwrap().to_string() + "\n",
            "no results",
        ),
    ];
    for (name, edit, says) in cases {
        let results = edited(name, "results.tsv", edit);
        refused(&summary(&sizing_case(), &results), says);
    }
    let empty = scratch("empty-results").join("results.tsv");
    refused(&summary(&sizing_case(), &empty), "");
    fs::write(&empty, "").unwrap();
    refused(&summary(&sizing_case(), &empty), "no results");
}

#[test]
fn a_garbled_or_incomplete_sizing_is_refused() {
    let cases: [Edit; 7] = [
        (
            "no-load",
            |text| text.replace("load_ff = 2000\n", ""),
            "s3_sum has no load_ff",
        ),
        (
            "garbled-load",
            |text| text.replace("load_ff = 2000", "load_ff = 2e3x"),
            "not a number",
        ),
        (
            "zero-load",
            |text| text.replace("load_ff = 2000", "load_ff = 0"),
            "must be positive",
        ),
        (
            "no-time",
            |text| text.replace("available_ns = 498.0\n", ""),
            "no available_ns",
        ),
        (
            "no-residue",
            |text| text.replace("settle_error = 1.0e-4\n", ""),
            "no settle_error",
        ),
        (
            "residue-one",
            |text| text.replace("settle_error = 1.0e-4", "settle_error = 1.0"),
            "settle_error must lie in (0, 1)",
        ),
        ("no-s3", |text| text.replace("\"s3_", "\"s4_"), "no S3 throw"),
    ];
    for (name, edit, says) in cases {
        let sizing = edited(name, "sizing.toml", edit);
        refused(&summary(&sizing, &results_case()), says);
    }
}

// SCRIPT
// The script runs in a copy of the repository's layout with a stand-in ngspice
// that prints a stored log, so these tests need neither the simulator nor the PDK.
fn tree(test: &str) -> PathBuf {
    let root = scratch(&format!("tree-{test}"));
    copy_tree(
        &root,
        &[RUNNER.script, FIGURES, SUMMARY],
        &[
            ("tests/cases/crossing/bench.sp", "benches/switch_ron.sp"),
            ("tests/cases/crossing/bias.spice", "build/bench/bias.spice"),
            ("tests/cases/crossing/sizing.toml", "build/sizing.toml"),
            ("tests/cases/crossing/switches.spice", "build/netlist/switches.spice"),
            ("tests/cases/crossing/ngspice_fs_cold.txt", "stub_log.txt"),
            ("tests/cases/crossing/ngspice", "bin/ngspice"),
        ],
    );
    touch(&root.join("pdk/sky130A/libs.tech/combined/sky130.lib.spice"));
    root
}

fn crossing(root: &Path, jobs: &str) -> Output {
    RUNNER.run(root, &[jobs])
}

#[test]
fn a_stubbed_run_gives_every_point() {
    let root = tree("stubbed");
    let text = accepted(&crossing(&root, "4"));
    assert!(text.contains("bias vref = 0.1 V, vcm = 0.8 V"), "{}", text);
    assert!(
        text.contains("| fs_1v62_m40c | fs | 1.62 | -40 | 877.0 | 780.2 | 877.0 | 780.2 | 21245.1 | 21245.1 | 1.000 |"),
        "{}",
        text
    );
    assert_eq!(text.matches(" | 1.000 |\n").count(), 11, "{}", text);
    assert!(text.contains("every throw settles in 498 ns"), "{}", text);

    let deck = fs::read_to_string(root.join("out/run/ff_1v62_m40c/switch_ron.sp")).unwrap();
    let lines: Vec<&str> = deck.lines().collect();
    assert_eq!(
        lines[1],
        format!(
            ".lib \"{}\" ff",
            root.join("pdk/sky130A/libs.tech/combined/sky130.lib.spice").display()
        )
    );
    assert_eq!(lines[2..4], [".temp -40", ".param vdd=1.62"]);
    assert!(
        deck.contains(&format!(".include {}/build/bench/bias.spice", root.display())),
        "{}",
        deck
    );
    assert!(!deck.contains("stand-in for the crossing script tests"), "{}", deck);
    let init = fs::read_to_string(root.join("out/run/ff_1v62_m40c/.spiceinit")).unwrap();
    assert!(init.contains("set num_threads=1"), "{}", init);
}

#[test]
fn a_missing_library_or_ngspice_stops_the_script() {
    RUNNER.refuses_a_missing_library_or_ngspice(tree, &["4"]);
}

#[test]
fn an_ngspice_error_fails_the_run() {
    let root = tree("ngspice-error");
    edit_file(&root.join("stub_log.txt"), |text| {
        text + "Error: unknown subckt: xa switches\n"
    });
    refused(&crossing(&root, "4"), "ngspice reported errors");
}

#[test]
fn a_missing_or_garbled_figure_fails_the_run() {
    let root = tree("missing-figure");
    edit_file(&root.join("stub_log.txt"), |text| {
        text.replace("s3_sum_ron_ohm = 21245.1\n", "")
    });
    refused(&crossing(&root, "4"), "has no Ron for s3_sum");

    let root = tree("garbled-figure");
    edit_file(&root.join("stub_log.txt"), |text| {
        text.replace("= 21245.1", "= 2.12451e+O4")
    });
    refused(&crossing(&root, "4"), "not a positive number");
}

#[test]
fn a_throw_that_does_not_settle_fails_the_run() {
    let root = tree("late");
    edit_file(&root.join("stub_log.txt"), |text| text.replace("= 21245.1", "= 30000"));
    let output = crossing(&root, "4");
    assert_eq!(output.status.code(), Some(3));
    refused(&output, "a throw does not settle");
    assert!(
        stdout(&output).contains("does not settle: ss_cold s3_sum 552.62 ns of 498 ns"),
        "{}",
        stdout(&output)
    );
}

#[test]
fn a_missing_bias_file_stops_the_run() {
    let root = tree("no-bias");
    fs::remove_file(root.join("build/bench/bias.spice")).unwrap();
    refused(&crossing(&root, "4"), "build/bench/bias.spice not found");
    assert!(!root.join("out").exists());
}

#[test]
fn a_bias_without_vcm_stops_the_run() {
    for (name, bias) in [
        ("bias-no-vcm", ".param vref=0.1\n"),
        ("bias-garbled", ".param vref=0.1 vcm=0.8V\n"),
        ("bias-empty", ""),
        ("bias-other-line", ".param vref=0.1 vcm=0.8\nvref 0 0.1\n"),
    ] {
        let root = tree(name);
        fs::write(root.join("build/bench/bias.spice"), bias).unwrap();
        refused(&crossing(&root, "4"), "no bias in");
        assert!(!root.join("out").exists());
    }
}

#[test]
fn a_bench_with_its_own_bias_is_refused() {
    let root = tree("bench-old-form");
    edit_file(&root.join("benches/switch_ron.sp"), |text| {
        text.replace(".include $ROOT/build/bench/bias.spice", ".param vref=0.1 vcm=0.8")
    });
    refused(&crossing(&root, "4"), "does not include $ROOT/build/bench/bias.spice");

    let root = tree("bench-both");
    edit_file(&root.join("benches/switch_ron.sp"), |text| {
        text.replace(".end", ".param vcm=0.9\n.end")
    });
    refused(&crossing(&root, "4"), "sets vref or vcm itself");
}

#[test]
fn a_netlist_with_another_port_order_is_refused() {
    let root = tree("ports");
    edit_file(&root.join("build/netlist/switches.spice"), |text| {
        text.replace(" P R Q ", " R P Q ")
    });
    refused(
        &crossing(&root, "4"),
        "has ports 'VDD VSS VCM VREF R P Q SUM S1SEL S2SEL S3SEL'",
    );

    let root = tree("no-subckt");
    edit_file(&root.join("build/netlist/switches.spice"), |text| {
        text.replace("switches", "switch")
    });
    refused(&crossing(&root, "4"), "has no single .subckt switches");
}

#[test]
fn a_bad_job_count_is_refused() {
    let root = tree("jobs");
    let output = crossing(&root, "0");
    assert_eq!(output.status.code(), Some(2));
}
