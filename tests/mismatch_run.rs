mod common;
use borlet::mismatch;
use common::{refused, stdout};
use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const DEVICES: [&str; 2] = ["nfet_01v8", "pfet_01v8"];
const CORNERS: [(&str, &str); 3] = [("tt", "27"), ("ss", "-40"), ("ff", "125")];
const LENGTHS: [&str; 11] = ["0.15", "0.18", "0.25", "0.35", "0.5", "0.75", "1", "1.5", "2", "3", "4"];
const FINGERS: [u32; 3] = [1, 2, 4];
const PAIRS: usize = 30;
const TT_NFET_MODERATE: &str = "0.745 0.74 0.745 0.72 0.72 0.69 0.675 0.665 0.66 0.66 0.66";
const TT_PFET_STRONG: &str = "1.035 1.14 1.225 1.295 1.33 1.355 1.36 1.38 1.385 1.39 1.39";
const SUMMARY: &str =
    "990 pairs, gm/ID 15.00 to 15.00 /V at the moderate point and 4.50 to 4.50 /V at the strong point";

// The tools that the script and the stand-in call, linked into a folder of
// their own so that no ngspice of the machine is found
const TOOLS: [&str; 15] = [
    "bash", "sh", "awk", "xargs", "dirname", "mkdir", "sed", "grep", "date", "rm", "cat", "mv", "wc", "seq", "env",
];

// HELPERS
fn scratch(name: &str) -> PathBuf {
    common::scratch("mismatch", name)
}

fn find_tool(tool: &str) -> PathBuf {
    std::env::split_paths(&std::env::var_os("PATH").unwrap())
        .map(|folder| folder.join(tool))
        .find(|path| path.is_file())
        .unwrap_or_else(|| panic!("{} must be on the path", tool))
}

// SCRIPT TREE
// The script runs in a copy of the repository's layout with a stand-in ngspice
// that writes both raw files from the deck's saved nodes, so these tests need
// neither the simulator nor the PDK.
fn tree(test: &str) -> PathBuf {
    let root = scratch(&format!("tree-{test}"));
    for file in [
        "char/mismatch.sh",
        "char/mismatch.awk",
        "char/mismatch.spice",
        "char/ngspice_run.sh",
    ] {
        let target = root.join(file);
        fs::create_dir_all(target.parent().unwrap()).unwrap();
        fs::copy(file, &target).unwrap();
    }
    fs::create_dir_all(root.join("bin")).unwrap();
    for tool in TOOLS {
        std::os::unix::fs::symlink(find_tool(tool), root.join("bin").join(tool)).unwrap();
    }
    fs::copy("tests/cases/mismatch/ngspice", root.join("bin/ngspice")).unwrap();
    fs::set_permissions(root.join("bin/ngspice"), fs::Permissions::from_mode(0o755)).unwrap();
    let library = root.join("pdk/sky130A/libs.tech/combined/sky130.lib.spice");
    fs::create_dir_all(library.parent().unwrap()).unwrap();
    fs::write(library, "").unwrap();
    root
}

fn edit_file(path: &Path, edit: impl Fn(String) -> String) {
    let text = fs::read_to_string(path).unwrap();
    fs::write(path, edit(text)).unwrap();
}

fn run(root: &Path, jobs: &str, mode: &str) -> Output {
    run_with(root, jobs, mode, &[])
}

// Levels are the stand-in's gm/ID and current factor, such as ("STUB_N_MODERATE", "7.99").
fn run_with(root: &Path, jobs: &str, mode: &str, levels: &[(&str, &str)]) -> Output {
    Command::new(find_tool("bash"))
        .arg(root.join("char/mismatch.sh"))
        .arg(root.join("out"))
        .arg(jobs)
        .env_clear()
        .env("PDK_ROOT", root.join("pdk"))
        .env("PATH", root.join("bin"))
        .env("STUB_MODE", mode)
        .envs(levels.iter().copied())
        .output()
        .expect("bash must be on the path")
}

