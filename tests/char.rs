use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

// GRID
const LENGTHS: &str = "0.15 0.5";
const BODIES: &str = "0 0.2";
const GATES: &str = "0.045 0.9";
const DRAINS: &str = "0 0.9";
const WIDTH_UM: &str = "1.0";

const CASES: &str = "tests/cases/char";
const FILES: [&str; 6] = [
    "series_1.txt",
    "sweep_1_0.txt",
    "sweep_1_1.txt",
    "series_2.txt",
    "sweep_2_0.txt",
    "sweep_2_1.txt",
];
const HEADER: &str = "l_um\tvsb\tvgs\tvds\tid_per_w\tgm_id\tgm_gds\tgds\tcgg\tcgs\tcgd\tft\tvdsat";
const GRID_LINES: [&str; 5] = [
    "# l_um 0.15 0.5",
    "# vsb 0 0.2",
    "# vgs 0.045 0.9",
    "# vds 0 0.9",
    "# rows 16",
];

// RUNNER
fn tabulate(files: &[PathBuf]) -> Output {
    Command::new("awk")
        .args(["-f", "char/table.awk"])
        .arg("-v")
        .arg(format!("lengths={LENGTHS}"))
        .arg("-v")
        .arg(format!("bodies={BODIES}"))
        .arg("-v")
        .arg(format!("gates={GATES}"))
        .arg("-v")
        .arg(format!("drains={DRAINS}"))
        .arg("-v")
        .arg(format!("width_um={WIDTH_UM}"))
        .args(files)
        .output()
        .expect("awk must be on the path")
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

// Rows of a successful run, split into fields after the header is checked
fn rows(output: &Output) -> Vec<Vec<String>> {
    assert!(output.status.success(), "table.awk failed: {}", stderr(output));
    assert!(output.stderr.is_empty(), "{}", stderr(output));
    let text = String::from_utf8(output.stdout.clone()).unwrap();
    let mut lines = text.lines();
    for grid_line in GRID_LINES {
        assert_eq!(lines.next(), Some(grid_line));
    }
    assert_eq!(lines.next(), Some(HEADER));
    lines.map(|line| line.split('\t').map(String::from).collect()).collect()
}

fn field(row: &[String], name: &str) -> f64 {
    let column = HEADER.split('\t').position(|column_name| column_name == name).unwrap();
    row[column]
        .parse()
        .unwrap_or_else(|_| panic!("{} is {} in {:?}", name, row[column], row))
}

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() <= 1e-6 * expected.abs()
}

// CASE FOLDERS
// Every case starts from a copy of the good inputs and changes one thing.
struct Case {
    folder: PathBuf,
}

impl Case {
    fn new(name: &str) -> Case {
        let folder = std::env::temp_dir().join(format!("borlet-char-{}-{}", std::process::id(), name));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        for file in FILES {
            fs::copy(Path::new(CASES).join(file), folder.join(file)).unwrap();
        }
        Case { folder }
    }

    fn path(&self, file: &str) -> PathBuf {
        self.folder.join(file)
    }

    fn lines(&self, file: &str) -> Vec<String> {
        fs::read_to_string(self.path(file))
            .unwrap()
            .lines()
            .map(String::from)
            .collect()
    }

    fn write(&self, file: &str, lines: &[String]) {
        fs::write(self.path(file), lines.join("\n") + "\n").unwrap();
    }

    // Lines are numbered from 1, the ngspice header being line 1.
    fn set_field(&self, file: &str, line: usize, field: usize, from: &str, to: &str) {
        let mut lines = self.lines(file);
        let mut values: Vec<String> = lines[line - 1].split_whitespace().map(String::from).collect();
        assert_eq!(values[field - 1], from, "{} line {} field {}", file, line, field);
        values[field - 1] = to.to_string();
        lines[line - 1] = values.iter().map(|value| format!("{:>15} ", value)).collect();
        self.write(file, &lines);
    }

