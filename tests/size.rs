mod common;

use borlet::design::{Design, parse_corners};
use borlet::device::{greatest, least};
use borlet::size::size_switches;
use borlet::switches::{
    Body, Candidate, Gate, ThrowSpec, choose_gate, fastest, settle_time, size_throw, throw_ron, throw_specs,
    unreachable_message, with_terminals,
};
use common::{corners, design, tables};
use std::path::Path;

fn design_text() -> String {
    std::fs::read_to_string("design/frontend.toml").unwrap()
}

fn edited(from: &str, to: &str) -> Result<Design, String> {
    let text = design_text();
    assert!(text.contains(from), "design/frontend.toml has no '{}'", from);
    Design::parse(Path::new("case.toml"), &text.replacen(from, to, 1)).map_err(|e| e.0)
}

fn with_gaps(gaps_ns: f64) -> Design {
    edited("gaps_ns = 2.0 ", &format!("gaps_ns = {:.9} ", gaps_ns)).unwrap()
}

fn index_of(name: &str) -> usize {
    corners().iter().position(|c| c.name == name).unwrap()
}

// SELECTION
#[test]
fn least_and_greatest_pick_in_either_order() {
    assert_eq!(least(&[3.0, 1.0]), Some(1));
    assert_eq!(least(&[1.0, 3.0]), Some(0));
    assert_eq!(greatest(&[3.0, 1.0]), Some(0));
    assert_eq!(greatest(&[1.0, 3.0]), Some(1));
    assert_eq!(least(&[2.0, 2.0]), Some(0));
    assert_eq!(greatest::<f64>(&[]), None);
    assert_eq!(
        least(&[(2, 5.0), (1, 9.0)]),
        Some(1),
        "fewer fingers first, then the faster"
    );
    assert_eq!(least(&[(1, 9.0), (1, 5.0)]), Some(1));
}

#[test]
fn the_worst_corner_is_the_slowest_whichever_comes_first() {
    let design = design();
    let mut corners = corners();
    let throw = &throw_specs(&design)[4];
    let forward = size_throw(&design, &corners, &tables(&corners), throw, Gate::Transmission).unwrap();
    assert_eq!(corners[forward.worst_corner].name, "ss_cold");
    corners.reverse();
    let backward = size_throw(&design, &corners, &tables(&corners), throw, Gate::Transmission).unwrap();
    assert_eq!(corners[backward.worst_corner].name, "ss_cold");
    assert_eq!(forward.worst_settle, backward.worst_settle);
}

fn candidate(nfets: u32, pfets: u32, worst_settle: f64, worst_corner: usize) -> Candidate {
    Candidate {
        nfets,
        pfets,
        worst_settle,
        worst_corner,
    }
}

#[test]
fn the_failure_names_the_fastest_candidate_in_either_order() {
    let corners = corners();
    let slow = candidate(1, 0, 900e-9, index_of("tt"));
    let quick = candidate(3, 2, 600e-9, index_of("ss_cold"));
    for list in [vec![slow.clone(), quick.clone()], vec![quick.clone(), slow.clone()]] {
        assert_eq!(fastest(&list).unwrap().worst_settle, 600e-9);
        let message = unreachable_message("s3_vcm", 498e-9, &list, &corners);
        assert_eq!(
            message,
            "s3_vcm cannot settle within 498.0 ns: the fastest, 3 nfet and 2 pfet fingers, takes 600.0 ns at ss_cold"
        );
    }
    assert!(unreachable_message("s3_vcm", 498e-9, &[], &corners).contains("no candidate"));
}

