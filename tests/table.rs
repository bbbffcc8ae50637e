use borlet::table::{Bias, CornerTables, Figure, Table};
use std::path::{Path, PathBuf};

// SMALL TABLE
const LENGTHS: [f64; 2] = [0.15, 0.5];
const VOLTAGES: [f64; 2] = [0.0, 1.98];
const AXES: [(&str, [f64; 2]); 4] = [
    ("l_um", LENGTHS),
    ("vsb", VOLTAGES),
    ("vgs", VOLTAGES),
    ("vds", VOLTAGES),
];
const SLICE: &str = "tests/cases/tables/nfet_01v8_tt.tsv";

// gds is multilinear in the four axes, so interpolation must reproduce it exactly
fn gds(length: f64, vsb: f64, vgs: f64, vds: f64) -> f64 {
    1e-5 + 1e-4 * vgs + 2e-5 * vds - 3e-6 * vsb + 4e-6 * length + 5e-6 * vgs * vds
}

fn list(values: &[f64]) -> String {
    values
        .iter()
        .map(|value| value.to_string())
        .collect::<Vec<_>>()
        .join(" ")
}

fn table_with_lengths(lengths: &[f64]) -> String {
    let mut text =
        String::from("# borlet gm/ID table\n# device sky130_fd_pr__nfet_01v8\n# corner tt\n# temp 27\n# w_um 1.0\n");
    text.push_str(&format!("# l_um {}\n", list(lengths)));
    for (name, values) in &AXES[1..] {
        text.push_str(&format!("# {} {}\n", name, list(values)));
    }
    text.push_str(&format!("# rows {}\n", lengths.len() * 8));
    text.push_str("l_um\tvsb\tvgs\tvds\tid_per_w\tgm_id\tgm_gds\tgds\tcgg\tcgs\tcgd\tft\tvdsat\n");
    for &length in lengths {
        for vsb in VOLTAGES {
            for vgs in VOLTAGES {
                for vds in VOLTAGES {
                    let ratio = if vds == 0.0 { "nan" } else { "10" };
                    text.push_str(&format!(
                        "{}\t{}\t{}\t{}\t1e-6\t{}\t{}\t{:e}\t1e-15\t6e-16\t3e-16\t1e9\t0.1\n",
                        length,
                        vsb,
                        vgs,
                        vds,
                        ratio,
                        ratio,
                        gds(length, vsb, vgs, vds)
                    ));
                }
            }
        }
    }
    text
}

fn small_table() -> String {
    table_with_lengths(&LENGTHS)
}

// EDITS
fn parse(text: &str) -> Result<Table, String> {
    Table::parse(Path::new("case.tsv"), text).map_err(|error| error.0)
}

fn slice() -> String {
    std::fs::read_to_string(SLICE).unwrap()
}

// Line number of a line that starts with the prefix, counted from 1
fn line_of(text: &str, prefix: &str) -> usize {
    text.lines().position(|line| line.starts_with(prefix)).unwrap() + 1
}

fn replace_line(text: &str, prefix: &str, new: &str) -> String {
    let number = line_of(text, prefix);
    let mut lines: Vec<&str> = text.lines().collect();
    lines[number - 1] = new;
    lines.join("\n") + "\n"
}

fn without_rows(text: &str, column: usize, value: &str) -> String {
    let kept: Vec<&str> = text
        .lines()
        .filter(|line| line.starts_with('#') || line.split('\t').nth(column) != Some(value))
        .collect();
    assert!(kept.len() < text.lines().count(), "no row has {}", value);
    kept.join("\n") + "\n"
}

fn refused(text: &str, line: usize, words: &[&str]) {
    let error = parse(text).expect_err("the table was accepted");
    assert!(error.starts_with(&format!("case.tsv:{}:", line)), "{}", error);
    for word in words {
        assert!(error.contains(word), "'{}' not in: {}", word, error);
    }
}

fn bias(l_um: f64, vsb: f64, vgs: f64, vds: f64) -> Bias {
    Bias { l_um, vsb, vgs, vds }
}

