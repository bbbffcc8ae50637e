mod common;

use borlet::agree::ota_ac_ratios;
use borlet::cf::cf_units;
use borlet::design::{Corner, Design, load_spec_bound};
use borlet::device::{Device, Size, Small};
use borlet::error::Error;
use borlet::ota::Rows;
use borlet::ota::{
    Figures, Requirements, Shortfall, budget_gain, least_area, nearest_miss, s3_margin, shortfalls, size_ota,
    stop_on_errors, transfer_time_constant, within_tables, worst_miss,
};
use borlet::response::{Response, cascode_resistance, parallel};
use borlet::size::{Crossings, Sizing, add_ota, size_switches};
use borlet::skip::Skipped;
use borlet::table::{AXES, CornerTables, Polarity, Table};
use common::{corners, design, design_text, frontend_sizing, full_crossings, full_tables, tables};
use std::f64::consts::PI;
use std::path::Path;

const CONSTRAINTS: [&str; 6] = [
    "DC gain at VCM",
    "DC gain at the ends of the swing",
    "settling of a transfer",
    "phase margin",
    "drain voltage above saturation in the signal path",
    "voltage across the tail",
];

fn edited(from: &str, to: &str) -> Result<Design, String> {
    let text = design_text();
    assert!(text.contains(from), "design/frontend.toml has no '{}'", from);
    Design::parse(Path::new("case.toml"), &text.replacen(from, to, 1)).map_err(|e| e.0)
}

fn near(value: f64, hand: f64, relative: f64) -> bool {
    (value / hand - 1.0).abs() < relative
}

// SHORTFALLS
fn requirements() -> Requirements {
    Requirements {
        cf_units: 61,
        cf_f: 10.98e-12,
        gain_vv: 4000.0,
        swing_gain_vv: 2800.0,
        load_f: 233e-15,
        comparator_f: 17e-15,
        summing_f: 474e-15,
        available_s: 498e-9,
        residue: 1e-4,
        phase_margin_deg: 65.0,
        tail_min_v: 0.1,
        saturation_margin_v: 0.1,
    }
}

fn single_pole(gm: f64, r_out: f64, c_out: f64) -> Response {
    Response {
        gm,
        r_out,
        c_out,
        direct_poles: vec![1e15],
        mirror_poles: vec![1e15],
        mirror_loop: None,
    }
}

// Every figure clear of its limit
fn figures() -> Figures {
    Figures {
        gain_vv: 10000.0,
        gain_swing_vv: 8000.0,
        gbw_hz: 14e6,
        pm_deg: 70.0,
        tail_v: 0.2,
        saturation_v: 0.2,
        settle_s: 300e-9,
        supply_a: 10e-6,
        gm_in_s: 20e-6,
        c_out_f: 240e-15,
        response: single_pole(20e-6, 5e8, 240e-15),
    }
}

type Limit = fn(&Requirements) -> f64;
type Setter = fn(&mut Figures, f64);