// HAND FIGURES
// S1 towards VREF at ss_cold (1.62 V): the nfet sees vgs = 1.52 V and vsb = 0.1 V.
// Records of the ss nfet slice, l = 0.15, vsb = 0.1, vds = 0: gds = 1.034564e-3 S at vgs = 1.485
// and 1.085451e-3 S at vgs = 1.53, so gds = 1.034564e-3 + (0.035/0.045)(5.0887e-5) = 1.074143e-3 S.
// The pfet (vsg = 0.1 V, vbs = 1.52 V) reads below 1e-15 S in the records around it, so the
// channel gives 1 / 1.074143e-3 = 930.97 ohm, and the two 114 ohm terminals of the finger bring
// Ron to 1158.97 ohm.
#[test]
fn on_resistance_matches_the_hand_calculation() {
    let design = design();
    let corners = corners();
    let tables = tables(&corners);
    let index = index_of("ss_cold");
    let throw = &throw_specs(&design)[0];
    assert_eq!(throw.name, "s1_vref");
    let ron = throw_ron(&design, &corners[index], &tables[index], throw, 1, 0).unwrap();
    assert!((ron / 1158.97 - 1.0).abs() < 0.002, "{}", ron);
    let two = throw_ron(&design, &corners[index], &tables[index], throw, 2, 0).unwrap();
    assert!((two / (1158.97 / 2.0) - 1.0).abs() < 0.002, "{}", two);
    assert!((with_terminals(1.0 / 930.97, 114.0) - 1.0 / 1158.97).abs() < 1e-9);
    assert_eq!(with_terminals(0.0, 114.0), 0.0);
}

// S3 at ss_cold, both types in wells at VCM = 0.8 V, so vsb = 0 for each.
// nfet, vgs = 1.62 - 0.8 = 0.82 V: gds = 4.166447e-5 S at vgs = 0.81 and 8.379535e-5 S at 0.855,
// so 4.166447e-5 + (0.01/0.045)(4.213088e-5) = 5.102689e-5 S.
// pfet, vsg = 0.8 V: gds = 7.842013e-7 S at 0.765 and 1.704446e-6 S at 0.81,
// so 7.842013e-7 + (0.035/0.045)(9.202447e-7) = 1.499947e-6 S.
// With the terminals, the nfet finger is 1/5.102689e-5 + 228 = 19,825.5 ohm and the pfet finger
// 1/1.499947e-6 + 544 = 667,234 ohm, so Ron = 1 / (5.04401e-5 + 1.49872e-6) = 19,253.4 ohm.
// Load: C1 + C2 on the inverse law at kx = 0.52 is 100/0.48 + 100/1.52 = 274.12 fF, plus the
// 200 fF summing-node estimate, 474.12 fF. Settling to 1e-4 takes 19,253.4 x 474.12 fF x ln 1e4 = 84.08 ns.
// S1 carries C1 = 208.33 fF plus the 1 pF lead stray, 1208.33 fF, and takes 1158.97 x 1208.33 fF x ln 1e4
// = 12.898 ns.
#[test]
fn loads_and_settling_match_the_hand_calculation() {
    let corners = corners();
    let sizing = size_switches(&design(), &corners, &tables(&corners)).unwrap();
    let throw = |name: &str| sizing.switches.throw.iter().find(|t| t.name == name).unwrap();
    let near = |value: f64, hand: f64| (value / hand - 1.0).abs() < 0.01;

    let s3 = throw("s3_vcm");
    assert!(near(s3.load_ff, 474.12), "S3 load {} fF", s3.load_ff);
    assert!(near(s3.ron_ohm["ss_cold"], 19253.4), "S3 Ron {}", s3.ron_ohm["ss_cold"]);
    assert!(
        near(s3.settle_ns["ss_cold"], 84.08),
        "S3 settling {} ns",
        s3.settle_ns["ss_cold"]
    );
    assert_eq!(s3.worst_corner, "ss_cold");

    let s1 = throw("s1_vref");
    assert!(near(s1.load_ff, 1208.33), "S1 load {} fF", s1.load_ff);
    assert!(
        near(s1.settle_ns["ss_cold"], 12.898),
        "S1 settling {} ns",
        s1.settle_ns["ss_cold"]
    );
    for name in ["s1_vss", "s2_vref", "s2_vss"] {
        assert_eq!(throw(name).load_ff, s1.load_ff, "{}", name);
    }
    assert_eq!(throw("s3_sum").load_ff, s3.load_ff);
}

#[test]
fn settling_needs_ln_of_the_residue_time_constants() {
    let time = settle_time(1000.0, 1e-12, 1e-4);
    assert!((time - 9.2103e-9).abs() < 1e-12, "{}", time);
}

