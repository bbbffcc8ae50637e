mod common;

use borlet::design::{Design, parse_corners};
use borlet::size::{greatest, least, settle_time, size_switches, size_throw, throw_ron, throw_specs};
use common::{corners, design, tables};
use std::path::Path;

fn with_gaps(text: &str, gaps_ns: f64) -> Design {
    let text = text.replace("gaps_ns = 2.0 ", &format!("gaps_ns = {:.9} ", gaps_ns));
    Design::parse(Path::new("case.toml"), &text).unwrap()
}

#[test]
fn least_and_greatest_pick_in_either_order() {
    assert_eq!(least(&[3.0, 1.0]), Some(1));
    assert_eq!(least(&[1.0, 3.0]), Some(0));
    assert_eq!(greatest(&[3.0, 1.0]), Some(0));
    assert_eq!(greatest(&[1.0, 3.0]), Some(1));
    assert_eq!(least(&[2.0, 2.0]), Some(0));
    assert_eq!(greatest::<f64>(&[]), None);
}

#[test]
fn the_worst_corner_is_the_slowest_whichever_comes_first() {
    let design = design();
    let mut corners = corners();
    let throw = &throw_specs(&design)[4];
    let forward = size_throw(&design, &corners, &tables(&corners), throw).unwrap();
    assert_eq!(corners[forward.worst_corner].name, "ss_cold");
    corners.reverse();
    let backward = size_throw(&design, &corners, &tables(&corners), throw).unwrap();
    assert_eq!(corners[backward.worst_corner].name, "ss_cold");
    assert_eq!(forward.worst_settle, backward.worst_settle);
}

// S1 towards VREF at ss_cold (1.62 V): the nfet sees vgs = 1.52 V and vsb = 0.1 V.
// Records of the ss nfet slice, l = 0.15, vsb = 0.1, vds = 0: gds = 1.034564e-3 S at vgs = 1.485
// and 1.085451e-3 S at vgs = 1.53, so gds = 1.034564e-3 + (0.035/0.045)(5.0887e-5) = 1.074143e-3 S.
// The pfet (vsg = 0.1 V, vbs = 1.52 V) reads below 1e-15 S in the records around it, so
// Ron = 1 / 1.074143e-3 = 930.97 ohm.
#[test]
fn on_resistance_matches_the_hand_calculation() {
    let design = design();
    let corners = corners();
    let tables = tables(&corners);
    let index = corners.iter().position(|c| c.name == "ss_cold").unwrap();
    let throw = &throw_specs(&design)[0];
    assert_eq!(throw.name, "s1_vref");
    let ron = throw_ron(&design, &corners[index], &tables[index], throw, 1, 1).unwrap();
    assert!((ron / 930.97 - 1.0).abs() < 0.002, "{}", ron);
    let two = throw_ron(&design, &corners[index], &tables[index], throw, 2, 1).unwrap();
    assert!((two / (930.97 / 2.0) - 1.0).abs() < 0.002, "{}", two);
}

#[test]
fn settling_needs_ln_of_the_residue_time_constants() {
    let t = settle_time(1000.0, 1e-12, 1e-4);
    assert!((t - 9.2103e-9).abs() < 1e-12, "{}", t);
}

#[test]
fn a_throw_grows_just_past_its_settling_limit() {
    let text = std::fs::read_to_string("design/frontend.toml").unwrap();
    let base = design();
    let corners = corners();
    let tables = tables(&corners);
    let throw = &throw_specs(&base)[4];
    let least_time = size_throw(&base, &corners, &tables, throw).unwrap();
    assert_eq!((least_time.nfets, least_time.pfets), (1, 1));

    // Half period less gaps equal to the settling time, then just below it
    let half = 0.5 / base.conditions.clock_hz;
    let just_met = with_gaps(&text, (half - least_time.worst_settle * (1.0 + 1e-6)) * 1e9);
    let chosen = size_throw(&just_met, &corners, &tables, throw).unwrap();
    assert_eq!(chosen.nfets + chosen.pfets, 2);
    let just_missed = with_gaps(&text, (half - least_time.worst_settle * (1.0 - 1e-6)) * 1e9);
    let chosen = size_throw(&just_missed, &corners, &tables, throw).unwrap();
    assert_eq!(chosen.nfets + chosen.pfets, 3);
    assert_eq!((chosen.nfets, chosen.pfets), (2, 1), "the nfet carries S3 at ss_cold");
}

#[test]
fn an_unreachable_throw_names_its_corner_and_best_figure() {
    let text = std::fs::read_to_string("design/frontend.toml")
        .unwrap()
        .replace("max_fingers = 32", "max_fingers = 1");
    let design = Design::parse(Path::new("case.toml"), &text).unwrap();
    let corners = corners();
    let tables = tables(&corners);
    let half = 0.5 / design.conditions.clock_hz;
    let design = with_gaps(&text, (half - 10e-9) * 1e9);
    let error = size_throw(&design, &corners, &tables, &throw_specs(&design)[4])
        .unwrap_err()
        .0;
    assert!(
        error.contains("s3_vcm") && error.contains("ss_cold") && error.contains("ns"),
        "{}",
        error
    );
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

#[test]
fn a_garbled_design_input_fails() {
    let text = std::fs::read_to_string("design/frontend.toml").unwrap();
    for (from, to, says) in [
        ("vr_v = 0.10", "vr_v = \"low\"", "vr_v"),
        ("vr_v = 0.10", "vr_v = -0.10", "vr_v"),
        ("kx_max = 0.52", "kx_max = 1.2", "kx_max"),
        ("[switches]", "[switch]", "switch"),
        ("settle_error = 1.0e-4", "settle_eror = 1.0e-4", "settle_eror"),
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