// Constraint, its limit, the factor that takes a figure just past it, and the figure
fn limits() -> [(&'static str, Limit, f64, Setter); 6] {
    [
        (CONSTRAINTS[0], |r| r.gain_vv, 1.0 - 1e-6, |f, v| f.gain_vv = v),
        (
            CONSTRAINTS[1],
            |r| r.swing_gain_vv,
            1.0 - 1e-6,
            |f, v| f.gain_swing_vv = v,
        ),
        (CONSTRAINTS[2], |r| r.available_s, 1.0 + 1e-6, |f, v| f.settle_s = v),
        (CONSTRAINTS[3], |r| r.phase_margin_deg, 1.0 - 1e-6, |f, v| f.pm_deg = v),
        (
            CONSTRAINTS[4],
            |r| r.saturation_margin_v,
            1.0 - 1e-6,
            |f, v| f.saturation_v = v,
        ),
        (CONSTRAINTS[5], |r| r.tail_min_v, 1.0 - 1e-6, |f, v| f.tail_v = v),
    ]
}

#[test]
fn figures_clear_of_every_limit_have_no_shortfall() {
    assert!(shortfalls("tt", &figures(), &requirements()).is_empty());
}

#[test]
fn a_figure_just_past_its_limit_is_the_only_shortfall() {
    let requirements = requirements();
    for (constraint, limit, worse, set) in limits() {
        let mut past = figures();
        set(&mut past, limit(&requirements) * worse);
        let misses = shortfalls("ss_cold", &past, &requirements);
        assert_eq!(misses.len(), 1, "{}: {:?}", constraint, misses);
        assert_eq!(misses[0].constraint, constraint);
        assert_eq!(misses[0].corner, "ss_cold");
        assert!(misses[0].ratio < 1.0, "{}: ratio {}", constraint, misses[0].ratio);
    }
}

#[test]
fn a_figure_exactly_at_its_limit_meets_it() {
    let requirements = requirements();
    for (constraint, limit, _, set) in limits() {
        let mut at = figures();
        set(&mut at, limit(&requirements));
        let misses = shortfalls("ss_cold", &at, &requirements);
        assert!(misses.is_empty(), "{}: {:?}", constraint, misses);
    }
}

// SELECTION
#[test]
fn least_area_picks_the_smaller_in_either_order() {
    assert_eq!(least_area(&[180.0, 150.0]), Some(1));
    assert_eq!(least_area(&[150.0, 180.0]), Some(0));
}

#[test]
fn least_area_keeps_the_first_of_a_tie_and_none_of_nothing() {
    assert_eq!(least_area(&[150.0, 150.0]), Some(0));
    assert_eq!(least_area(&[]), None);
}

fn miss(ratio: f64) -> Shortfall {
    Shortfall {
        constraint: CONSTRAINTS[3],
        corner: "tt".into(),
        figure: format!("{} deg", 65.0 * ratio),
        limit: "65.0 deg".into(),
        ratio,
    }
}

#[test]
fn the_nearest_miss_has_the_greater_ratio_in_either_order() {
    assert_eq!(nearest_miss(&[miss(0.8), miss(0.9)]), Some(1));
    assert_eq!(nearest_miss(&[miss(0.9), miss(0.8)]), Some(0));
}

#[test]
fn the_nearest_miss_keeps_the_first_of_a_tie_and_none_of_nothing() {
    assert_eq!(nearest_miss(&[miss(0.9), miss(0.9)]), Some(0));
    assert_eq!(nearest_miss(&[]), None);
}

#[test]
fn the_worst_miss_of_an_ota_has_the_least_ratio_in_either_order() {
    assert_eq!(worst_miss(&[miss(0.8), miss(0.9)]), Some(0));
    assert_eq!(worst_miss(&[miss(0.9), miss(0.8)]), Some(1));
}

#[test]
fn the_worst_miss_keeps_the_first_of_a_tie_and_none_of_nothing() {
    assert_eq!(worst_miss(&[miss(0.8), miss(0.8)]), Some(0));
    assert_eq!(worst_miss(&[]), None);
}

// RESPONSE
#[test]
fn one_pole_crosses_unity_at_gm_over_c_with_90_degrees() {
    let (gm, c_out) = (20e-6, 250e-15);
    let (gbw_hz, pm_deg) = single_pole(gm, 5e8, c_out).unity_gain().unwrap();
    assert!(near(gbw_hz, gm / (2.0 * PI * c_out), 1e-3), "{} Hz", gbw_hz);
    assert!((pm_deg - 90.0).abs() < 0.1, "{} deg", pm_deg);
}

// Above the output pole the gain is gm / (omega C) / sqrt(1 + (omega/p)^2). With p = gm / (sqrt 2 C) that is
// exactly 1 at omega = p, where the second pole takes 45 degrees.
#[test]
fn a_second_pole_at_the_crossing_leaves_45_degrees() {
    let (gm, c_out) = (20e-6, 250e-15);
    let pole = gm / (2f64.sqrt() * c_out);
    let mut response = single_pole(gm, 5e8, c_out);
    response.direct_poles = vec![pole];
    response.mirror_poles = vec![pole];
    let (gbw_hz, pm_deg) = response.unity_gain().unwrap();
    assert!(
        near(gbw_hz, pole / (2.0 * PI), 1e-3),
        "{} Hz against {} Hz",
        gbw_hz,
        pole / (2.0 * PI)
    );
    assert!((pm_deg - 45.0).abs() < 1.0, "{} deg", pm_deg);
}

#[test]
fn a_gain_below_one_has_no_crossing() {
    let error = single_pole(20e-6, 25e3, 250e-15).unity_gain().unwrap_err().0;
    assert!(error.contains("does not exceed 1"), "{}", error);
}

// HAND FIGURES
#[test]
fn cascode_and_parallel_resistances_match_the_hand_figures() {
    let cascode = Small {
        id: 1e-6,
        gm: 100e-6,
        gmb: 10e-6,
        gds: 1e-6,
        cgg: 0.0,
        cgs: 0.0,
        cgd: 0.0,
        vdsat: 0.1,
    };
    // 1 Mohm + 1 Mohm + 110 uS x 1 Mohm x 1 Mohm
    assert!(near(cascode_resistance(&cascode, 1e-6), 112e6, 1e-12));
    assert!(near(parallel(2e6, 3e6), 1.2e6, 1e-12));
}

// beta = 10 / 11 and CF in series with 1 pF is 10/11 pF, so (0.25 + 10/11) pF / (10/11 x 20 uS) = 63.75 ns
#[test]
fn the_transfer_time_constant_matches_the_hand_figure() {
    let tau = transfer_time_constant(20e-6, 0.25e-12, 10e-12, 1e-12);
    assert!(near(tau, 63.75e-9, 1e-12), "{} s", tau);
}

// ERROR BUDGET
// dC = 100/0.48 - 100/1.52 = 142.544 fF, so N1 VR dC = 256 x 0.1 V x 142.544 fF = 3.64912 pC. The room is
// 0.29 - 3 x 5 mV = 0.275 V, and 3.64912 pC / (0.275 V x 180 fF) = 73.72, so 74 units make 13.32 pF.
// The finite-gain term asks (256 + 133.12) x 256 x 142.544 fF / (2 x 0.15 x 13.32 pF) = 3553.4 V/V.
const CHARGE_C: f64 = 256.0 * 0.1 * (100.0 / 0.48 - 100.0 / 1.52) * 1e-15;

#[test]
fn cf_takes_74_units_for_the_swing() {
    let design = design();
    assert!(near(design.largest_difference_f(), 142.544e-15, 1e-5));
    assert_eq!(cf_units(&design).unwrap(), 74);
}

#[test]
fn the_budget_gain_matches_the_hand_figure() {
    let gain = budget_gain(&design(), 74.0 * 180e-15);
    assert!(near(gain, 3553.4, 1e-4), "{} V/V", gain);
}

// 74 units hold the charge down to a room of 3.64912 pC / (74 x 180 fF) = 0.27396 V
#[test]
fn a_swing_just_short_of_74_units_takes_75() {
    let edge = CHARGE_C / (74.0 * 180e-15) + 0.015;
    let mut design = design();
    design.cf.swing_v = edge + 1e-6;
    assert_eq!(cf_units(&design).unwrap(), 74);
    design.cf.swing_v = edge - 1e-6;
    assert_eq!(cf_units(&design).unwrap(), 75);
}

// DEVICE
fn slice_device(tables: &borlet::table::CornerTables, polarity: Polarity) -> Device<'_> {
    let size = Size {
        l_um: 0.15,
        finger_w_um: 1.0,
        fingers: 2,
    };
    Device::new(tables, polarity, size)
}