// GOOD RUN
#[test]
fn a_stubbed_run_writes_every_table() {
    let root = tree("stubbed");
    let output = run(&root, "3", "good");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = stdout(&output);
    for device in DEVICES {
        assert_eq!(text.matches(&format!("  {device}: {SUMMARY}\n")).count(), 3, "{}", text);
    }

    for (corner, temp) in CORNERS {
        let setup = fs::read_to_string(root.join(format!("out/run/{corner}/setup.spice"))).unwrap();
        let lines: Vec<&str> = setup.lines().collect();
        assert_eq!(
            lines[0],
            format!(
                ".lib \"{}\" {corner}_mm",
                root.join("pdk/sky130A/libs.tech/combined/sky130.lib.spice").display()
            )
        );
        assert_eq!(
            lines[1..4],
            [
                format!(".temp {temp}"),
                ".option seed=1".to_string(),
                ".param vds=0.9".to_string()
            ]
        );
        let gates = lines.iter().filter(|line| line.starts_with(".param vgs_")).count();
        assert_eq!((lines.len(), gates), (26, 22));
        if corner == "tt" {
            assert!(lines.contains(&".param vgs_n150_moderate=0.745 vgs_n150_strong=1.06"));
            assert!(lines.contains(&".param vgs_p4000_moderate=1 vgs_p4000_strong=1.39"));
        }
        let init = fs::read_to_string(root.join(format!("out/run/{corner}/.spiceinit"))).unwrap();
        assert!(init.contains("set num_threads=1"), "{}", init);

        for (device, dvt) in DEVICES.iter().zip(["1.000000e-02", "2.000000e-02"]) {
            let path = root.join(format!("out/mismatch_{device}_{corner}.tsv"));
            let table = fs::read_to_string(&path).unwrap();
            let header = [
                "# borlet mismatch table".to_string(),
                "# generator char/mismatch.sh".to_string(),
                format!("# device {device}"),
                format!("# corner {corner}"),
                format!("# temp {temp}"),
                "# seed 1".to_string(),
                "# finger_w_um 1".to_string(),
                "# vds_v 0.9".to_string(),
                format!("# l_um {}", LENGTHS.join(" ")),
            ];
            let lines: Vec<&str> = table.lines().collect();
            assert_eq!(lines[..9], header, "{}", path.display());
            assert!(lines[9].starts_with("# vgs_moderate_v "), "{}", lines[9]);
            assert!(lines[10].starts_with("# vgs_strong_v "), "{}", lines[10]);
            assert_eq!(lines[11], "l_um\tfingers\tdvt_v\tdbeta");
            if corner == "tt" && *device == "nfet_01v8" {
                assert_eq!(lines[9], format!("# vgs_moderate_v {TT_NFET_MODERATE}"));
            }
            if corner == "tt" && *device == "pfet_01v8" {
                assert_eq!(lines[10], format!("# vgs_strong_v {TT_PFET_STRONG}"));
            }

            // Rows run through the lengths, then the fingers, then the pairs.
            let rows = &lines[12..];
            assert_eq!(rows.len(), 990);
            let mut row = 0;
            for length in LENGTHS {
                for fingers in FINGERS {
                    for _ in 0..PAIRS {
                        let fields: Vec<&str> = rows[row].split('\t').collect();
                        assert_eq!(fields[..3], [length, &fingers.to_string(), dvt], "row {}", row);
                        let dbeta: f64 = fields[3].parse().unwrap();
                        assert!(dbeta.abs() < 1e-12, "row {}: {}", row, rows[row]);
                        row += 1;
                    }
                }
            }

            let loaded = mismatch::load(&root.join("out"), device, corner).unwrap();
            assert_eq!(loaded.pairs.len(), 990);
        }
    }
}

// REFUSALS
#[test]
fn a_missing_ngspice_stops_the_run() {
    let root = tree("no-ngspice");
    fs::remove_file(root.join("bin/ngspice")).unwrap();
    refused(&run(&root, "3", "good"), "mismatch.sh: ngspice not found");
    assert!(!root.join("out").exists());
}

