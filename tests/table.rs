use borlet::table::{Bias, CornerTables, Figure, Table};
use std::path::{Path, PathBuf};

const AXES: [(&str, [f64; 2]); 4] = [
    ("l_um", [0.15, 0.5]),
    ("vsb", [0.0, 1.98]),
    ("vgs", [0.0, 1.98]),
    ("vds", [0.0, 1.98]),
];

// gds is multilinear in the four axes, so interpolation must reproduce it exactly
fn gds(l: f64, vsb: f64, vgs: f64, vds: f64) -> f64 {
    1e-5 + 1e-4 * vgs + 2e-5 * vds - 3e-6 * vsb + 4e-6 * l + 5e-6 * vgs * vds
}

fn small_table() -> String {
    let mut text =
        String::from("# borlet gm/ID table\n# device sky130_fd_pr__nfet_01v8\n# corner tt\n# temp 27\n# w_um 1.0\n");
    text.push_str("l_um\tvsb\tvgs\tvds\tid_per_w\tgm_id\tgm_gds\tgds\tcgg\tcgs\tcgd\tft\tvdsat\n");
    for l in AXES[0].1 {
        for vsb in AXES[1].1 {
            for vgs in AXES[2].1 {
                for vds in AXES[3].1 {
                    let ratio = if vds == 0.0 {
                        "nan".to_string()
                    } else {
                        "10".to_string()
                    };
                    text.push_str(&format!(
                        "{}\t{}\t{}\t{}\t1e-6\t{}\t{}\t{:e}\t1e-15\t6e-16\t3e-16\t1e9\t0.1\n",
                        l,
                        vsb,
                        vgs,
                        vds,
                        ratio,
                        ratio,
                        gds(l, vsb, vgs, vds)
                    ));
                }
            }
        }
    }
    text
}

fn parse(text: &str) -> Result<Table, String> {
    Table::parse(Path::new("case.tsv"), text).map_err(|e| e.0)
}

fn bias(l_um: f64, vsb: f64, vgs: f64, vds: f64) -> Bias {
    Bias { l_um, vsb, vgs, vds }
}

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

#[test]
fn a_garbled_line_names_the_file_and_line() {
    let text = small_table().replacen("1e-15\t6e-16", "1e-15\tsix", 1);
    let error = parse(&text).unwrap_err();
    assert!(error.starts_with("case.tsv:7:"), "{}", error);
    assert!(error.contains("cgs"), "{}", error);
}

#[test]
fn a_nan_outside_the_ratio_columns_is_garbled() {
    let mut lines: Vec<String> = small_table().lines().map(String::from).collect();
    let mut fields: Vec<String> = lines[8].split('\t').map(String::from).collect();
    fields[7] = "nan".into();
    lines[8] = fields.join("\t");
    let error = parse(&(lines.join("\n") + "\n")).unwrap_err();
    assert!(error.starts_with("case.tsv:9:") && error.contains("gds"), "{}", error);
}

#[test]
fn a_truncated_table_fails() {
    let text = small_table();
    let cut: Vec<&str> = text.lines().collect();
    let shorter = cut[..cut.len() - 1].join("\n") + "\n";
    let error = parse(&shorter).unwrap_err();
    assert!(error.contains("truncated"), "{}", error);

    let half_line = &text[..text.len() - 8];
    let error = parse(half_line).unwrap_err();
    assert!(error.starts_with("case.tsv:"), "{}", error);
}

#[test]
fn a_row_off_the_grid_fails() {
    let mut lines: Vec<String> = small_table().lines().map(String::from).collect();
    lines.swap(7, 8);
    let error = parse(&(lines.join("\n") + "\n")).unwrap_err();
    assert!(error.contains("grid expects"), "{}", error);
}

#[test]
fn a_wrong_header_fails() {
    let text = small_table().replace("gm_gds\tgds", "gds\tgm_gds");
    assert!(parse(&text).unwrap_err().contains("column header"));
    let text = small_table().replace("# temp 27\n", "");
    assert!(parse(&text).unwrap_err().contains("temp"));
}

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