#[test]
fn vgs_for_returns_the_vgs_that_carries_the_current() {
    let corners = corners();
    for tables in &tables(&corners) {
        for polarity in [Polarity::N, Polarity::P] {
            let device = slice_device(tables, polarity);
            let most = device.current(1.98, 0.18, 0.0).unwrap();
            for current in [0.1e-6, 2e-6, 50e-6] {
                assert!(current < most, "{} A is beyond the slice", current);
                let vgs = device.vgs_for(current, Some(0.18), 0.0).unwrap();
                let carried = device.current(vgs, 0.18, 0.0).unwrap();
                assert!(
                    near(carried, current, 1e-6),
                    "{} {}: {} A at vgs = {} V against {} A",
                    tables.nfet.corner,
                    device.table.device,
                    carried,
                    vgs,
                    current
                );
            }
        }
    }
}

#[test]
fn a_current_beyond_the_last_vgs_is_refused() {
    let corners = corners();
    let tables = tables(&corners);
    let device = slice_device(&tables[0], Polarity::N);
    let most = device.current(1.98, 0.18, 0.0).unwrap();
    let error = device.vgs_for(2.0 * most, Some(0.18), 0.0).unwrap_err().0;
    assert!(error.contains("the table's vgs = 1.98 V"), "{}", error);
}

// TABLE RANGE
fn corner_at(vdd: f64) -> Corner {
    Corner {
        name: "rail_test".into(),
        process: "tt".into(),
        vdd,
        temp: 27.0,
    }
}