    fn run(&self, files: &[&str]) -> Output {
        tabulate(&files.iter().map(|file| self.path(file)).collect::<Vec<_>>())
    }

    fn run_all(&self) -> Output {
        self.run(&FILES)
    }

    fn refused(&self, output: &Output, file: &str, words: &str) {
        let message = stderr(output);
        assert!(
            !output.status.success(),
            "table.awk accepted it: {}",
            String::from_utf8_lossy(&output.stdout)
        );
        assert!(
            message.contains(&format!("{}:", self.path(file).display())),
            "{} not named: {}",
            file,
            message
        );
        assert!(message.contains(words), "{}", message);
    }
}

impl Drop for Case {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.folder);
    }
}

// RAW INPUT
struct Raw {
    names: Vec<String>,
    rows: Vec<Vec<f64>>,
}

impl Raw {
    fn read(file: &str) -> Raw {
        let text = fs::read_to_string(Path::new(CASES).join(file)).unwrap();
        let mut lines = text.lines();
        let names = lines.next().unwrap().split_whitespace().map(String::from).collect();
        let rows = lines
            .map(|line| line.split_whitespace().map(|value| value.parse().unwrap()).collect())
            .collect();
        Raw { names, rows }
    }

    fn get(&self, row: usize, suffix: &str) -> f64 {
        let column = self.names.iter().position(|name| name.ends_with(suffix)).unwrap();
        self.rows[row][column]
    }
}

// GOOD INPUT
#[test]
fn the_good_grid_gives_the_table() {
    let table = rows(&tabulate(
        &FILES.iter().map(|file| Path::new(CASES).join(file)).collect::<Vec<_>>(),
    ));

    // Expected rows from the column definitions in char/README.md
    let mut expected = Vec::new();
    for (finger, length) in LENGTHS.split(' ').enumerate() {
        let series = Raw::read(&format!("series_{}.txt", finger + 1));
        let current = series.get(0, "[id]").abs();
        let source_r = series.get(0, "[vbs]").abs() / current;
        let total_r = (series.get(0, "v(ds)") - series.get(0, "[vds]")) / current;
        for (body_index, body) in BODIES.split(' ').enumerate() {
            let sweep = Raw::read(&format!("sweep_{}_{}.txt", finger + 1, body_index));
            let mut row = 0;
            for gate in GATES.split(' ') {
                for drain in DRAINS.split(' ') {
                    let on = drain != "0";
                    let id = if on { sweep.get(row, "[id]") } else { 0.0 };
                    let gm = if on { sweep.get(row, "[gm]") } else { 0.0 };
                    let gds = sweep.get(row, "[gds]");
                    let degeneration = 1.0 + (gm + sweep.get(row, "[gmbs]")) * source_r + gds * total_r;
                    let cgg = sweep.get(row, "[cgg]")
                        + sweep.get(row, "[cgso]")
                        + sweep.get(row, "[cgdo]")
                        + sweep.get(row, "[cgbo]");
                    let values = [
                        id,
                        if on { gm / degeneration / id } else { f64::NAN },
                        gm / gds,
                        gds / degeneration,
                        cgg,
                        (sweep.get(row, "[cgs]") - sweep.get(row, "[cgso]")).abs(),
                        (sweep.get(row, "[cgd]") - sweep.get(row, "[cgdo]")).abs(),
                        gm / degeneration / (2.0 * std::f64::consts::PI * cgg),
                        sweep.get(row, "[vdsat]"),
                    ];
                    expected.push(([length, body, gate, drain].map(String::from), values));
                    row += 1;
                }
            }
            assert_eq!(row, sweep.rows.len());
        }
    }

    assert_eq!(table.len(), 16);
    assert_eq!(table.len(), expected.len());
    for (row, (grid, values)) in table.iter().zip(&expected) {
        assert_eq!(row[..4], grid[..], "grid point");
        for (slot, value) in values.iter().enumerate() {
            let text = &row[4 + slot];
            let name = HEADER.split('\t').nth(4 + slot).unwrap();
            if value.is_nan() {
                assert_eq!(text, "nan", "{} at {:?}", name, grid);
            } else {
                let printed: f64 = text
                    .parse()
                    .unwrap_or_else(|_| panic!("{} is {} at {:?}", name, text, grid));
                assert!(
                    close(printed, *value),
                    "{} at {:?}: {} against {}",
                    name,
                    grid,
                    printed,
                    value
                );
            }
        }
    }
}

