use borlet::mismatch;
use std::fs;
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const DEVICES: [&str; 2] = ["nfet_01v8", "pfet_01v8"];
const CORNERS: [(&str, &str); 3] = [("tt", "27"), ("ss", "-40"), ("ff", "125")];
const LENGTHS: [&str; 11] = ["0.15", "0.18", "0.25", "0.35", "0.5", "0.75", "1", "1.5", "2", "3", "4"];
const FINGERS: [u32; 3] = [1, 2, 4];
const PAIRS: usize = 30;

// The tools that the script and the stand-in call, linked into a folder of
// their own so that no ngspice of the machine is found
const TOOLS: [&str; 15] = [
    "bash", "sh", "awk", "xargs", "dirname", "mkdir", "sed", "grep", "date", "rm", "cat", "mv", "wc", "seq", "env",
];

// HELPERS
fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("borlet-mismatch-{}-{}", std::process::id(), name));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn find_tool(tool: &str) -> PathBuf {
    std::env::split_paths(&std::env::var_os("PATH").unwrap())
        .map(|folder| folder.join(tool))
        .find(|path| path.is_file())
        .unwrap_or_else(|| panic!("{} must be on the path", tool))
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn refused(output: &Output, says: &str) {
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "accepted: {}", stdout(output));
    assert!(message.contains(says), "{}", message);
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

// Levels are the stand-in's a-side magnitudes, such as ("STUB_N_LOW", "0.81").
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
    assert!(text.contains("  nfet_01v8: 990 pairs"), "{}", text);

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
        assert_eq!(lines[1..3], [format!(".temp {temp}"), ".option seed=1".to_string()]);
        let init = fs::read_to_string(root.join(format!("out/run/{corner}/.spiceinit"))).unwrap();
        assert!(init.contains("set num_threads=1"), "{}", init);

        for (device, dvt) in DEVICES.iter().zip(["1.000000e-02", "2.000000e-02"]) {
            let path = root.join(format!("out/mismatch_{device}_{corner}.tsv"));
            let table = fs::read_to_string(&path).unwrap();
            let (low, high) = if *device == "nfet_01v8" {
                ("1e-05", "4e-05")
            } else {
                ("4e-06", "1.6e-05")
            };
            let header = [
                "# borlet mismatch table".to_string(),
                "# generator char/mismatch.sh".to_string(),
                format!("# device {device}"),
                format!("# corner {corner}"),
                format!("# temp {temp}"),
                "# seed 1".to_string(),
                "# finger_w_um 1".to_string(),
                format!("# id_per_square_low_a {low}"),
                format!("# id_per_square_high_a {high}"),
                "l_um\tfingers\tdvt_v\tdbeta".to_string(),
            ];
            let lines: Vec<&str> = table.lines().collect();
            assert_eq!(lines[..10], header, "{}", path.display());

            // Rows run through the lengths, then the fingers, then the pairs.
            let rows = &lines[10..];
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
    refused(&run(&root, "3", "drop"), "no value for v(n750_2_17b)");

    let root = tree("no-high");
    refused(&run(&root, "3", "no-high"), "high.raw");

    // A deck that claims one pair more than it holds
    let root = tree("claims-more");
    edit_file(&root.join("char/mismatch.spice"), |text| {
        text.replacen("with pairs=30.", "with pairs=31.", 1)
    });
    refused(&run(&root, "3", "good"), "no value for v(n150_1_31a)");
}

#[test]
fn a_garbled_value_is_refused() {
    let root = tree("garbled");
    refused(&run(&root, "3", "garbled"), "bad value -1.6O0000000000000e+00");
    for device in DEVICES {
        assert!(!root.join(format!("out/mismatch_{device}_tt.tsv")).exists());
    }
}

#[test]
fn a_wrong_seed_or_a_missed_alter_is_refused() {
    let root = tree("seed");
    refused(&run(&root, "3", "seed"), "does not report seed 1");

    let root = tree("alter");
    refused(&run(&root, "3", "alter"), "v(cn) is not the high density 4e-05");
}

// The stand-in's nfet overdrive is the step from the low to the high
// voltage, since the high density is four times the low.
#[test]
fn a_device_out_of_strong_inversion_or_over_the_rating_is_refused() {
    let root = tree("weak");
    let output = run_with(&root, "3", "good", &[("STUB_N_LOW", "0.81")]);
    refused(
        &output,
        "v(n150_1_1a) is 0.1900 V over its threshold, below the 0.2 V of strong inversion",
    );
    let root = tree("strong");
    let output = run_with(&root, "3", "good", &[("STUB_N_LOW", "0.79")]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(
        stdout(&output).contains("overdrive at the low density 0.210 V or more"),
        "{}",
        stdout(&output)
    );

    let root = tree("over");
    let output = run_with(&root, "3", "good", &[("STUB_P_LOW", "1.3"), ("STUB_P_HIGH", "1.81")]);
    refused(&output, "|v(p150_1_1a)| = 1.8100 V is above 1.8 V");
    let root = tree("under");
    let output = run_with(&root, "3", "good", &[("STUB_P_LOW", "1.3"), ("STUB_P_HIGH", "1.79")]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(stdout(&output).contains("|VGS| up to 1.790 V"), "{}", stdout(&output));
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
    let mut sources = [0; 2];
    for line in deck.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if line.starts_with('X') {
            let device = words[5].strip_prefix("sky130_fd_pr__").unwrap();
            let slot = DEVICES.iter().position(|name| *name == device).unwrap();
            assert_eq!(words[1], words[2], "{}", line);
            assert_eq!(words[3..5], ["0", "0"], "{}", line);
            let length = words[7].strip_prefix("l=").unwrap();
            assert!(LENGTHS.contains(&length), "{}", line);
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
        if line.starts_with('G') {
            sources[if line.starts_with("Gn") { 0 } else { 1 }] += 1;
        }
    }
    assert_eq!(fingers, [11 * 30 * 2 * 7; 2]);
    assert_eq!(sources, [11 * 3 * 30 * 2; 2]);

    // A device of four fingers at L = 0.35 um, fed with W/L = 4 / 0.35
    for finger in 1..=4 {
        assert!(deck.contains(&format!(
            "Xp350_4_7b_{finger} p350_4_7b p350_4_7b 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 "
        )));
    }
    assert!(!deck.contains("Xp350_4_7b_5 "));
    assert!(deck.contains("\nGp350_4_7b p350_4_7b 0 cp 0 11.4285714286\n"));
    assert!(deck.contains("\nGn350_4_7b 0 n350_4_7b cn 0 11.4285714286\n"));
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