// LOOKUP
#[test]
fn interpolates_a_multilinear_figure_exactly() {
    let table = parse(&small_table()).unwrap();
    for point in [
        (0.2, 0.3, 1.1, 0.0),
        (0.15, 0.0, 0.0, 0.0),
        (0.5, 1.98, 1.98, 1.98),
        (0.33, 1.0, 0.7, 1.2),
    ] {
        let value = table
            .lookup(Figure::Gds, bias(point.0, point.1, point.2, point.3))
            .unwrap();
        let exact = gds(point.0, point.1, point.2, point.3);
        assert!(
            (value - exact).abs() < 1e-12 * exact.abs().max(1e-9),
            "{:?}: {} against {}",
            point,
            value,
            exact
        );
    }
}

#[test]
fn refuses_just_past_each_edge_of_each_axis() {
    let table = parse(&small_table()).unwrap();
    let inside = [0.2, 1.0, 1.0, 1.0];
    for (slot, (name, range)) in AXES.iter().enumerate() {
        for (edge, step) in [(range[0], -1e-6), (range[1], 1e-6)] {
            let mut point = inside;
            point[slot] = edge;
            assert!(
                table
                    .lookup(Figure::Gds, bias(point[0], point[1], point[2], point[3]))
                    .is_ok(),
                "{} at its edge",
                name
            );
            point[slot] = edge + step;
            let error = table
                .lookup(Figure::Gds, bias(point[0], point[1], point[2], point[3]))
                .unwrap_err()
                .0;
            assert!(error.contains(name), "{}", error);
            assert!(error.contains(&format!("{}", edge + step)), "{}", error);
            assert!(error.contains("range"), "{}", error);
        }
    }
}

#[test]
fn a_ratio_that_is_undefined_is_refused_where_used() {
    let table = parse(&small_table()).unwrap();
    assert!(table.lookup(Figure::GmId, bias(0.2, 0.0, 1.0, 1.98)).is_ok());
    let error = table.lookup(Figure::GmId, bias(0.2, 0.0, 1.0, 0.5)).unwrap_err().0;
    assert!(error.contains("gm_id"), "{}", error);
}

// HEADER GRID
#[test]
fn the_grid_comes_from_the_header() {
    let table = parse(&small_table()).unwrap();
    for (slot, (_, values)) in AXES.iter().enumerate() {
        assert_eq!(table.axes[slot], values);
    }

    let table = parse(&slice()).unwrap();
    assert_eq!(table.axes[0], [0.15, 0.18]);
    assert_eq!(table.axes[1], [0.0, 0.1, 0.8, 1.98]);
    assert_eq!(table.axes[2].len(), 45);
    assert_eq!(table.axes[3], [0.0, 0.09, 0.18]);
}

#[test]
fn every_slice_carries_its_own_grid() {
    for (process, temp) in [("tt", 27.0), ("ss", -40.0), ("ff", 125.0)] {
        let tables = CornerTables::load(Path::new("tests/cases/tables"), "sky130A", process, temp).unwrap();
        for table in [&tables.nfet, &tables.pfet] {
            let points: usize = table.axes.iter().map(Vec::len).product();
            assert_eq!(points, 1080, "{}", table.path.display());
        }
    }
}

#[test]
fn a_missing_header_line_is_named() {
    for name in ["device", "corner", "temp", "w_um", "l_um", "vsb", "vgs", "vds", "rows"] {
        let text = small_table();
        let cut: Vec<&str> = text
            .lines()
            .filter(|line| !line.starts_with(&format!("# {} ", name)))
            .collect();
        assert_eq!(cut.len(), text.lines().count() - 1, "{}", name);
        let text = cut.join("\n") + "\n";
        refused(&text, line_of(&text, "l_um\t"), &[&format!("no '# {}' line", name)]);
    }
}

#[test]
fn a_garbled_axis_value_is_refused() {
    for (new, value) in [
        ("# vgs 0 1.9B", "1.9B"),
        ("# vgs 0 O.9 1.98", "O.9"),
        ("# vgs 0 nan", "nan"),
        ("# vgs 0 inf", "inf"),
        ("# vgs 0,1.98", "0,1.98"),
    ] {
        let text = replace_line(&small_table(), "# vgs ", new);
        refused(&text, 8, &["vgs axis", &format!("'{}' is not a number", value)]);
    }
}