// The grid lines are what borlet reads as the table's axes.
#[test]
fn the_header_lists_the_grid_and_the_row_count() {
    let output = Case::new("grid-lines").run_all();
    let text = String::from_utf8(output.stdout.clone()).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines[..5], GRID_LINES);
    assert_eq!(lines.len() - 6, 16);

    let spaced = Command::new("awk")
        .args(["-f", "char/table.awk"])
        .args([
            "-v",
            "lengths= 0.15   0.5 ",
            "-v",
            "bodies=0 0.2",
            "-v",
            "gates=0.045 0.9",
        ])
        .args(["-v", "drains=0 0.9", "-v", "width_um=1.0"])
        .args(FILES.iter().map(|file| Path::new(CASES).join(file)))
        .output()
        .unwrap();
    assert_eq!(rows(&spaced), rows(&output));
}

#[test]
fn solver_residue_on_the_grid_is_accepted() {
    let good = Case::new("residue-good").run_all();
    let case = Case::new("residue");
    case.set_field("sweep_1_0.txt", 2, 2, "4.50000000e-02", "4.49999999e-02");
    case.set_field("sweep_1_0.txt", 2, 3, "0.00000000e+00", "-0.00000000e+00");
    case.set_field("sweep_2_1.txt", 5, 4, "5.00000000e-07", "5.00000001e-07");
    let output = case.run_all();
    assert_eq!(rows(&output), rows(&good));
}

// PIN REFERRAL
// Worked point, finger 1 (l = 0.15), vsb = 0, vgs = vds = 0.9, line 5 of sweep_1_0.txt.
// Strongly-on point in series_1.txt: id = 5.0e-4 A, vbs = -3.75e-2 V, v(ds) = 1.98 V, vds = 1.88 V
//   Rs = |vbs| / id = 3.75e-2 / 5.0e-4 = 75 ohm
//   Rs + Rd = (v(ds) - vds) / id = 0.10 / 5.0e-4 = 200 ohm (Rd = 125 ohm)
// Internal values: id = 1.0e-4 A, gm = 1.0e-3 S, gds = 2.0e-5 S, gmbs = 2.0e-4 S
//   D = 1 + (gm + gmbs) Rs + gds (Rs + Rd) = 1 + 1.2e-3 * 75 + 2.0e-5 * 200 = 1.094
//   gm_pin = gm / D = 9.140768e-4 S, so gm_id = gm_pin / id = 9.140768 1/V
//   gds_pin = gds / D = 1.828154e-5 S
//   gm_gds = gm / gds = 50, the same at the pins and inside
// Unequal Rs and Rd, and gm well above gds, make a doubled or swapped resistance
// move D by 0.4 % or more.
#[test]
fn gm_and_gds_are_referred_to_the_pins() {
    let table = rows(&Case::new("referral").run_all());
    let row = table
        .iter()
        .find(|candidate| candidate[..4] == ["0.15", "0", "0.9", "0.9"])
        .unwrap();
    let degeneration = 1.094;
    assert!(close(field(row, "gm_id"), 1.0e-3 / degeneration / 1.0e-4), "{:?}", row);
    assert!(close(field(row, "gm_id"), 9.140768), "{:?}", row);
    assert!(close(field(row, "gds"), 2.0e-5 / degeneration), "{:?}", row);
    assert!(close(field(row, "gds"), 1.828154e-5), "{:?}", row);
    assert!(close(field(row, "gm_gds"), 50.0), "{:?}", row);
    assert!(close(field(row, "id_per_w"), 1.0e-4), "{:?}", row);
}