// LIMITS
#[test]
fn a_throw_grows_just_past_its_settling_limit() {
    let base = design();
    let corners = corners();
    let tables = tables(&corners);
    let throw = &throw_specs(&base)[4];
    let least_time = size_throw(&base, &corners, &tables, throw, Gate::Transmission).unwrap();
    assert_eq!((least_time.nfets, least_time.pfets), (1, 1));

    // Half period less gaps equal to the settling time, then just below it
    let half = 0.5 / base.conditions.clock_hz;
    let just_met = with_gaps((half - least_time.worst_settle * (1.0 + 1e-6)) * 1e9);
    let chosen = size_throw(&just_met, &corners, &tables, throw, Gate::Transmission).unwrap();
    assert_eq!(chosen.nfets + chosen.pfets, 2);
    let just_missed = with_gaps((half - least_time.worst_settle * (1.0 - 1e-6)) * 1e9);
    let chosen = size_throw(&just_missed, &corners, &tables, throw, Gate::Transmission).unwrap();
    assert_eq!((chosen.nfets, chosen.pfets), (2, 1), "the nfet carries S3 at ss_cold");
}

#[test]
fn an_unreachable_throw_names_its_corner_and_best_figure() {
    let corners = corners();
    let tables = tables(&corners);
    let design = edited("max_fingers = 32", "max_fingers = 1").unwrap();
    let half = 0.5 / design.conditions.clock_hz;
    let text = design_text()
        .replacen("max_fingers = 32", "max_fingers = 1", 1)
        .replacen("gaps_ns = 2.0 ", &format!("gaps_ns = {:.9} ", (half - 10e-9) * 1e9), 1);
    let design = Design::parse(Path::new("case.toml"), &text).unwrap();
    let error = size_throw(&design, &corners, &tables, &throw_specs(&design)[4], Gate::Transmission)
        .unwrap_err()
        .0;
    assert!(
        error.contains("s3_vcm") && error.contains("ss_cold") && error.contains("84.1 ns"),
        "{}",
        error
    );
}

// GATE CHOICE
#[test]
fn s1_and_s2_leave_out_the_pfet_and_s3_keeps_both() {
    let corners = corners();
    let sizing = size_switches(&design(), &corners, &tables(&corners)).unwrap();
    for throw in &sizing.switches.throw {
        if throw.switch == 3 {
            assert_eq!(
                (throw.gate, throw.nfet_fingers, throw.pfet_fingers),
                (Gate::Transmission, 1, 1)
            );
            assert_eq!(throw.omitted_share, None);
        } else {
            assert_eq!(
                (throw.gate, throw.nfet_fingers, throw.pfet_fingers),
                (Gate::Nfet, 1, 0),
                "{}",
                throw.name
            );
            assert!(throw.omitted_share.unwrap() < 1e-4, "{}", throw.name);
        }
    }
    let report = borlet::size::report(&sizing);
    assert!(report.contains("s1_vref: nfet only"), "{}", report);
    assert!(!report.contains("s3_vcm: nfet only"), "{}", report);
}

// S3's pfet share, per finger, is largest at ff_hot (1.98 V, both bodies at VCM = 0.8 V).
// nfet, vgs = 1.18 V: 6.040390e-4 S at 1.17 and 6.494272e-4 S at 1.215, so 6.141253e-4 S.
// pfet, vsg = 0.8 V: 7.041515e-5 S at 0.765 and 8.133408e-5 S at 0.81, so 7.890765e-5 S.
// The share is 0.12849 there, against 0.06243 at tt and 0.02939 at ss_cold.
#[test]
fn the_pfet_of_s3_is_left_out_just_past_the_idle_ratio() {
    let corners = corners();
    let tables = tables(&corners);
    let throw = &throw_specs(&design())[4];
    let loose = edited("idle_ratio = 0.01 ", "idle_ratio = 0.9 ").unwrap();
    let (gate, share) = choose_gate(&loose, &corners, &tables, throw).unwrap();
    let share = share.unwrap();
    assert_eq!(gate, Gate::Nfet);
    assert!((share / 0.12849 - 1.0).abs() < 0.005, "{}", share);
    let reversed: Vec<_> = corners.iter().rev().cloned().collect();
    let (_, backward) = choose_gate(&loose, &reversed, &common::tables(&reversed), throw).unwrap();
    assert_eq!(backward, Some(share), "the largest share whichever corner comes first");

    let above = edited(
        "idle_ratio = 0.01 ",
        &format!("idle_ratio = {:.12} ", share * (1.0 + 1e-6)),
    )
    .unwrap();
    assert_eq!(choose_gate(&above, &corners, &tables, throw).unwrap().0, Gate::Nfet);
    let at = edited(
        "idle_ratio = 0.01 ",
        &format!("idle_ratio = {:.12} ", share * (1.0 - 1e-6)),
    )
    .unwrap();
    assert_eq!(
        choose_gate(&at, &corners, &tables, throw).unwrap(),
        (Gate::Transmission, None)
    );
}