#[test]
fn a_supply_above_the_tables_is_refused() {
    let tt = &full_tables()[0];
    assert_eq!(tt.nfet.corner, "tt");
    let error = within_tables(&design(), &[corner_at(2.2)], std::slice::from_ref(tt))
        .unwrap_err()
        .0;
    assert!(
        error.contains("vdd = 2.2 V") && error.contains("rail_test") && error.contains("range 0 to 1.98 V"),
        "{}",
        error
    );
}

#[test]
fn a_supply_of_1_8_v_is_within_the_tables() {
    let tt = &full_tables()[0];
    within_tables(&design(), &[corner_at(1.8)], std::slice::from_ref(tt)).unwrap();
}

// SKIPPED CANDIDATES
fn one_error() -> Skipped {
    let mut skipped = Skipped::default();
    skipped.count("OTAs", &Error("vds = 0.15 is outside the table's range".into()));
    skipped
}

#[test]
fn a_stage_that_kept_nothing_and_met_only_errors_stops_with_them() {
    let error = stop_on_errors::<u32>(&[], false, 0, &one_error()).unwrap_err().0;
    assert!(
        error.starts_with("ota: every candidate failed for an error, none for a shortfall")
            && error.contains("1 OTAs skipped for an error (first: vds = 0.15 is outside the table's range)"),
        "{}",
        error
    );
}

#[test]
fn a_shortfall_a_kept_candidate_or_an_earlier_error_lets_the_search_go_on() {
    let skipped = one_error();
    stop_on_errors::<u32>(&[], true, 0, &skipped).unwrap();
    stop_on_errors(&[7u32], false, 0, &skipped).unwrap();
    stop_on_errors::<u32>(&[], false, skipped.total(), &skipped).unwrap();
}

// A table with each named axis kept from low to high, and its header to match
fn recut(text: &str, cuts: &[(&str, f64, f64)]) -> String {
    let kept = |axis: &str, value: &str| {
        let value: f64 = value.parse().unwrap();
        cuts.iter()
            .all(|(name, low, high)| *name != axis || (*low..=*high).contains(&value))
    };
    let mut header = Vec::new();
    let mut rows = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split([' ', '\t']).collect();
        match words[..] {
            ["#", axis, ..] if AXES.contains(&axis) => {
                let values: Vec<&str> = words[2..].iter().copied().filter(|v| kept(axis, v)).collect();
                header.push(format!("# {} {}", axis, values.join(" ")));
            }
            ["#", "rows", _] => header.push("# rows".to_string()),
            ["#", ..] | ["l_um", ..] => header.push(line.to_string()),
            _ => {
                if AXES.iter().zip(&words).all(|(axis, value)| kept(axis, value)) {
                    rows.push(line);
                }
            }
        }
    }
    let count = format!("# rows {}", rows.len());
    let header: Vec<&str> = header
        .iter()
        .map(|line| if line == "# rows" { count.as_str() } else { line })
        .collect();
    format!("{}\n{}\n", header.join("\n"), rows.join("\n"))
}

fn cut(folder: &str, cuts: &[(&str, f64, f64)]) -> CornerTables {
    let table = |name: &str| {
        let path = Path::new(folder).join(name);
        let text = std::fs::read_to_string(&path).unwrap();
        Table::parse(&path, &recut(&text, cuts)).unwrap()
    };
    CornerTables {
        nfet: table("nfet_01v8_tt.tsv"),
        pfet: table("pfet_01v8_tt.tsv"),
    }
}

fn named(name: &str) -> Corner {
    Corner {
        name: name.into(),
        ..corner_at(1.8)
    }
}

// The input pair's tail starts at 0.15 V, above a body axis that ends at 0.1 V
#[test]
fn every_input_pair_outside_the_tables_stops_the_search_with_the_errors() {
    let design = design();
    let shallow = cut("tests/cases/ota", &[("vsb", 0.0, 0.1)]);
    let tt = named("tt");
    within_tables(&design, std::slice::from_ref(&tt), std::slice::from_ref(&shallow)).unwrap();
    let error = size_ota(&design, &[tt], &[shallow], &requirements(), &[1e-9])
        .unwrap_err()
        .0;
    assert!(
        error.starts_with("ota: every candidate failed for an error, none for a shortfall")
            && error.contains("24 input pairs skipped for an error")
            && error.contains("vsb = 0.15 is outside the table's range 0 to 0.1"),
        "{}",
        error
    );
}