// Same point, overlap from the raw columns: cgso = 2.5e-16 F, cgdo = 2.4e-16 F, cgbo = 1.0e-20 F
// Intrinsic BSIM4 values: cgg = 5.0e-16 F, cgs = -3.0e-16 F, cgd = -4.0e-17 F
//   cgg = 5.0e-16 + 2.5e-16 + 2.4e-16 + 1.0e-20 = 9.9001e-16 F
//   cgs = |cgs - cgso| = |-3.0e-16 - 2.5e-16| = 5.5e-16 F
//   cgd = |cgd - cgdo| = |-4.0e-17 - 2.4e-16| = 2.8e-16 F
//   ft = gm_pin / (2 pi cgg) = 9.140768e-4 / (2 pi * 9.9001e-16) = 1.469478e11 Hz
// cgso and cgdo differ, so an overlap added to the wrong terminal shows.
#[test]
fn overlap_is_added_to_the_gate_capacitances() {
    let table = rows(&Case::new("overlap").run_all());
    let row = table
        .iter()
        .find(|candidate| candidate[..4] == ["0.15", "0", "0.9", "0.9"])
        .unwrap();
    assert!(close(field(row, "cgg"), 9.9001e-16), "{:?}", row);
    assert!(close(field(row, "cgs"), 5.5e-16), "{:?}", row);
    assert!(close(field(row, "cgd"), 2.8e-16), "{:?}", row);
    assert!(close(field(row, "ft"), 1.469478e11), "{:?}", row);
    assert!(
        close(
            field(row, "ft"),
            1.0e-3 / 1.094 / (2.0 * std::f64::consts::PI * 9.9001e-16)
        ),
        "{:?}",
        row
    );
}

#[test]
fn the_zero_drain_bias_clears_solver_residues() {
    let table = rows(&Case::new("zero-drain").run_all());
    let row = table
        .iter()
        .find(|candidate| candidate[..4] == ["0.15", "0", "0.045", "0"])
        .unwrap();
    assert_eq!(row[4], "0.000000e+00");
    assert_eq!(row[5], "nan");
    assert_eq!(row[11], "0.000000e+00");
}

// FAILING INPUTS
#[test]
fn a_garbled_number_is_refused() {
    let case = Case::new("garbled");
    case.set_field("sweep_1_0.txt", 5, 7, "1.00000000e-03", "1.0000O000e-03");
    case.refused(&case.run_all(), "sweep_1_0.txt", "bad value 1.0000O000e-03 in line 5");

    let case = Case::new("garbled-series");
    case.set_field("series_2.txt", 2, 3, "2.00000000e-04", "2.0000000O0e-04");
    case.refused(&case.run_all(), "series_2.txt", "bad value 2.0000000O0e-04 in line 2");
}

#[test]
fn a_nan_is_refused() {
    let case = Case::new("nan");
    case.set_field("sweep_2_0.txt", 3, 7, "2.40000000e-12", "nan");
    case.refused(&case.run_all(), "sweep_2_0.txt", "bad value nan");

    let case = Case::new("nan-capacitance");
    case.set_field("sweep_1_1.txt", 4, 12, "-2.70000000e-16", "-nan");
    case.refused(&case.run_all(), "sweep_1_1.txt", "bad value -nan");
}

#[test]
fn a_row_short_is_refused() {
    let case = Case::new("short-inside");
    let mut lines = case.lines("sweep_1_1.txt");
    lines.remove(2);
    case.write("sweep_1_1.txt", &lines);
    case.refused(&case.run_all(), "sweep_1_1.txt", "grid expects");

    let case = Case::new("short-last");
    let mut lines = case.lines("sweep_2_1.txt");
    lines.pop();
    case.write("sweep_2_1.txt", &lines);
    case.refused(&case.run_all(), "sweep_2_1.txt", "last sweep had 3 rows");
}