#[test]
fn a_throw_to_vdd_keeps_only_its_pfet() {
    let design = design();
    let corners = corners();
    let tables = tables(&corners);
    let throw = ThrowSpec {
        name: "to_vdd",
        switch: 1,
        position: 1,
        node: "P",
        to: "VDD",
        body: Body::Vss,
        load_f: 1e-12,
    };
    let (gate, share) = choose_gate(&design, &corners, &tables, &throw).unwrap();
    assert_eq!(gate, Gate::Pfet);
    assert!(share.unwrap() < 0.01);
    let chosen = size_throw(&design, &corners, &tables, &throw, gate).unwrap();
    assert_eq!((chosen.nfets, chosen.pfets), (0, 1));
}

#[test]
fn the_whole_block_sizes_the_same_every_time() {
    let design = design();
    let corners = corners();
    let tables = tables(&corners);
    let first = size_switches(&design, &corners, &tables).unwrap();
    let second = size_switches(&design, &corners, &tables).unwrap();
    assert_eq!(first.to_text().unwrap(), second.to_text().unwrap());
    assert_eq!(first.switches.throw.len(), 6);
}

// DESIGN INPUT
// Each key with a value just outside its range, then one just inside.
const JUST_PAST: [(&str, &str, &str, &str); 35] = [
    ("vdd_v = 1.8", "vdd_v = 1.6199", "vdd_v = 1.62", "[1.62, 1.98]"),
    ("vdd_v = 1.8", "vdd_v = 1.9801", "vdd_v = 1.98", "[1.62, 1.98]"),
    (
        "clock_hz = 1.0e6",
        "clock_hz = 999.9",
        "clock_hz = 1000.0",
        "[1000, 100000000]",
    ),
    ("n1 = 256", "n1 = 0", "n1 = 1", "[1, 65536]"),
    ("c0_ff = 100.0", "c0_ff = 0.0", "c0_ff = 0.001", "(0, 10000]"),
    ("kx_max = 0.52", "kx_max = 1.0", "kx_max = 0.999", "[0, 1)"),
    ("kx_max = 0.52", "kx_max = -0.001", "kx_max = 0.0", "[0, 1)"),
    ("stray_pf = 1.0 ", "stray_pf = -0.001 ", "stray_pf = 0.0 ", "[0, 100]"),
    // Just inside 1.8 the swing of 0.35 V would no longer fit above VCM, so the case inside is 1.44
    ("vcm_v = 0.80", "vcm_v = 1.8", "vcm_v = 1.44", "(0, 1.8)"),
    ("vr_v = 0.10", "vr_v = 0.0", "vr_v = 0.001", "(0, 1.8)"),
    ("ibias_ua = 2.0", "ibias_ua = 0.0", "ibias_ua = 0.01", "(0, 1000]"),
    (
        "settle_error = 1.0e-4",
        "settle_error = 1.0",
        "settle_error = 0.999",
        "(0, 1)",
    ),
    ("gaps_ns = 2.0 ", "gaps_ns = 500.0 ", "gaps_ns = 499.9 ", "[0, 500)"),
    ("gaps_ns = 2.0 ", "gaps_ns = -0.001 ", "gaps_ns = 0.0 ", "[0, 500)"),
    (
        "summing_node_ff = 200.0",
        "summing_node_ff = -0.001",
        "summing_node_ff = 0.0",
        "[0, 100000]",
    ),
    ("max_fingers = 32", "max_fingers = 0", "max_fingers = 1", "[1, 1000]"),
    ("idle_ratio = 0.01 ", "idle_ratio = 1.0 ", "idle_ratio = 0.5 ", "(0, 1)"),
    (
        "finger_w_um = 1.0",
        "finger_w_um = 0.419",
        "finger_w_um = 0.42",
        "[0.42, 100]",
    ),
    (
        "switch_l_um = 0.15",
        "switch_l_um = 0.149",
        "switch_l_um = 0.15",
        "[0.15, 100]",
    ),
    (
        "sd_length_um = 0.55",
        "sd_length_um = 0.0",
        "sd_length_um = 0.01",
        "(0, 10]",
    ),
    (
        "terminal_ohm_nfet = 114.0",
        "terminal_ohm_nfet = -0.001",
        "terminal_ohm_nfet = 0.0",
        "[0, 10000]",
    ),
    (
        "terminal_ohm_pfet = 272.0",
        "terminal_ohm_pfet = 10000.1",
        "terminal_ohm_pfet = 10000.0",
        "[0, 10000]",
    ),
    (
        "junction_ff_nfet = 0.9",
        "junction_ff_nfet = -0.001",
        "junction_ff_nfet = 0.0",
        "[0, 100]",
    ),
    (
        "junction_ff_pfet = 0.75",
        "junction_ff_pfet = 100.1",
        "junction_ff_pfet = 100.0",
        "[0, 100]",
    ),
    (
        "unit_low_ff = 180.0",
        "unit_low_ff = 0.0",
        "unit_low_ff = 0.001",
        "(0, 10000]",
    ),
    (
        "bottom_plate_ff = 3.0",
        "bottom_plate_ff = -0.001",
        "bottom_plate_ff = 0.0",
        "[0, 1000]",
    ),
    ("swing_v = 0.29", "swing_v = 0.8", "swing_v = 0.79", "(0, 0.8)"),
    (
        "comparator_sigma_mv = 5.0",
        "comparator_sigma_mv = 96.7",
        "comparator_sigma_mv = 96.6",
        "[0, 96.66",
    ),
    (
        "gain_allowance_counts = 0.15",
        "gain_allowance_counts = 0.0",
        "gain_allowance_counts = 0.001",
        "(0, 1]",
    ),
    (
        "phase_margin_deg = 60.0",
        "phase_margin_deg = 90.0",
        "phase_margin_deg = 84.9",
        "[0, 90)",
    ),
    (
        "phase_allowance_deg = 5.0",
        "phase_allowance_deg = 30.0",
        "phase_allowance_deg = 29.9",
        "[0, 30)",
    ),
    (
        "tail_min_v = 0.1 ",
        "tail_min_v = 0.8 ",
        "tail_min_v = 0.79 ",
        "[0, 0.8)",
    ),
    (
        "saturation_margin_v = 0.1",
        "saturation_margin_v = -0.001",
        "saturation_margin_v = 0.0",
        "[0, 1.8)",
    ),
    (
        "wiring_ff = 30.0",
        "wiring_ff = 10000.1",
        "wiring_ff = 10000.0",
        "[0, 10000]",
    ),
    ("max_fingers = 16", "max_fingers = 65", "max_fingers = 64", "[1, 64]"),
];