#[test]
fn an_axis_that_does_not_increase_is_refused() {
    for (new, words) in [
        ("# vds 1.98 0", "0 follows 1.98"),
        ("# vds 0 0 1.98", "0 follows 0"),
        ("# vds 0 1.98 1.5", "1.5 follows 1.98"),
    ] {
        let text = replace_line(&small_table(), "# vds ", new);
        refused(&text, 9, &["vds axis is not strictly increasing", words]);
    }
}

#[test]
fn an_axis_of_one_value_is_refused() {
    for new in ["# l_um 0.15", "# l_um"] {
        let text = replace_line(&small_table(), "# l_um", new);
        refused(&text, 6, &["l_um axis has", "at least two"]);
    }
}

#[test]
fn a_repeated_header_line_is_refused() {
    let text = small_table().replace("# rows 16\n", "# rows 16\n# vds 0 1.98\n");
    refused(&text, 11, &["second '# vds' line"]);
}

#[test]
fn a_row_count_one_off_the_grid_is_refused() {
    for count in [15, 17] {
        let text = replace_line(&small_table(), "# rows ", &format!("# rows {}", count));
        refused(&text, 10, &[&format!("'# rows {}'", count), "2 x 2 x 2 x 2 = 16"]);
    }
    for count in [1079, 1081] {
        let text = replace_line(&slice(), "# rows ", &format!("# rows {}", count));
        refused(&text, 11, &[&format!("'# rows {}'", count), "2 x 4 x 45 x 3 = 1080"]);
    }
}

#[test]
fn a_garbled_row_count_is_refused() {
    for value in ["sixteen", "16.0", "-16", "1 6"] {
        let text = replace_line(&small_table(), "# rows ", &format!("# rows {}", value));
        refused(&text, 10, &["rows"]);
    }
}

// ROWS AGAINST THE GRID
// A table with every row of one length removed has a grid that looks complete
// from its rows alone, so only the header can show the gap.
#[test]
fn a_table_without_one_length_is_refused() {
    let full = table_with_lengths(&[0.15, 0.5, 4.0]);
    assert!(parse(&full).is_ok());

    let text = without_rows(&full, 0, "4");
    refused(
        &text,
        text.lines().count(),
        &[
            "ends after 16 of the grid's 24 rows",
            "l_um = 4, vsb = 0, vgs = 0, vds = 0",
        ],
    );

    let first_row = line_of(&full, "l_um\t") + 1;
    let text = without_rows(&full, 0, "0.5");
    refused(
        &text,
        first_row + 8,
        &["l_um = 4 where the grid expects 0.5", "row 9 of 24"],
    );

    let text = without_rows(&full, 0, "0.15");
    refused(
        &text,
        first_row,
        &["l_um = 0.5 where the grid expects 0.15", "row 1 of 24"],
    );
}

#[test]
fn a_slice_without_one_length_is_refused() {
    let first_row = line_of(&slice(), "0.15\t");

    let text = without_rows(&slice(), 0, "0.18");
    refused(
        &text,
        text.lines().count(),
        &[
            "ends after 540 of the grid's 1080 rows",
            "l_um = 0.18, vsb = 0, vgs = 0, vds = 0",
        ],
    );

    let text = without_rows(&slice(), 0, "0.15");
    refused(&text, first_row, &["l_um = 0.18 where the grid expects 0.15"]);
}

#[test]
fn a_slice_without_one_point_of_another_axis_is_refused() {
    let first_row = line_of(&slice(), "0.15\t");
    let text = without_rows(&slice(), 3, "0.09");
    refused(&text, first_row + 1, &["vds = 0.18 where the grid expects 0.09"]);

    let text = without_rows(&slice(), 1, "1.98");
    refused(
        &text,
        first_row + 405,
        &["l_um = 0.18 where the grid expects 0.15", "vsb = 1.98"],
    );
}

#[test]
fn a_truncated_table_fails() {
    let text = small_table();
    let cut: Vec<&str> = text.lines().collect();
    let shorter = cut[..cut.len() - 1].join("\n") + "\n";
    refused(
        &shorter,
        cut.len() - 1,
        &[
            "ends after 15 of the grid's 16 rows",
            "l_um = 0.5, vsb = 1.98, vgs = 1.98, vds = 1.98",
        ],
    );

    let half_line = &text[..text.len() - 8];
    let error = parse(half_line).unwrap_err();
    assert!(error.starts_with("case.tsv:"), "{}", error);
}