#[test]
fn a_row_short_at_the_end_of_a_sweep_names_that_sweep() {
    let case = Case::new("short-end");
    let mut lines = case.lines("sweep_1_0.txt");
    lines.pop();
    case.write("sweep_1_0.txt", &lines);
    case.refused(&case.run_all(), "sweep_1_0.txt", "had 3 rows");
}

#[test]
fn a_row_extra_is_refused() {
    let case = Case::new("extra-inside");
    let mut lines = case.lines("sweep_1_0.txt");
    lines.push(lines[4].clone());
    case.write("sweep_1_0.txt", &lines);
    case.refused(
        &case.run_all(),
        "sweep_1_0.txt",
        "grid expects l=0.15 vsb=0.2 vgs=0.045 vds=0",
    );

    let case = Case::new("extra-last");
    let mut lines = case.lines("sweep_2_1.txt");
    lines.push(lines[4].clone());
    case.write("sweep_2_1.txt", &lines);
    case.refused(&case.run_all(), "sweep_2_1.txt", "more rows than the grid");
}

#[test]
fn a_point_just_off_the_grid_is_refused() {
    for (file, line, column, from, to, words) in [
        (
            "sweep_1_1.txt",
            3,
            2,
            "4.50000000e-02",
            "4.51000000e-02",
            "vgs=0.0451 vds=0.9, grid expects l=0.15 vsb=0.2 vgs=0.045 vds=0.9",
        ),
        (
            "sweep_1_1.txt",
            5,
            1,
            "9.00000000e-01",
            "9.00100000e-01",
            "vds=0.9001, grid expects l=0.15 vsb=0.2 vgs=0.9 vds=0.9",
        ),
        ("sweep_2_1.txt", 2, 3, "2.00000000e-01", "2.00100000e-01", "vsb=0.2001"),
        ("sweep_2_0.txt", 4, 4, "5.00000000e-07", "5.00100000e-07", "l=0.5001"),
    ] {
        let case = Case::new(&format!("off-grid-{}", column));
        case.set_field(file, line, column, from, to);
        case.refused(&case.run_all(), file, words);
    }
}

#[test]
fn a_missing_input_file_is_refused() {
    let case = Case::new("missing");
    fs::remove_file(case.path("sweep_2_0.txt")).unwrap();
    let output = case.run_all();
    let message = stderr(&output);
    assert!(!output.status.success());
    assert!(
        message.contains(&case.path("sweep_2_0.txt").display().to_string()),
        "{}",
        message
    );
}

#[test]
fn a_finger_without_its_series_file_is_refused() {
    let case = Case::new("series-left-out");
    let output = case.run(&[
        "series_1.txt",
        "sweep_1_0.txt",
        "sweep_1_1.txt",
        "sweep_2_0.txt",
        "sweep_2_1.txt",
    ]);
    assert!(
        !output.status.success(),
        "finger 2 was referred with the Rs and Rd of finger 1"
    );

    let output = case.run(&[
        "sweep_1_0.txt",
        "sweep_1_1.txt",
        "series_1.txt",
        "series_2.txt",
        "sweep_2_0.txt",
        "sweep_2_1.txt",
    ]);
    assert!(
        !output.status.success(),
        "finger 1 was referred with no series resistance"
    );
}

#[test]
fn a_wrong_series_point_is_refused() {
    let case = Case::new("drain-resistance");
    case.set_field("series_2.txt", 2, 5, "1.94400000e+00", "1.99000000e+00");
    case.refused(&case.run_all(), "series_2.txt", "series resistance out of range");

    let case = Case::new("source-resistance");
    case.set_field("series_1.txt", 2, 4, "-3.75000000e-02", "0.00000000e+00");
    case.refused(&case.run_all(), "series_1.txt", "series resistance out of range");

    let case = Case::new("series-current");
    case.set_field("series_1.txt", 2, 3, "5.00000000e-04", "0.00000000e+00");
    case.refused(&case.run_all(), "series_1.txt", "no drain current");
}