#[test]
fn every_key_is_refused_just_past_its_range() {
    for (from, outside, inside, range) in JUST_PAST {
        let key = outside.split(" =").next().unwrap();
        let value = outside.split("= ").nth(1).unwrap().trim();
        let error = edited(from, outside).unwrap_err();
        assert!(error.starts_with("case.toml: "), "{}", error);
        assert!(error.contains(key) && error.contains(range), "{}: {}", outside, error);
        let printed: f64 = value.parse().unwrap();
        assert!(
            error.contains(&format!("= {} is outside", printed)),
            "{}: {}",
            outside,
            error
        );
        assert!(edited(from, inside).is_ok(), "{}: {:?}", inside, edited(from, inside));
    }
}

#[test]
fn a_nan_or_negative_load_is_refused() {
    for (from, to, says) in [
        (
            "stray_pf = 1.0 ",
            "stray_pf = nan ",
            "conditions.stray_pf = NaN is outside [0, 100]",
        ),
        (
            "stray_pf = 1.0 ",
            "stray_pf = -2.0 ",
            "conditions.stray_pf = -2 is outside [0, 100]",
        ),
        (
            "summing_node_ff = 200.0",
            "summing_node_ff = nan",
            "switches.summing_node_ff = NaN",
        ),
        (
            "gaps_ns = 2.0 ",
            "gaps_ns = -1000.0 ",
            "switches.gaps_ns = -1000 is outside [0, 500)",
        ),
        (
            "c0_ff = 100.0",
            "c0_ff = inf",
            "conditions.c0_ff = inf is outside (0, 10000]",
        ),
    ] {
        let error = edited(from, to).unwrap_err();
        assert!(error.contains(says), "{}: {}", to, error);
    }
}