#[test]
fn an_extra_row_fails() {
    let text = small_table();
    let last = text.lines().last().unwrap();
    let longer = format!("{}{}\n", text, last);
    refused(&longer, text.lines().count() + 1, &["extra row", "16 points"]);
}

#[test]
fn a_row_off_the_grid_fails() {
    let text = small_table();
    let first_row = line_of(&text, "0.15\t");
    let mut lines: Vec<&str> = text.lines().collect();
    lines.swap(first_row - 1, first_row);
    refused(
        &(lines.join("\n") + "\n"),
        first_row,
        &["vds = 1.98 where the grid expects 0"],
    );

    let text = replace_line(&small_table(), "# vgs ", "# vgs 0 1.9");
    refused(
        &text,
        line_of(&text, "0.15\t0\t1.98"),
        &["vgs = 1.98 where the grid expects 1.9"],
    );
}

#[test]
fn a_comment_among_the_rows_fails() {
    let text = small_table();
    let mut lines: Vec<&str> = text.lines().collect();
    lines.insert(14, "# rows 16");
    refused(&(lines.join("\n") + "\n"), 15, &["comment line among the rows"]);
}

// GARBLED ROWS
#[test]
fn a_garbled_line_names_the_file_and_line() {
    let text = small_table().replacen("1e-15\t6e-16", "1e-15\tsix", 1);
    refused(&text, line_of(&text, "0.15\t"), &["cgs"]);
}

#[test]
fn a_nan_outside_the_ratio_columns_is_garbled() {
    let text = small_table();
    let row = line_of(&text, "0.15\t") + 1;
    let mut lines: Vec<String> = text.lines().map(String::from).collect();
    let mut fields: Vec<String> = lines[row - 1].split('\t').map(String::from).collect();
    fields[7] = "nan".into();
    lines[row - 1] = fields.join("\t");
    refused(&(lines.join("\n") + "\n"), row, &["gds"]);
}

#[test]
fn a_wrong_header_fails() {
    let text = small_table().replace("gm_gds\tgds", "gds\tgm_gds");
    assert!(parse(&text).unwrap_err().contains("column header"));
    let text = small_table().replace("# temp 27\n", "");
    assert!(parse(&text).unwrap_err().contains("temp"));
}

// CORNER TABLES
#[test]
fn a_missing_table_names_its_path() {
    let error = Table::load(Path::new("tests/cases/tables/none_such.tsv"))
        .unwrap_err()
        .0;
    assert!(error.contains("tests/cases/tables/none_such.tsv"), "{}", error);
    let error = CornerTables::load(Path::new("tests/cases/none_such"), "sky130A", "tt", 27.0)
        .unwrap_err()
        .0;
    assert!(error.contains("nfet_01v8_tt.tsv"), "{}", error);
}

#[test]
fn an_unknown_kit_is_refused() {
    let error = CornerTables::load(Path::new("tests/cases/tables"), "nokit", "tt", 27.0)
        .unwrap_err()
        .0;
    assert!(error.contains("nokit"), "{}", error);
}

#[test]
fn a_table_of_another_temperature_is_refused() {
    let directory = PathBuf::from("tests/cases/tables");
    let error = CornerTables::load(&directory, "sky130A", "tt", 125.0).unwrap_err().0;
    assert!(error.contains("27") && error.contains("125"), "{}", error);
}

#[test]
fn the_kit_slice_reads_and_refuses_outside_it() {
    let tables = CornerTables::load(Path::new("tests/cases/tables"), "sky130A", "tt", 27.0).unwrap();
    let on = tables.nfet.lookup(Figure::Gds, bias(0.15, 0.1, 1.7, 0.0)).unwrap();
    assert!(on > 1e-4 && on < 1e-2, "{}", on);
    let error = tables.nfet.lookup(Figure::Gds, bias(0.5, 0.1, 1.7, 0.0)).unwrap_err().0;
    assert!(error.contains("l_um"), "{}", error);
}