// Lengths come from the first corner's tables, so every option of 2 um fails at the second
#[test]
fn a_length_missing_at_one_corner_is_counted_at_each_stage() {
    let design = design();
    let corners = [named("tt"), named("tt_short")];
    let tables = [
        cut("tests/cases/ota", &[]),
        cut("tests/cases/ota", &[("l_um", 0.0, 1.0)]),
    ];
    let sized = size_ota(&design, &corners, &tables, &requirements(), &[1e-9; 2]).unwrap();
    let note = sized.skipped.describe();
    for counted in [
        "8 input pairs skipped for an error (first: tests/cases/ota/nfet_01v8_tt.tsv: l_um = 2 is outside",
        "8 tails skipped for an error (first: tests/cases/ota/nfet_01v8_tt.tsv: l_um = 2 is outside",
        "8 sources skipped for an error (first: tests/cases/ota/pfet_01v8_tt.tsv: l_um = 2 is outside",
        "80 pcascode stacks skipped for an error (first: tests/cases/ota/pfet_01v8_tt.tsv: l_um = 2 is outside",
        "80 ncascode stacks skipped for an error (first: tests/cases/ota/nfet_01v8_tt.tsv: l_um = 2 is outside",
        "lower halves skipped for an error",
    ] {
        assert!(note.contains(counted), "{}: {}", counted, note);
    }
    assert!(
        sized.sizes.groups.values().all(|size| size.l_um <= 1.0),
        "{:?}",
        sized.sizes
    );
}

// Drain axes from 0.18 V leave out the tail's start at 0.15 V in the operating point
#[test]
fn drains_below_the_tables_are_counted_and_an_ota_search_of_errors_alone_stops() {
    let design = design();
    let raised = cut("tests/cases/ota", &[("vgs", 0.45, 2.0), ("vds", 0.18, 2.0)]);
    let error = size_ota(&design, &[named("tt")], &[raised], &requirements(), &[1e-9])
        .unwrap_err()
        .0;
    assert!(
        error.starts_with("ota: every candidate failed for an error, none for a shortfall"),
        "{}",
        error
    );
    for counted in [
        "OTAs skipped for an error (first: tests/cases/ota/nfet_01v8_tt.tsv: vds = 0.15 is outside",
        "front stages skipped for an error",
        "upper halves skipped for an error",
        "lower halves skipped for an error",
    ] {
        assert!(error.contains(counted), "{}: {}", counted, error);
    }
}

#[test]
fn unequal_counts_of_corners_and_table_sets_are_refused() {
    let tables = [cut("tests/cases/ota", &[])];
    let corners = [named("tt"), named("tt_short")];
    let error = size_ota(&design(), &corners, &tables, &requirements(), &[1e-9; 2])
        .unwrap_err()
        .0;
    assert!(error.contains("2 corners, but 1 table sets"), "{}", error);
}

// VCM MARGIN
// On the slices S3 settles up to 1.75 V, where the search stops. S3's nfet sees vdd - VCM on its gate, so a
// gate axis from 0.225 V ends the tables at VCM = 1.575 V, below that.
#[test]
fn an_s3_margin_past_the_tables_is_refused_rather_than_taken_as_a_limit() {
    let design = design();
    let switches = frontend_sizing().switches;
    let tt = corners()[0].clone();
    let full = cut("tests/cases/tables", &[]);
    let (margin, top, found) = s3_margin(
        &design,
        std::slice::from_ref(&tt),
        &[full],
        &switches,
        &[figures()],
        &[1e-9],
    )
    .unwrap();
    assert!(
        !found && (top - 1.75).abs() < 1e-9 && (margin - 0.95).abs() < 1e-9,
        "{} {}",
        margin,
        top
    );
    let raised = cut("tests/cases/tables", &[("vgs", 0.225, 2.0)]);
    let error = s3_margin(&design, &[tt], &[raised], &switches, &[figures()], &[1e-9])
        .unwrap_err()
        .0;
    assert!(
        error.starts_with("ota: S3 margin at VCM = 1.75 V:") && error.contains("vgs = 0.05"),
        "{}",
        error
    );
}

// WHOLE SIZING
fn row_gain_db() -> f64 {
    load_spec_bound(Path::new("signoff/frontend.limits.toml"), "ota_gain", "min").unwrap()
}