#[test]
fn a_missing_kit_or_deck_stops_the_run() {
    let root = tree("no-kit");
    fs::remove_file(root.join("pdk/sky130A/libs.tech/combined/sky130.lib.spice")).unwrap();
    refused(&run(&root, "3", "good"), "sky130.lib.spice not found");

    let root = tree("no-deck");
    fs::remove_file(root.join("char/mismatch.spice")).unwrap();
    refused(&run(&root, "3", "good"), "mismatch.spice not found");
}

#[test]
fn a_failed_ngspice_run_stops_the_run() {
    let root = tree("fail");
    refused(&run(&root, "3", "fail"), "ngspice failed in");
    assert!(!root.join("out/mismatch_nfet_01v8_tt.tsv").exists());

    let root = tree("error");
    refused(&run(&root, "3", "error"), "ngspice reported errors");
}

#[test]
fn a_run_with_a_pair_short_is_refused() {
    let root = tree("drop");
    refused(
        &run(&root, "3", "drop"),
        "no value for @m.xn750_2_17b_2.msky130_fd_pr__nfet_01v8[id]",
    );

    let root = tree("no-strong");
    refused(&run(&root, "3", "no-strong"), "strong.raw");

    // A deck that claims one pair more than it holds
    let root = tree("claims-more");
    edit_file(&root.join("char/mismatch.spice"), |text| {
        text.replacen("with pairs=30.", "with pairs=31.", 1)
    });
    refused(
        &run(&root, "3", "good"),
        "no value for @m.xn150_1_31a_1.msky130_fd_pr__nfet_01v8[id]",
    );
}

#[test]
fn a_garbled_value_is_refused() {
    let root = tree("garbled");
    refused(&run(&root, "3", "garbled"), "bad value 1.6O0000000000000e-04");
    for device in DEVICES {
        assert!(!root.join(format!("out/mismatch_{device}_tt.tsv")).exists());
    }
}

#[test]
fn a_negative_drain_current_is_refused() {
    let root = tree("negative");
    refused(
        &run(&root, "3", "negative"),
        "@m.xp500_2_5b_2.msky130_fd_pr__pfet_01v8[id] = -1e-06 is not a drain current",
    );
}

#[test]
fn a_wrong_seed_or_a_missed_alter_is_refused() {
    let root = tree("seed");
    refused(&run(&root, "3", "seed"), "does not report seed 1");

    let root = tree("alter");
    refused(
        &run(&root, "3", "alter"),
        "v(gn150) = 0.745 is not the strong gate voltage 1.06 V",
    );
}

// The moderate point must lie within 8 to 25 /V and the strong one within 2 to
// 7 /V, for every device. Each bound is tried 0.01 /V either side.
#[test]
fn a_device_outside_its_inversion_range_is_refused() {
    let cases = [
        (
            "STUB_N_MODERATE",
            "7.99",
            "n150_1_1a has gm/ID = 7.990 /V, outside 8 to 25 /V of the moderate point",
        ),
        (
            "STUB_N_MODERATE",
            "25.01",
            "n150_1_1a has gm/ID = 25.010 /V, outside 8 to 25 /V of the moderate point",
        ),
        (
            "STUB_P_STRONG",
            "1.99",
            "p150_1_1a has gm/ID = 1.990 /V, outside 2 to 7 /V of the strong point",
        ),
        (
            "STUB_P_STRONG",
            "7.01",
            "p150_1_1a has gm/ID = 7.010 /V, outside 2 to 7 /V of the strong point",
        ),
    ];
    for (level, value, says) in cases {
        let root = tree(&format!("outside-{level}-{value}"));
        refused(&run_with(&root, "3", "good", &[(level, value)]), says);
    }

    for (level, value, says) in [
        ("STUB_N_MODERATE", "8.01", "gm/ID 8.01 to 8.01 /V at the moderate point"),
        (
            "STUB_N_MODERATE",
            "24.99",
            "gm/ID 24.99 to 24.99 /V at the moderate point",
        ),
        ("STUB_P_STRONG", "2.01", "2.01 to 2.01 /V at the strong point"),
        ("STUB_P_STRONG", "6.99", "6.99 to 6.99 /V at the strong point"),
    ] {
        let root = tree(&format!("inside-{level}-{value}"));
        let output = run_with(&root, "3", "good", &[(level, value)]);
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        assert!(stdout(&output).contains(says), "{}", stdout(&output));
    }
}