// The supply and temperature lines first match those of the crossing ff_1v62_125c
#[test]
fn a_crossing_just_past_the_ranges_is_refused() {
    for (from, outside, inside, says) in [
        (
            "vdd_v = 1.62\ntemp_c = 125\n",
            "vdd_v = 1.619\ntemp_c = 125\n",
            "vdd_v = 1.98\ntemp_c = 125\n",
            "vdd_v = 1.619 is outside [1.62, 1.98]",
        ),
        (
            "vdd_v = 1.62\ntemp_c = 125\n",
            "vdd_v = 1.981\ntemp_c = 125\n",
            "vdd_v = 1.62\ntemp_c = 125\n",
            "vdd_v = 1.981 is outside [1.62, 1.98]",
        ),
        (
            "vdd_v = 1.62\ntemp_c = 125\n",
            "vdd_v = 1.62\ntemp_c = 125.1\n",
            "vdd_v = 1.62\ntemp_c = -40\n",
            "temp_c = 125.1 is outside [-40, 125]",
        ),
        (
            "vdd_v = 1.62\ntemp_c = 125\n",
            "vdd_v = 1.62\ntemp_c = -40.1\n",
            "vdd_v = 1.62\ntemp_c = -40.0\n",
            "temp_c = -40.1 is outside [-40, 125]",
        ),
    ] {
        let error = edited(from, outside).unwrap_err();
        assert!(
            error.contains("ota.crossing 'ff_1v62_125c'") && error.contains(says),
            "{}: {}",
            outside,
            error
        );
        edited(from, inside).unwrap();
    }
}

#[test]
fn a_crossing_with_the_name_of_a_corner_is_refused() {
    let design = edited("name = \"ff_1v62_125c\"", "name = \"ff_hot\"").unwrap();
    let corners = borlet::design::load_corners(Path::new("signoff/frontend.limits.toml")).unwrap();
    let error = borlet::load_crossing_tables(Path::new("tests/cases/tables"), &design, &corners)
        .unwrap_err()
        .0;
    assert!(
        error.contains("'ff_hot' has the name of a sign-off corner"),
        "{}",
        error
    );
}

#[test]
fn a_missing_crossing_table_set_is_refused() {
    let design = edited("tables = \"ss_125c\"", "tables = \"ss_126c\"").unwrap();
    let corners = borlet::design::load_corners(Path::new("signoff/frontend.limits.toml")).unwrap();
    let error = borlet::load_crossing_tables(Path::new("build/tables"), &design, &corners)
        .unwrap_err()
        .0;
    assert!(error.contains("nfet_01v8_ss_126c.tsv"), "{}", error);
}

#[test]
fn a_garbled_design_input_fails() {
    let text = design_text();
    for (from, to, says) in [
        ("vr_v = 0.10", "vr_v = \"low\"", "vr_v"),
        ("vr_v = 0.10", "vr_v = -0.10", "vr_v"),
        ("kx_max = 0.52", "kx_max = 1.2", "kx_max"),
        ("[switches]", "[switch]", "switch"),
        ("settle_error = 1.0e-4", "settle_eror = 1.0e-4", "settle_eror"),
        ("n1 = 256", "n1 = -256", "n1"),
        ("kit = \"sky130A\"", "kit = \"nokit\"", "nokit"),
        ("limits = \"signoff/frontend.limits.toml\"", "limits = \" \"", "limits"),
        ("rows = \"signoff/frontend.toml\"", "rows = \"\"", "rows must name"),
        ("tables = \"ss_125c\"", "tables = \"ss 125c\"", "plain words"),
        ("name = \"sf_1v62_125c\"", "name = \"ss_1v62_125c\"", "named twice"),
        ("temp_c = -40\n", "temp_c = \"cold\"\n", "temp_c"),
    ] {
        let error = Design::parse(Path::new("case.toml"), &text.replace(from, to))
            .unwrap_err()
            .0;
        assert!(error.contains("case.toml") && error.contains(says), "{}: {}", to, error);
    }
    assert!(
        Design::load(Path::new("design/none_such.toml"))
            .unwrap_err()
            .0
            .contains("none_such")
    );
}

#[test]
fn a_corner_without_a_supply_fails() {
    let error = parse_corners(
        Path::new("case.toml"),
        "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n",
    )
    .unwrap_err()
    .0;
    assert!(error.contains("vdd"), "{}", error);
    assert!(parse_corners(Path::new("case.toml"), "kind = \"analog\"\n").is_err());
}