// The op run writes one point per finger. With two unequal points the script
// keeps whichever comes last, so the table depends on the order.
#[test]
fn a_series_file_with_two_points_is_refused_in_either_order() {
    let lower = " 1.98000000e+00  1.98000000e+00  2.00000000e-04 -1.60000000e-02  1.94400000e+00 ";
    let higher = " 1.98000000e+00  1.98000000e+00  2.00000000e-04 -2.00000000e-02  1.90000000e+00 ";
    for (order, points) in [("lower-first", [lower, higher]), ("higher-first", [higher, lower])] {
        let case = Case::new(&format!("two-points-{}", order));
        let mut lines = case.lines("series_2.txt");
        lines.truncate(1);
        lines.extend(points.iter().map(|point| point.to_string()));
        case.write("series_2.txt", &lines);
        case.refused(&case.run_all(), "series_2.txt", "series");
    }
}

#[test]
fn a_wrong_finger_or_current_is_refused() {
    let case = Case::new("width");
    case.set_field("sweep_1_1.txt", 2, 5, "1.00000000e-06", "1.10000000e-06");
    case.refused(&case.run_all(), "sweep_1_1.txt", "finger width is not 1.0 um");

    let case = Case::new("negative-current");
    case.set_field("sweep_2_1.txt", 5, 6, "3.00000000e-05", "-3.00000000e-05");
    case.refused(&case.run_all(), "sweep_2_1.txt", "negative drain current in line 5");
}

#[test]
fn a_missing_column_or_field_is_refused() {
    let case = Case::new("column");
    let mut lines = case.lines("sweep_2_0.txt");
    lines[0] = lines[0].replace("[gmbs]", "[gmb]");
    case.write("sweep_2_0.txt", &lines);
    case.refused(&case.run_all(), "sweep_2_0.txt", "no column [gmbs]");

    let case = Case::new("field");
    let mut lines = case.lines("sweep_1_0.txt");
    lines[3] = lines[3].trim_end().rsplit_once(' ').unwrap().0.to_string();
    case.write("sweep_1_0.txt", &lines);
    case.refused(&case.run_all(), "sweep_1_0.txt", "line 4 has 15 fields, header has 16");
}

// FORMAT OF THE CASES
// The cases follow the wrdata lists in gmid.spice, and the options follow sweep.sh.
#[test]
fn the_cases_follow_the_deck_and_the_runner() {
    let deck = fs::read_to_string("char/gmid.spice").unwrap();
    let instance = "@m.x1.msky130_fd_pr__nfet_01v8";
    for (prefix, scale, file) in [
        ("wrdata sweep_", "v-sweep", "sweep_1_0.txt"),
        ("wrdata series_", "gs", "series_1.txt"),
    ] {
        let line = deck
            .lines()
            .map(str::trim)
            .find(|text| text.starts_with(prefix))
            .unwrap();
        let mut names = vec![scale.to_string()];
        names.extend(
            line.split_whitespace()
                .skip(2)
                .map(|name| name.replace("{$inst}", instance)),
        );
        assert_eq!(Raw::read(file).names, names, "{}", file);
    }

    let runner = fs::read_to_string("char/sweep.sh").unwrap();
    let start = runner.find("awk -f \"$char_dir/table.awk\"").unwrap();
    let end = start + runner[start..].find("\"${inputs[@]}\"").unwrap();
    let words: Vec<&str> = runner[start..end].split_whitespace().collect();
    let options: Vec<&str> = words
        .windows(2)
        .filter(|pair| pair[0] == "-v")
        .map(|pair| pair[1].split('=').next().unwrap())
        .collect();
    assert_eq!(options, ["lengths", "bodies", "gates", "drains", "width_um"]);
    assert!(runner.contains("width_um=1.0\n"));
}