// The two ranges must leave a gap, so that gm/ID falls from one point to the other.
#[test]
fn touching_inversion_ranges_are_refused() {
    let root = tree("touching");
    edit_file(&root.join("char/mismatch.sh"), |text| {
        text.replacen("most_strong_gm_id=7\n", "most_strong_gm_id=8\n", 1)
    });
    refused(&run(&root, "3", "good"), "two separate gm/ID ranges must be given");

    let root = tree("apart");
    edit_file(&root.join("char/mismatch.sh"), |text| {
        text.replacen("most_strong_gm_id=7\n", "most_strong_gm_id=7.99\n", 1)
    });
    let output = run(&root, "3", "good");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
}

// The summary gives the least and the greatest gm/ID whether they come first
// or last in the grid.
#[test]
fn the_summary_finds_the_extremes_in_either_order() {
    for (mode, says) in [
        ("rising", "gm/ID 15.00 to 16.00 /V at the moderate point"),
        ("falling", "gm/ID 14.00 to 15.00 /V at the moderate point"),
    ] {
        let root = tree(mode);
        let output = run(&root, "3", mode);
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        assert_eq!(stdout(&output).matches(says).count(), 6, "{}", stdout(&output));
    }
}

// A current factor 2 % higher on every a side, with the same threshold step
#[test]
fn a_current_factor_step_comes_back_as_dbeta() {
    let root = tree("beta");
    let output = run_with(&root, "3", "good", &[("STUB_BETA", "1.02")]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for (device, dvt) in DEVICES.iter().zip([0.01, 0.02]) {
        let table = mismatch::load(&root.join("out"), device, "ss").unwrap();
        for pair in &table.pairs {
            assert!((pair.dvt_v - dvt).abs() < 1e-9, "{:?}", pair);
            assert!((pair.dbeta - 0.02).abs() < 1e-9, "{:?}", pair);
        }
    }
}

#[test]
fn a_gate_list_of_the_wrong_length_is_refused() {
    let root = tree("short-list");
    edit_file(&root.join("char/mismatch.sh"), |text| {
        text.replacen("vgs_p_ff_strong=\"0.705 0.86 ", "vgs_p_ff_strong=\"0.86 ", 1)
    });
    refused(
        &run(&root, "3", "good"),
        "mismatch.sh: vgs_p_ff_strong holds 10 values, the grid has 11 lengths",
    );
    assert!(!root.join("out/run/tt").exists());
}

#[test]
fn a_deck_without_its_pair_count_is_refused() {
    let root = tree("no-count");
    edit_file(&root.join("char/mismatch.spice"), |text| {
        text.replacen("with pairs=30.", "with pairs=thirty.", 1)
    });
    refused(&run(&root, "3", "good"), "does not give its pair count");
}

#[test]
fn a_bad_job_count_is_refused() {
    let root = tree("jobs");
    for jobs in ["0", "-1", "two"] {
        assert_eq!(run(&root, jobs, "good").status.code(), Some(2), "{}", jobs);
    }
}

// DECK
// The committed deck is what the generator types out, and every finger is
// written the way borlet's netlists write it.
#[test]
fn the_deck_is_what_the_generator_writes() {
    let output = Command::new("awk")
        .args(["-v", "pairs=30", "-f", "char/mismatch_deck.awk"])
        .output()
        .expect("awk must be on the path");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let deck = fs::read_to_string("char/mismatch.spice").unwrap();
    assert!(
        String::from_utf8(output.stdout).unwrap() == deck,
        "char/mismatch.spice is stale"
    );

    let mut fingers = [0; 2];
    let mut saved = Vec::new();
    for line in deck.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if line.starts_with('X') {
            let device = words[5].strip_prefix("sky130_fd_pr__").unwrap();
            let slot = DEVICES.iter().position(|name| *name == device).unwrap();
            let type_letter = &device[..1];
            let length = words[7].strip_prefix("l=").unwrap();
            assert!(LENGTHS.contains(&length), "{}", line);
            let nm = (length.parse::<f64>().unwrap() * 1000.0).round();
            assert_eq!(words[1], format!("d{type_letter}"), "{}", line);
            assert_eq!(words[2], format!("g{type_letter}{nm}"), "{}", line);
            assert_eq!(words[3..5], ["0", "0"], "{}", line);
            assert_eq!(words[6], "w=1");
            assert_eq!(
                words[8..],
                ["nf=1", "ad=0.55", "as=0.55", "pd=3.1", "ps=3.1"],
                "{}",
                line
            );
            assert!(!line.contains(" m="), "{}", line);
            fingers[slot] += 1;
        }
        if let Some(vectors) = line.strip_prefix(".save ") {
            saved.extend(vectors.split_whitespace().map(String::from));
        }
    }
    assert_eq!(fingers, [11 * 30 * 2 * 7; 2]);
    assert!(!deck.lines().any(|line| line.starts_with('G')));

    // Every finger saves its drain current and gm, and every bias node its voltage.
    assert_eq!(saved.len(), 2 * 2 * 11 * 30 * 2 * 7 + 2 + 22);
    for line in deck.lines().filter(|line| line.starts_with('X')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let inner = format!("@m.{}.m{}", words[0].to_lowercase(), words[5]);
        assert!(saved.contains(&format!("{inner}[id]")), "{}", inner);
        assert!(saved.contains(&format!("{inner}[gm]")), "{}", inner);
    }

    // A device of four fingers at L = 0.35 um on its own gate source
    for finger in 1..=4 {
        assert!(deck.contains(&format!(
            "\nXp350_4_7b_{finger} dp gp350 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 "
        )));
    }
    assert!(!deck.contains("Xp350_4_7b_5 "));
    for line in [
        "Vdn dn 0 {vds}",
        "Vdp dp 0 {-vds}",
        "Vgn350 gn350 0 {vgs_n350_moderate}",
        "Vgp350 gp350 0 {-vgs_p350_moderate}",
        ".csparam gate_n350_strong={vgs_n350_strong}",
        ".csparam gate_p350_strong={-vgs_p350_strong}",
    ] {
        assert!(deck.lines().any(|text| text == line), "{}", line);
    }

    // The control block alters all 22 gate sources between its two op analyses
    // and never loads the circuit again.
    let control: Vec<&str> = deck
        .lines()
        .skip_while(|line| *line != ".control")
        .take_while(|line| *line != ".endc")
        .collect();
    let ops: Vec<usize> = (0..control.len()).filter(|&k| control[k] == "op").collect();
    assert_eq!(ops.len(), 2, "{:?}", control);
    let between = &control[ops[0] + 1..ops[1]];
    assert_eq!(between[0], "write moderate.raw");
    assert_eq!(between.len(), 23);
    assert!(
        between[1..].iter().all(|line| line.starts_with("alter vg")),
        "{:?}",
        between
    );
    assert!(between.contains(&"alter vgp350 dc = $&gate_p350_strong"));
    assert_eq!(control[ops[1] + 1], "write strong.raw");
    assert!(
        !control.iter().any(|line| ["source", "reset", "run", "destroy"]
            .iter()
            .any(|word| line.starts_with(word))),
        "{:?}",
        control
    );
}

#[test]
fn the_generator_refuses_a_bad_pair_count() {
    for pairs in ["0", "", "3x"] {
        let output = Command::new("awk")
            .args(["-v", &format!("pairs={pairs}"), "-f", "char/mismatch_deck.awk"])
            .output()
            .unwrap();
        assert!(!output.status.success(), "pairs={}", pairs);
        assert!(String::from_utf8_lossy(&output.stderr).contains("pairs must be a whole number"));
    }
}