fn rows() -> Rows {
    Rows {
        gain_db: row_gain_db(),
        swing_gain_db: load_spec_bound(Path::new("signoff/frontend.toml"), "ota_swing_gain", "min").unwrap(),
    }
}

// The comparator's input as the committed sizing predicts it, so that no comparator is sized here. The note
// is what borlet size prints after the result.
fn sized(design: &Design) -> Result<(Sizing, String), String> {
    let corners = corners();
    let mut sizing = size_switches(design, &corners, full_tables()).map_err(|e| e.0)?;
    let comparator_f = frontend_sizing().comparator().unwrap().input_load_f().unwrap();
    let (crossing_corners, crossing_tables) = full_crossings();
    let crossings = Crossings {
        corners: crossing_corners,
        tables: crossing_tables,
    };
    let note = add_ota(
        &mut sizing,
        design,
        &corners,
        full_tables(),
        &crossings,
        &rows(),
        comparator_f,
    )
    .map_err(|e| e.0)?;
    Ok((sizing, note))
}

#[test]
fn sizing_twice_gives_the_same_sizing_and_note() {
    let design = design();
    let first = sized(&design).unwrap();
    let second = sized(&design).unwrap();
    assert_eq!(first, second);
}

// The stacks and halves are solved in parallel, which may not change the sizing or its note
#[test]
fn sizing_on_one_thread_gives_the_same_sizing_and_note() {
    let design = design();
    let pool = rayon::ThreadPoolBuilder::new().num_threads(1).build().unwrap();
    let one = pool.install(|| sized(&design)).unwrap();
    assert_eq!(one, sized(&design).unwrap());
}

// The full tables hold no gm/ID in their first drain step, where some halves leave a device
#[test]
fn the_note_counts_the_halves_skipped_on_the_full_tables() {
    let (_, note) = sized(&design()).unwrap();
    assert!(note.starts_with("ota search: "), "{}", note);
    for counted in ["upper halves skipped for an error", "lower halves skipped for an error"] {
        assert!(note.contains(counted), "{}: {}", counted, note);
    }
    assert!(note.contains("gm_id is undefined near"), "{}", note);
}

#[test]
fn an_unreachable_gain_names_the_nearest_constraint_and_corner() {
    let design = edited("gain_allowance_counts = 0.15", "gain_allowance_counts = 0.001").unwrap();
    let error = sized(&design).unwrap_err();
    assert!(error.starts_with("ota cannot be sized:"), "{}", error);
    assert!(CONSTRAINTS.iter().any(|c| error.contains(c)), "{}", error);
    // The nearest point may be a sign-off corner or one of the design's crossings.
    let crossings = design.ota_crossings();
    let mut names = corners()
        .into_iter()
        .map(|c| c.name)
        .chain(crossings.into_iter().map(|(c, _)| c.name));
    assert!(names.any(|name| error.contains(&name)), "{}", error);
    assert!(error.contains("at best"), "{}", error);
}

#[test]
fn one_finger_per_device_cannot_size_the_ota() {
    let design = edited("max_fingers = 16", "max_fingers = 1").unwrap();
    let error = sized(&design).unwrap_err();
    assert!(error.contains("ota cannot be sized"), "{}", error);
}

// SIZING FILE
fn checked(edit: impl Fn(&mut Sizing)) -> Result<Sizing, String> {
    let mut sizing = frontend_sizing();
    edit(&mut sizing);
    Sizing::parse(Path::new("case.toml"), &sizing.to_text().unwrap()).map_err(|e| e.0)
}

fn input_group(sizing: &mut Sizing) -> &mut borlet::device::Group {
    sizing
        .ota
        .as_mut()
        .unwrap()
        .group
        .iter_mut()
        .find(|g| g.name == "input")
        .unwrap()
}

#[test]
fn the_frontend_sizing_reads_back_unchanged() {
    assert_eq!(checked(|_| {}).unwrap(), frontend_sizing());
}

#[test]
fn groups_out_of_order_are_refused() {
    let error = checked(|s| s.ota.as_mut().unwrap().group.swap(0, 1)).unwrap_err();
    assert!(error.contains("in that order"), "{}", error);
}

#[test]
fn a_corner_missing_from_the_predictions_is_refused() {
    let error = checked(|s| {
        s.ota.as_mut().unwrap().predicted.remove("ff_hot");
    })
    .unwrap_err();
    assert!(error.contains("predictions are for"), "{}", error);
}

