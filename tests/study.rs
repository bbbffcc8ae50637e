mod common;
use common::refused;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const CASE: &str = "tests/cases/study/results_small.tsv";
const ONE_SEED: &str = "tests/cases/study/results_one_seed.tsv";

fn summary(path: &Path, seeds: impl std::fmt::Display) -> Output {
    Command::new("awk")
        .args([
            "-f",
            "benches/study/s3_charge_summary.awk",
            "-v",
            "limit=5",
            "-v",
            &format!("seeds={}", seeds),
            "-v",
            "step=5p",
        ])
        .arg(path)
        .output()
        .unwrap()
}

fn variant(name: &str, edit: impl Fn(&mut Vec<String>)) -> PathBuf {
    let mut lines: Vec<String> = std::fs::read_to_string(CASE)
        .unwrap()
        .lines()
        .map(String::from)
        .collect();
    edit(&mut lines);
    let path = std::env::temp_dir().join(format!("borlet-study-{}-{}.tsv", std::process::id(), name));
    std::fs::write(&path, lines.join("\n") + "\n").unwrap();
    path
}

// Cell drive: 5 and 7 aC, so mean 6, sigma sqrt(2) = 1.414, and only 7 lies beyond 5 aC.
// Ideal drive: -5.001 and 3 aC, so mean -1.0005, sigma 8.001/sqrt(2) = 5.658, and -5.001 lies beyond.
// Throw threshold differences: nfet -20 and 30 mV, rms sqrt(650) = 25.50; pfet 10 and 20 mV, rms 15.81.
#[test]
fn statistics_match_the_worked_figures() {
    let output = summary(Path::new(CASE), 2);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(text.contains("ff_mm cell drive, 2 seeds: mean 6.000 aC, sigma 1.414 aC, min 5.000 aC, max 7.000 aC, beyond +-5 aC 1; rms threshold difference between throws nfet 25.50 mV, pfet 15.81 mV"), "{}", text);
    assert!(
        text.contains(
            "ff_mm ideal drive, 2 seeds: mean -1.001 aC, sigma 5.658 aC, min -5.001 aC, max 3.000 aC, beyond +-5 aC 1"
        ),
        "{}",
        text
    );
    assert!(
        text.contains("ff nominal: q 120.000 aC, leakage in run 1.00e-06 aC, hold runs 3.00e-06 aC per cycle"),
        "{}",
        text
    );
}

#[test]
fn extremes_do_not_depend_on_the_order_of_the_samples() {
    let swapped = variant("swapped", |lines| {
        lines.swap(8, 9);
        lines.swap(10, 11);
    });
    let output = summary(&swapped, 2);
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(text.contains("min 5.000 aC, max 7.000 aC"), "{}", text);
    assert!(text.contains("min -5.001 aC, max 3.000 aC"), "{}", text);
}

#[test]
fn a_garbled_value_is_refused() {
    let garbled = variant("garbled", |lines| {
        lines[9] = lines[9].replace("\t-393\t0\t7\t", "\t-393\t0\tseven\t")
    });
    refused(&summary(&garbled, 2), "bad value 'seven'");
}

#[test]
fn a_missing_run_or_sample_is_refused() {
    let no_nominal = variant("nominal", |lines| {
        lines.remove(4);
    });
    refused(&summary(&no_nominal, 2), "no tt_nominal run");
    refused(&summary(Path::new(CASE), 3), "2 cell samples, expected 3");
    let twice = variant("twice", |lines| {
        let copy = lines[8].clone();
        lines.push(copy);
    });
    refused(&summary(&twice, 2), "appears twice");
    let short = variant("short", |lines| {
        lines[3] = lines[3].rsplit_once('\t').unwrap().0.to_string()
    });
    refused(&summary(&short, 2), "17 fields");
    refused(&summary(Path::new("tests/cases/study/none_such.tsv"), 2), "none_such");
}

// One seed has no sigma, whatever the seeds value claims.
#[test]
fn one_seed_is_refused() {
    let one = Path::new(ONE_SEED);
    refused(&summary(one, 1), "seeds must be a whole number of 2 or more, not '1'");
    refused(&summary(one, 2), "1 cell samples, a sigma needs at least 2");
    refused(&summary(Path::new(CASE), 1), "not '1'");
    refused(&summary(Path::new(CASE), 0), "not '0'");
    refused(&summary(Path::new(CASE), "two"), "not 'two'");
}

// The runner stops at its arguments for one seed, and with two goes on to look for the netlist.
#[test]
fn the_runner_refuses_one_seed() {
    let run = |seeds: &str| {
        Command::new("benches/study/s3_charge_mismatch.sh")
            .args(["tests/cases/study/none_such.spice", "none_such_out", "1", "5p", seeds])
            .env(
                "PDK_ROOT",
                std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()),
            )
            .output()
            .unwrap()
    };
    let one = run("1");
    assert_eq!(one.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&one.stderr).contains("SEEDS(2 or more)"));
    refused(&run("2"), "none_such.spice not found");
    assert!(!Path::new("none_such_out").exists());
}