#[test]
fn a_load_that_is_not_the_sum_of_its_parts_is_refused() {
    let error = checked(|s| s.ota.as_mut().unwrap().load_ff = 234.0).unwrap_err();
    assert!(error.contains("load_ff = 234 is not the sum of its parts"), "{}", error);
}

#[test]
fn an_input_finger_of_0_42_um_is_accepted_and_0_41_um_refused() {
    let accepted = checked(|s| input_group(s).finger_w_um = 0.42).unwrap();
    assert_eq!(accepted.ota.unwrap().group("input").unwrap().finger_w_um, 0.42);
    let error = checked(|s| input_group(s).finger_w_um = 0.41).unwrap_err();
    assert!(error.contains("ota.input: finger_w_um = 0.41 is outside"), "{}", error);
}

// AGREEMENT
const AC_LOG: &str = "gain_db = 80\ngbw_hz = 1.4e7\ngain_min_swing_db = 75\n";

#[test]
fn ac_ratios_are_simulated_over_predicted_in_v_per_v() {
    let sizing = frontend_sizing();
    let predicted = &sizing.ota().unwrap().predicted["tt"];
    let ratios = ota_ac_ratios(&sizing, "tt", AC_LOG).unwrap();
    assert_eq!(ratios.len(), 3);
    assert_eq!(ratios[0].0, "gain_per_predicted");
    assert!(near(ratios[0].1, 1e4 / predicted.gain_vv, 1e-12), "{}", ratios[0].1);
    assert_eq!(ratios[1].0, "gbw_per_predicted");
    assert!(near(ratios[1].1, 1.4e7 / predicted.gbw_hz, 1e-12), "{}", ratios[1].1);
    assert_eq!(ratios[2].0, "swing_gain_per_predicted");
    let swing = 10f64.powf(75.0 / 20.0) / 10f64.powf(predicted.gain_swing_db / 20.0);
    assert!(near(ratios[2].1, swing, 1e-12), "{}", ratios[2].1);
}

// 3 dB above the prediction is 1.4125 V/V over V/V, and 3 dB below is its inverse
#[test]
fn the_swing_ratio_takes_the_sense_of_the_difference() {
    let sizing = frontend_sizing();
    let predicted = sizing.ota().unwrap().predicted["tt"].gain_swing_db;
    for (shift, ratio) in [(3.0, 1.41254), (-3.0, 0.70795)] {
        let log = format!(
            "gain_db = 80\ngbw_hz = 1.4e7\ngain_min_swing_db = {}\n",
            predicted + shift
        );
        let found = ota_ac_ratios(&sizing, "tt", &log).unwrap()[2].1;
        assert!(near(found, ratio, 1e-4), "{} dB: {}", shift, found);
    }
}

#[test]
fn an_ac_log_without_the_swing_gain_is_refused() {
    let sizing = frontend_sizing();
    let error = ota_ac_ratios(&sizing, "tt", "gain_db = 80\ngbw_hz = 1.4e7\n")
        .unwrap_err()
        .0;
    assert!(error.contains("gain_min_swing_db"), "{}", error);
    let garbled = ota_ac_ratios(&sizing, "tt", "gain_db = 80\ngbw_hz = 1.4e7\ngain_min_swing_db = low\n")
        .unwrap_err()
        .0;
    assert!(garbled.contains("not a number"), "{}", garbled);
}

#[test]
fn an_ac_log_without_a_usable_gbw_is_refused() {
    let sizing = frontend_sizing();
    let missing = ota_ac_ratios(&sizing, "tt", "gain_db = 80\n").unwrap_err().0;
    assert!(missing.contains("gbw_hz"), "{}", missing);
    let zero = ota_ac_ratios(&sizing, "tt", "gain_db = 80\ngbw_hz = 0\n")
        .unwrap_err()
        .0;
    assert!(zero.contains("not a frequency"), "{}", zero);
}

#[test]
fn a_gain_printed_twice_is_refused() {
    let log = format!("{}gain_db = 79\n", AC_LOG);
    let error = ota_ac_ratios(&frontend_sizing(), "tt", &log).unwrap_err().0;
    assert!(error.contains("more than once"), "{}", error);
}

#[test]
fn an_unknown_corner_has_no_ac_prediction() {
    let error = ota_ac_ratios(&frontend_sizing(), "nocorner", AC_LOG).unwrap_err().0;
    assert!(error.contains("nocorner"), "{}", error);
}

// DESIGN INPUT
#[test]
fn a_design_without_its_ota_section_is_refused() {
    let text = design_text();
    let (start, end) = (text.find("[ota]").unwrap(), text.find("[layout]").unwrap());
    let garbled = format!("{}{}", &text[..start], &text[end..]);
    let error = Design::parse(Path::new("cases/no_ota.toml"), &garbled).unwrap_err().0;
    assert!(
        error.starts_with("cases/no_ota.toml:") && error.contains("missing field `ota`"),
        "{}",
        error
    );
}

#[test]
fn a_finger_limit_that_is_not_a_number_is_refused() {
    let text = design_text();
    assert!(text.contains("max_fingers = 16"));
    let garbled = text.replacen("max_fingers = 16", "max_fingers = \"x\"", 1);
    let error = Design::parse(Path::new("cases/text_fingers.toml"), &garbled)
        .unwrap_err()
        .0;
    assert!(
        error.starts_with("cases/text_fingers.toml:")
            && error.contains("max_fingers")
            && error.contains("expected u32"),
        "{}",
        error
    );
}

fn needs(design: &Design, gain_db: f64, swing_gain_db: f64) -> Requirements {
    let rows = Rows { gain_db, swing_gain_db };
    borlet::ota::requirements(design, &rows, 17e-15, 498e-9, 1e-4).unwrap()
}

#[test]
fn the_60_db_row_is_the_floor_under_the_budget_gain() {
    // An allowance of one count asks the budget for 533 V/V, below the row's 1000
    let loose = edited("gain_allowance_counts = 0.15", "gain_allowance_counts = 1.0").unwrap();
    let floor = needs(&loose, 60.0, 40.0);
    assert!((floor.gain_vv - 1000.0).abs() < 1e-9, "{}", floor.gain_vv);
    assert!(near(floor.swing_gain_vv, 533.0, 1e-3), "{}", floor.swing_gain_vv);
    let tight = needs(&design(), 60.0, 40.0);
    assert!(near(tight.gain_vv, 3553.4, 1e-4), "{}", tight.gain_vv);
}

// 72.7 dB is 4315.2 V/V, above the budget's 3553.4 V/V, and 70 dB is 3162.3 V/V, below it
#[test]
fn the_swing_row_is_the_floor_under_the_budget_at_the_ends_of_the_swing() {
    let above = needs(&design(), 60.0, 72.7);
    assert!(near(above.swing_gain_vv, 4315.2, 1e-4), "{}", above.swing_gain_vv);
    assert!(near(above.gain_vv, 3553.4, 1e-4), "{}", above.gain_vv);
    let below = needs(&design(), 60.0, 70.0);
    assert!(near(below.swing_gain_vv, 3553.4, 1e-4), "{}", below.swing_gain_vv);
}

#[test]
fn the_comparator_input_adds_to_the_load() {
    let design = design();
    let rows = Rows {
        gain_db: 60.0,
        swing_gain_db: 72.7,
    };
    let without = borlet::ota::requirements(&design, &rows, 0.0, 498e-9, 1e-4).unwrap();
    let with = borlet::ota::requirements(&design, &rows, 16.5e-15, 498e-9, 1e-4).unwrap();
    // 74 bottom plates of 3 fF and 30 fF of wiring
    assert!(near(without.load_f, 252e-15, 1e-9), "{}", without.load_f);
    assert!(near(with.load_f - without.load_f, 16.5e-15, 1e-9));
    for garbled in [f64::NAN, -1e-15, f64::INFINITY] {
        assert!(borlet::ota::requirements(&design, &rows, garbled, 498e-9, 1e-4).is_err());
    }
}

#[test]
fn the_gain_row_is_read_once_and_whole_from_the_limits() {
    use borlet::design::parse_spec_bound;
    let path = Path::new("case.toml");
    let row = "[[spec]]\nname = \"ota_gain\"\nmin = 60\n";
    assert_eq!(parse_spec_bound(path, row, "ota_gain", "min").unwrap(), 60.0);
    for (text, says) in [
        ("", "found 0"),
        (&format!("{}{}", row, row)[..], "found 2"),
        ("[[spec]]\nname = \"ota_gain\"\nmin = \"sixty\"\n", "no numeric 'min'"),
        ("[[spec]\nname = ", "case.toml"),
    ] {
        let error = parse_spec_bound(path, text, "ota_gain", "min").unwrap_err().0;
        assert!(error.contains(says), "{}: {}", text, error);
    }
}
