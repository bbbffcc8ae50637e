mod common;

use borlet::agree::comparator_offset_ratios;
use borlet::comparator::{
    self, COMPARATOR_PORTS, DEVICES, Figures, Nearest, NearestRun, Requirements, Shortfall, Sizes, area_um2, by_area,
    evaluate, first_complete, fixed_sizes, least_complete, operating_point, preamp_shortfalls, requirements,
    shortfalls, size_comparator, within_tables,
};
use borlet::design::{Corner, Design};
use borlet::device::Size;
use borlet::mismatch::Pelgrom;
use borlet::size::Sizing;
use borlet::table::Table;
use common::{corners, design, design_text, frontend_sizing, full_tables};
use std::path::Path;
use std::sync::OnceLock;

const CONSTRAINTS: [&str; 6] = [
    "offset sigma (V)",
    "kickback (V)",
    "resolve time (s)",
    "tail voltage (V)",
    "input pair above vdsat (V)",
    "supply current (A)",
];

fn pelgroms() -> &'static [(Pelgrom, Pelgrom)] {
    static FITS: OnceLock<Vec<(Pelgrom, Pelgrom)>> = OnceLock::new();
    FITS.get_or_init(|| borlet::load_pelgroms(Path::new("tests/cases/mismatch"), &design(), &corners()).unwrap())
}

fn edited(from: &str, to: &str) -> Design {
    let text = design_text();
    assert!(text.contains(from), "design/frontend.toml has no '{}'", from);
    Design::parse(Path::new("case.toml"), &text.replacen(from, to, 1)).unwrap()
}

// SHORTFALLS
fn bounds() -> Requirements {
    Requirements {
        sigma_max_v: 3.8e-3,
        step_min_v: 1.4e-3,
        kick_max_v: 56e-6,
        c_int_f: 409e-15,
        resolve_input_v: 1e-4,
        resolve_time_s: 498e-9,
        tail_min_v: 0.1,
        saturation_margin_v: 0.1,
        supply_max_a: 10e-6,
    }
}

fn passing() -> Figures {
    Figures {
        tail_current_a: 1.7e-6,
        tail_v: 0.15,
        preamp_out_v: 0.62,
        saturation_v: 0.2,
        gain: 2.2,
        sigma_input_v: 2.1e-3,
        sigma_load_v: 1.2e-3,
        sigma_latch_v: 2.8e-3,
        sigma_v: 3.7e-3,
        latch_reset_v: 1.3,
        kick_v: 40e-6,
        delay_s: 7e-9,
        delay_small_s: 8e-9,
        buffer_load_f: 3.5e-15,
        buffer_delay_s: 0.1e-9,
        input_f: 17e-15,
        supply_a: 3.7e-6,
    }
}

// Each figure a hair past its bound, then a hair inside it
fn past_and_inside(figures: &mut Figures, index: usize, past: bool) {
    let step = if past { 1.0 + 1e-6 } else { 1.0 - 1e-6 };
    let bounds = bounds();
    match index {
        0 => figures.sigma_v = bounds.sigma_max_v * step,
        1 => figures.kick_v = bounds.kick_max_v * step,
        2 => figures.delay_small_s = bounds.resolve_time_s * step,
        3 => figures.tail_v = bounds.tail_min_v / step,
        4 => figures.saturation_v = bounds.saturation_margin_v / step,
        _ => figures.supply_a = bounds.supply_max_a * step,
    }
}

#[test]
fn each_constraint_fails_just_past_its_bound_and_holds_just_inside() {
    assert!(shortfalls("tt", &passing(), &bounds()).is_empty());
    for (index, name) in CONSTRAINTS.iter().enumerate() {
        let mut figures = passing();
        past_and_inside(&mut figures, index, true);
        let found = shortfalls("ss_cold", &figures, &bounds());
        assert_eq!(found.len(), 1, "{}: {:?}", name, found);
        assert_eq!(found[0].constraint, *name);
        assert_eq!(found[0].corner, "ss_cold");
        assert!(found[0].excess() > 0.0);
        let mut figures = passing();
        past_and_inside(&mut figures, index, false);
        assert!(shortfalls("tt", &figures, &bounds()).is_empty(), "{}", name);
    }
}

#[test]
fn a_figure_that_is_not_a_number_is_a_shortfall() {
    let mut figures = passing();
    figures.kick_v = f64::NAN;
    let found = shortfalls("tt", &figures, &bounds());
    assert_eq!(found.len(), 1);
    assert_eq!(found[0].constraint, "kickback (V)");
}

// REQUIREMENTS
// Step: 0.1 V x 200 fF / (74 x 234.1 fF) = 1.15451 mV. Integrator output: 74 x 3 fF of bottom plates,
// 30 fF of wiring, and 74 x 180 fF = 13.32 pF in series with 200 fF, 197.04 fF, so 449.04 fF.
#[test]
fn requirements_follow_the_rows_and_the_budget() {
    let found = requirements(&design(), 5.0, 1.3).unwrap();
    assert!((found.sigma_max_v - 5e-3 / 1.3).abs() < 1e-12);
    assert!(
        (found.step_min_v / 1.15451e-3 - 1.0).abs() < 1e-4,
        "{}",
        found.step_min_v
    );
    assert!((found.kick_max_v / (0.05 * 1.15451e-3 / 1.6) - 1.0).abs() < 1e-4);
    assert!((found.c_int_f / 449.04e-15 - 1.0).abs() < 1e-4, "{}", found.c_int_f);
    assert!((found.resolve_time_s - 498e-9).abs() < 1e-15);
    for (row, agreement) in [(0.0, 1.3), (-5.0, 1.3), (5.0, 0.99), (f64::NAN, 1.3)] {
        assert!(
            requirements(&design(), row, agreement).is_err(),
            "{} {}",
            row,
            agreement
        );
    }
}

#[test]
fn the_design_input_refuses_comparator_keys_out_of_range() {
    for (from, to) in [
        ("kick_share = 0.05", "kick_share = 1.0"),
        ("kick_margin = 1.6", "kick_margin = 0.99"),
        ("resolve_input_mv = 0.1", "resolve_input_mv = 0"),
        ("latch_tail_fingers = 2", "latch_tail_fingers = 0"),
        ("unit_high_ff = 234.1", "unit_high_ff = 179.9"),
    ] {
        let text = design_text();
        assert!(text.contains(from), "{}", from);
        let result = Design::parse(Path::new("case.toml"), &text.replacen(from, to, 1));
        assert!(result.is_err(), "{} was accepted", to);
    }
    for (from, to) in [
        ("kick_share = 0.05", "kick_share = 0.99"),
        ("kick_margin = 1.6", "kick_margin = 1.0"),
    ] {
        edited(from, to);
    }
}

// SEARCH
fn small_design() -> Design {
    edited("max_fingers = 8", "max_fingers = 2")
}

fn reversed<T: Clone>(items: &[T]) -> Vec<T> {
    items.iter().rev().cloned().collect()
}

// At 2 fingers a group the 5 mV row cannot be met, and a 7 mV row is met within seconds
#[test]
fn the_search_does_not_depend_on_the_order_of_the_corners() {
    let design = small_design();
    let corners = corners();
    let tables = full_tables();
    let fits = pelgroms();
    let needs = requirements(&design, 7.0, 1.3).unwrap();
    let forward = size_comparator(&design, &corners, tables, fits, &needs);
    let backward = size_comparator(&design, &reversed(&corners), &reversed(tables), &reversed(fits), &needs);
    match (forward, backward) {
        (Ok(a), Ok(b)) => {
            assert_eq!(a.sizes, b.sizes);
            assert_eq!(a.area_um2, b.area_um2);
            assert_eq!(a.figures, reversed(&b.figures));
            assert_eq!(a.preamps_tried, b.preamps_tried);
        }
        (a, b) => panic!("both orders must size the comparator: {:?} / {:?}", a.err(), b.err()),
    }
}

fn nearest_figure(message: &str, constraint: &str) -> (f64, f64, String) {
    let start = message
        .find(&format!("{} came nearest at ", constraint))
        .unwrap_or_else(|| panic!("no nearest {} in: {}", constraint, message));
    let words: Vec<&str> = message[start + constraint.len()..].split_whitespace().collect();
    let number = |word: &str| -> f64 { word.parse().unwrap_or_else(|_| panic!("'{}' in: {}", word, message)) };
    let corner = words[6]
        .trim_start_matches('(')
        .trim_end_matches([')', ';'])
        .to_string();
    (number(words[3]), number(words[5]), corner)
}

// At 0.5 mV no input pair of at most 2 fingers meets the target alone, so the offset that came nearest is the
// least over the input pairs of each one's worst corner
#[test]
fn an_unreachable_target_names_the_constraint_and_its_nearest_figure() {
    let design = small_design();
    let corners = corners();
    let needs = requirements(&design, 0.5, 1.3).unwrap();
    let mut least: Option<(f64, String)> = None;
    for &l_um in &full_tables()[0].nfet.axes[0] {
        for fingers in comparator::INPUT_FINGERS.iter().filter(|&&count| count <= 2) {
            let area = l_um * design.layout.finger_w_um * *fingers as f64;
            let mut worst: Option<(f64, String)> = None;
            for (corner, (nfet, _)) in corners.iter().zip(pelgroms()) {
                let sigma = nfet.a_vt_mv_um(l_um).unwrap() * 1e-3 / area.sqrt();
                if worst.as_ref().is_none_or(|w| sigma > w.0) {
                    worst = Some((sigma, corner.name.clone()));
                }
            }
            let worst = worst.unwrap();
            if least.as_ref().is_none_or(|l| worst.0 < l.0) {
                least = Some(worst);
            }
        }
    }
    let (expected, expected_corner) = least.unwrap();
    assert!(expected > needs.sigma_max_v);

    let forward = size_comparator(&design, &corners, full_tables(), pelgroms(), &needs)
        .map(|_| ())
        .unwrap_err()
        .0;
    let backward = size_comparator(
        &design,
        &reversed(&corners),
        &reversed(full_tables()),
        &reversed(pelgroms()),
        &needs,
    )
    .map(|_| ())
    .unwrap_err()
    .0;
    assert_eq!(forward, backward);
    assert!(forward.starts_with("no comparator of at most 2 fingers"), "{}", forward);
    let (figure, bound, corner) = nearest_figure(&forward, "offset sigma (V)");
    assert!(
        (figure / expected - 1.0).abs() < 1e-4,
        "{} against {}",
        figure,
        expected
    );
    assert!((bound / needs.sigma_max_v - 1.0).abs() < 1e-4, "{}", bound);
    assert_eq!(corner, expected_corner);
}

#[test]
fn mismatched_corner_lists_are_refused() {
    let design = design();
    let needs = requirements(&design, 5.0, 1.3).unwrap();
    let error = size_comparator(&design, &corners(), &full_tables()[..2], pelgroms(), &needs)
        .map(|_| ())
        .unwrap_err()
        .0;
    assert!(error.contains("2 table sets"), "{}", error);
}

// PICKS
#[test]
fn candidates_go_in_order_of_area_and_equal_areas_keep_their_order() {
    for (given, expected) in [
        (vec![(7.0, "b"), (3.0, "a"), (5.0, "c")], ["a", "c", "b"]),
        (vec![(5.0, "c"), (3.0, "a"), (7.0, "b")], ["a", "c", "b"]),
        (vec![(3.0, "a"), (3.0, "c"), (7.0, "b")], ["a", "c", "b"]),
        (vec![(7.0, "b"), (3.0, "c"), (3.0, "a")], ["c", "a", "b"]),
    ] {
        let mut sorted = given.clone();
        by_area(&mut sorted);
        let names: Vec<&str> = sorted.iter().map(|entry| entry.1).collect();
        assert_eq!(names, expected, "{:?}", given);
    }
}

// Latch sides of area 3, 5 and 7 on a base of 10, of which the least does not complete
#[test]
fn the_first_latch_side_in_order_of_area_that_completes_is_taken() {
    for given in [
        vec![(7.0, "b"), (3.0, "a"), (5.0, "c")],
        vec![(5.0, "c"), (3.0, "a"), (7.0, "b")],
    ] {
        let mut sorted = given.clone();
        by_area(&mut sorted);
        for (bound, expected, tried) in [
            (f64::INFINITY, Some("c"), vec!["a", "c"]),
            (15.0 + 1e-9, Some("c"), vec!["a", "c"]),
            (15.0, None, vec!["a"]),
            (13.0, None, vec![]),
        ] {
            let mut asked = Vec::new();
            let found = first_complete(&sorted, 10.0, bound, |&name| {
                asked.push(name);
                Ok((name != "a").then_some(name))
            })
            .unwrap();
            assert_eq!(found, expected, "bound {}", bound);
            assert_eq!(asked, tried, "bound {}", bound);
        }
    }
}

// Preamplifiers of area 1, 2, 2.5, 3 and 4 on a base of 10 with a least latch side of 1. The first completes
// at 16, the second at 14, and the third at 14 or 13.5 or not at all. With the bound at 14 the fourth reaches
// it exactly and ends the search.
#[test]
fn the_least_area_comparator_is_kept_and_the_area_bound_ends_the_search() {
    for third in [None, Some(14.0), Some(13.5)] {
        let completes = |name: &str| match name {
            "p1" => Some(16.0),
            "p2" => Some(14.0),
            "p3" => third,
            _ => Some(10.0),
        };
        for given in [
            vec![(1.0, "p1"), (4.0, "p5"), (3.0, "p4"), (2.5, "p3"), (2.0, "p2")],
            vec![(2.0, "p2"), (2.5, "p3"), (3.0, "p4"), (4.0, "p5"), (1.0, "p1")],
        ] {
            let mut sorted = given.clone();
            by_area(&mut sorted);
            let mut taken = Vec::new();
            let best = least_complete(
                &sorted,
                10.0,
                1.0,
                |&(_, name), bound| (name, bound),
                |(name, bound)| {
                    taken.push((name, bound));
                    Ok(completes(name).map(|area| (area, name)))
                },
            )
            .unwrap();
            let expected = match third {
                Some(area) if area < 14.0 => (area, "p3"),
                _ => (14.0, "p2"),
            };
            assert_eq!(best, Some(expected), "{:?}", third);
            assert_eq!(
                taken,
                [("p1", f64::INFINITY), ("p2", 16.0), ("p3", 14.0)],
                "{:?}",
                third
            );
        }
    }
}

// The search as it was before it went in batches, one candidate after another
fn one_by_one(
    sorted: &[(f64, usize)],
    mut complete: impl FnMut(usize, f64) -> Result<Option<(f64, usize)>, String>,
) -> Result<Option<(f64, usize)>, String> {
    let mut best: Option<(f64, usize)> = None;
    for &(area, index) in sorted {
        let bound = best.map_or(f64::INFINITY, |found| found.0);
        if area >= bound {
            break;
        }
        if let Some(found) = complete(index, bound)?
            && found.0 < bound
        {
            best = Some(found);
        }
    }
    Ok(best)
}

// Candidate k has an area of k / 100. About one in three completes, at its area plus a pseudo-random amount
// from 10 to 30, so the bound falls several times among the first 200 and ends the search after some 1000
// more. With a failing candidate the search stops at it.
fn completion(index: usize) -> Option<f64> {
    let hash = (index as u64)
        .wrapping_mul(6364136223846793005)
        .wrapping_add(1442695040888963407)
        >> 33;
    hash.is_multiple_of(3)
        .then(|| index as f64 / 100.0 + 10.0 + (hash % 2000) as f64 / 100.0)
}

#[test]
fn a_search_in_batches_takes_what_a_search_one_by_one_takes() {
    let given: Vec<(f64, usize)> = (0..3000).map(|k| (k as f64 / 100.0, k)).collect();
    for failing in [None, Some(40), Some(700)] {
        let complete = |index: usize| match failing {
            Some(at) if at == index => Err(format!("candidate {} failed", index)),
            _ => Ok(completion(index).map(|area| (area, index))),
        };
        let mut expected_taken = Vec::new();
        let expected = one_by_one(&given, |index, bound| {
            expected_taken.push((index, bound));
            complete(index)
        });
        match failing {
            None => assert!(expected.is_ok() && expected_taken.len() > 1000 && expected_taken.len() < 2000),
            Some(at) => assert_eq!(expected_taken.last().map(|taken| taken.0), Some(at)),
        }
        for threads in [1, 3, 8] {
            for order in [given.clone(), reversed(&given)] {
                let mut sorted = order;
                by_area(&mut sorted);
                let pool = rayon::ThreadPoolBuilder::new().num_threads(threads).build().unwrap();
                let mut taken = Vec::new();
                let found = pool.install(|| {
                    least_complete(
                        &sorted,
                        0.0,
                        0.0,
                        |&(_, index), bound| (index, bound),
                        |(index, bound)| {
                            taken.push((index, bound));
                            complete(index).map_err(borlet::error::Error)
                        },
                    )
                });
                assert_eq!(found.map_err(|error| error.0), expected, "{} threads", threads);
                assert_eq!(taken, expected_taken, "{} threads", threads);
            }
        }
    }
}

fn shortfall(constraint: &'static str, figure: f64, bound: f64, at_most: bool) -> Shortfall {
    Shortfall {
        corner: format!("at {}", figure),
        constraint,
        figure,
        bound,
        at_most,
    }
}

// The offset's bound is an upper one and the tail voltage's a lower one, so the nearest tail voltage is the
// greater figure
#[test]
fn the_nearest_shortfall_of_each_constraint_is_kept_in_either_order() {
    let found = [
        shortfall("offset sigma (V)", 4.0e-3, 3.8e-3, true),
        shortfall("offset sigma (V)", 3.9e-3, 3.8e-3, true),
        shortfall("tail voltage (V)", 0.05, 0.1, false),
        shortfall("tail voltage (V)", 0.08, 0.1, false),
    ];
    for order in [found.to_vec(), reversed(&found)] {
        let mut together = Nearest::default();
        together.keep(&order);
        let mut one_by_one = Nearest::default();
        for s in &order {
            one_by_one.keep(std::slice::from_ref(s));
        }
        for nearest in [together, one_by_one] {
            assert_eq!(nearest.0.len(), 2);
            assert_eq!(nearest.0["offset sigma (V)"].figure, 3.9e-3);
            assert_eq!(nearest.0["tail voltage (V)"].figure, 0.08);
        }
    }
}

// Shortfalls with figures that are not numbers and with equal excesses, told apart by their corners
fn kept(nearest: &Nearest) -> Vec<(&'static str, String, u64)> {
    nearest
        .0
        .values()
        .map(|s| (s.constraint, s.corner.clone(), s.figure.to_bits()))
        .collect()
}

#[test]
fn runs_joined_in_order_keep_what_keeping_one_by_one_keeps() {
    let at = |corner: &str, s: Shortfall| Shortfall {
        corner: corner.to_string(),
        ..s
    };
    let found = [
        shortfall("offset sigma (V)", 4.0e-3, 3.8e-3, true),
        shortfall("offset sigma (V)", f64::NAN, 3.8e-3, true),
        shortfall("offset sigma (V)", 3.9e-3, 3.8e-3, true),
        at("tt", shortfall("tail voltage (V)", 0.08, 0.1, false)),
        shortfall("tail voltage (V)", 0.05, 0.1, false),
        at("ss_cold", shortfall("tail voltage (V)", 0.08, 0.1, false)),
        shortfall("kickback (V)", f64::NAN, 56e-6, true),
        shortfall("kickback (V)", 60e-6, 56e-6, true),
        shortfall("kickback (V)", 58e-6, 56e-6, true),
    ];
    for order in [found.to_vec(), reversed(&found)] {
        let mut whole = Nearest::default();
        for s in &order {
            whole.keep(std::slice::from_ref(s));
        }
        for length in 1..=order.len() {
            for start in 0..length {
                let mut joined = Nearest::default();
                let mut runs = vec![&order[..start]];
                runs.extend(order[start..].chunks(length));
                for run in runs {
                    let mut nearest = NearestRun::default();
                    nearest.keep(run);
                    joined.join(&nearest);
                }
                assert_eq!(kept(&joined), kept(&whole), "runs of {} from {}", length, start);
            }
        }
    }
    let mut whole = Nearest::default();
    whole.keep(&found);
    let corners: Vec<String> = whole.0.values().map(|s| s.corner.clone()).collect();
    assert_eq!(corners, ["at NaN", "at 0.0039", "tt"]);
}

// SKIPPED CANDIDATES
// A bias current of 1 mA is more than the bias diode, one finger of at least 1 um, carries within the tables'
// vgs axis, so every preamplifier that the loose target lets past its input pair fails at its operating point
#[test]
fn a_search_whose_every_candidate_fails_for_an_error_stops_with_the_errors() {
    let design = Design::parse(
        Path::new("case.toml"),
        &design_text()
            .replacen("ibias_ua = 2.0", "ibias_ua = 1000.0", 1)
            .replacen("max_fingers = 8", "max_fingers = 2", 1),
    )
    .unwrap();
    assert_eq!(design.comparator.max_fingers, 2);
    let needs = requirements(&design, 200.0, 1.3).unwrap();
    let lengths = &full_tables()[0].nfet.axes[0];
    let mirrors = lengths.iter().filter(|&&l| l >= 1.0).count();
    let preamps = mirrors * 2 * (lengths.len() * 2) * (lengths.len() * 2);
    let error = size_comparator(&design, &corners(), full_tables(), pelgroms(), &needs)
        .map(|_| ())
        .unwrap_err()
        .0;
    assert!(
        error.starts_with("comparator: every candidate failed for an error, none for a shortfall"),
        "{}",
        error
    );
    assert!(
        error.contains(&format!(
            "{} preamplifier operating points skipped for an error (first: ",
            preamps
        )),
        "{}",
        error
    );
    assert!(error.contains("needs more than the table's vgs"), "{}", error);
    assert_eq!(error.matches("sky130_fd_pr__nfet_01v8").count(), 1, "{}", error);
}

// At 2 fingers a group and a 20 mV row some preamplifiers cannot carry their current at ss_cold and some
// latch sides find no voltage for their tail node, and the comparator is still sized
#[test]
fn a_sized_comparator_carries_what_its_search_skipped() {
    let design = small_design();
    let needs = requirements(&design, 20.0, 1.3).unwrap();
    let sized = size_comparator(&design, &corners(), full_tables(), pelgroms(), &needs).unwrap();
    let text = sized.skipped.describe();
    let mut counted = 0;
    for (stage, first) in [
        ("preamplifier operating points", "needs more than the table's vgs"),
        ("latch sides", "no operating point between"),
    ] {
        let clause = text
            .split("; ")
            .find(|clause| clause.contains(stage))
            .unwrap_or_else(|| panic!("no {} in: {}", stage, text));
        let count: usize = clause.split_whitespace().next().unwrap().parse().unwrap();
        assert!(count > 0 && clause.contains(first), "{}", clause);
        counted += count;
    }
    assert_eq!(counted, sized.skipped.total(), "{}", text);
}

// The 20 mV row of the test above skips candidates at two stages and sizes the comparator, and the 0.5 mV row
// of the one before names its nearest figures. Neither may change with the number of threads.
#[test]
fn the_search_gives_the_same_result_on_any_number_of_threads() {
    let design = small_design();
    for row_mv in [20.0, 0.5] {
        let needs = requirements(&design, row_mv, 1.3).unwrap();
        let on = |threads: usize| {
            let pool = rayon::ThreadPoolBuilder::new().num_threads(threads).build().unwrap();
            pool.install(|| size_comparator(&design, &corners(), full_tables(), pelgroms(), &needs))
        };
        let one = on(1);
        for threads in [2, 8] {
            match (&one, on(threads)) {
                (Ok(a), Ok(b)) => {
                    assert_eq!(a.sizes, b.sizes);
                    assert_eq!(a.area_um2, b.area_um2);
                    assert_eq!(a.figures, b.figures);
                    assert_eq!(a.preamps_tried, b.preamps_tried);
                    assert_eq!(a.skipped, b.skipped);
                    assert!(!a.skipped.is_empty());
                }
                (Err(a), Err(b)) => {
                    assert_eq!(a.0, b.0);
                    assert!(a.0.contains("came nearest"), "{}", a.0);
                }
                (a, b) => panic!(
                    "{} mV, {} threads: {:?} against {:?}",
                    row_mv,
                    threads,
                    a,
                    b.map(|_| ())
                ),
            }
        }
    }
}

// PREAMPLIFIER FILTER
// The committed preamplifier with the least latch side (0.15 um, 1 finger each) and with a 4-finger kick_cap
// of 4 um, which lowers the kick at the preamplifier output. The offset target is loosened to let the small
// latch pair pass, and the margin above vdsat is set between the two sides' least figures.
fn with_latch_side(cap: (f64, u32)) -> Sizes {
    let mut sizes = committed_sizes();
    let size = |(l_um, fingers): (f64, u32)| Size {
        l_um,
        finger_w_um: 1.0,
        fingers,
    };
    sizes.insert("latch_input".into(), size((0.15, 1)));
    sizes.insert("kick_cap".into(), size(cap));
    sizes
}

#[test]
fn a_preamplifier_that_only_a_larger_latch_side_completes_passes_the_filter() {
    let design = design();
    let corners = corners();
    let mut needs = requirements(&design, 5.0, 1.3).unwrap();
    needs.sigma_max_v = 12e-3;
    let (least, larger) = (with_latch_side((0.15, 1)), with_latch_side((4.0, 4)));
    let figures = |sizes: &Sizes| -> Vec<Figures> {
        corners
            .iter()
            .enumerate()
            .map(|(c, corner)| {
                let mismatch = comparator::Mismatch {
                    nfet: &pelgroms()[c].0,
                    pfet: &pelgroms()[c].1,
                };
                evaluate(&design, corner, &full_tables()[c], &mismatch, sizes, &needs).unwrap()
            })
            .collect()
    };
    let (least_figures, larger_figures) = (figures(&least), figures(&larger));
    let lowest = |figures: &[Figures]| figures.iter().map(|f| f.saturation_v).fold(f64::INFINITY, f64::min);
    let (at_least, at_larger) = (lowest(&least_figures), lowest(&larger_figures));
    assert!(at_larger > at_least + 1e-3, "{} and {}", at_least, at_larger);
    needs.saturation_margin_v = 0.5 * (at_least + at_larger);

    let missed: Vec<&str> = corners
        .iter()
        .zip(&least_figures)
        .flat_map(|(corner, f)| shortfalls(&corner.name, f, &needs))
        .map(|s| s.constraint)
        .collect();
    assert_eq!(missed, ["input pair above vdsat (V)"]);
    for (corner, f) in corners.iter().zip(&larger_figures) {
        assert_eq!(shortfalls(&corner.name, f, &needs), [], "{}", corner.name);
    }
    for sizes in [&least, &larger] {
        for (c, corner) in corners.iter().enumerate() {
            let mismatch = comparator::Mismatch {
                nfet: &pelgroms()[c].0,
                pfet: &pelgroms()[c].1,
            };
            let point = operating_point(&design, corner, &full_tables()[c], sizes).unwrap();
            let found =
                preamp_shortfalls(&design, corner, &full_tables()[c], &mismatch, sizes, &point, &needs).unwrap();
            assert_eq!(found, [], "{}", corner.name);
        }
    }
}

// The filter still judges what the preamplifier sets alone. Each bound is moved a hair past the committed
// preamplifier's figure at one corner, and then a hair inside it.
#[test]
fn the_filter_refuses_a_preamplifier_just_past_its_own_bounds() {
    let design = design();
    let sizes = committed_sizes();
    let needs = requirements(&design, 5.0, 1.3).unwrap();
    for (c, corner) in corners().iter().enumerate() {
        let mismatch = comparator::Mismatch {
            nfet: &pelgroms()[c].0,
            pfet: &pelgroms()[c].1,
        };
        let tables = &full_tables()[c];
        let point = operating_point(&design, corner, tables, &sizes).unwrap();
        let whole = evaluate(&design, corner, tables, &mismatch, &sizes, &needs).unwrap();
        let own_sigma = whole.sigma_input_v.hypot(whole.sigma_load_v);
        let supply = design.conditions.ibias_ua * 1e-6 + point.tail_current_a;
        for (past, expected) in [(1.0 + 1e-6, true), (1.0 - 1e-6, false)] {
            for (constraint, bounds) in [
                (
                    "supply current (A)",
                    Requirements {
                        supply_max_a: supply / past,
                        ..needs.clone()
                    },
                ),
                (
                    "tail voltage (V)",
                    Requirements {
                        tail_min_v: point.tail_v * past,
                        ..needs.clone()
                    },
                ),
                (
                    "offset sigma (V)",
                    Requirements {
                        sigma_max_v: own_sigma / past,
                        ..needs.clone()
                    },
                ),
            ] {
                let found = preamp_shortfalls(&design, corner, tables, &mismatch, &sizes, &point, &bounds).unwrap();
                let names: Vec<&str> = found.iter().map(|s| s.constraint).collect();
                let wanted: Vec<&str> = if expected { vec![constraint] } else { vec![] };
                assert_eq!(names, wanted, "{} at {}", constraint, corner.name);
            }
        }
    }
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
fn a_supply_just_above_the_tables_is_refused() {
    let tt = std::slice::from_ref(&full_tables()[0]);
    within_tables(&design(), &[corner_at(1.98)], tt).unwrap();
    let error = within_tables(&design(), &[corner_at(1.99)], tt).unwrap_err().0;
    assert!(
        error.contains("vdd = 1.99 V at rail_test") && error.contains("range 0 to 1.98 V"),
        "{}",
        error
    );
}

// tests/cases/comparator/pfet_01v8_ss_cut.tsv holds the ss pfet table's lengths up to 3 um only
#[test]
fn a_table_whose_length_axis_is_cut_stops_the_search() {
    let design = small_design();
    let mut tables = full_tables().to_vec();
    tables[1].pfet = Table::load(Path::new("tests/cases/comparator/pfet_01v8_ss_cut.tsv")).unwrap();
    let needs = requirements(&design, 7.0, 1.3).unwrap();
    let error = size_comparator(&design, &corners(), &tables, pelgroms(), &needs)
        .map(|_| ())
        .unwrap_err()
        .0;
    assert!(
        error.contains("L = 4 um at ss_cold") && error.contains("pfet_01v8_ss_cut.tsv's l_um range 0.15 to 3 um"),
        "{}",
        error
    );
}

// The committed slices keep vds up to 0.18 V only
#[test]
fn a_table_whose_drain_axis_is_cut_is_refused() {
    let corners = corners();
    let slices = common::tables(&corners);
    let error = within_tables(&design(), &corners, &slices).unwrap_err().0;
    assert!(
        error.contains("vdd = 1.8 V at tt") && error.contains("vds range 0 to 0.18 V"),
        "{}",
        error
    );
    within_tables(&design(), &corners, full_tables()).unwrap();
    assert!(within_tables(&design(), &corners, &[]).is_err());
}

// PREDICTION
fn committed_sizes() -> Sizes {
    frontend_sizing().comparator().unwrap().sizes()
}

// The committed sizing's prediction comes back from its own groups at every corner
#[test]
fn the_committed_prediction_is_reproduced() {
    let design = design();
    let sizing = frontend_sizing();
    let comparator = sizing.comparator().unwrap();
    let needs = requirements(&design, 5.0, 1.3).unwrap();
    for (c, corner) in corners().iter().enumerate() {
        let fits = &pelgroms()[c];
        let mismatch = comparator::Mismatch {
            nfet: &fits.0,
            pfet: &fits.1,
        };
        let figures = evaluate(
            &design,
            corner,
            &full_tables()[c],
            &mismatch,
            &committed_sizes(),
            &needs,
        )
        .unwrap();
        let kept = &comparator.predicted[&corner.name];
        for (name, computed, written, tolerance) in [
            ("offset sigma", figures.sigma_v * 1e3, kept.offset_sigma_mv, 1e-4),
            ("kickback", figures.kick_v * 1e6, kept.kickback_uv, 1e-3),
            ("buffer load", figures.buffer_load_f * 1e15, kept.buffer_load_ff, 1e-3),
            (
                "buffer delay",
                figures.buffer_delay_s * 1e12,
                kept.buffer_delay_ps,
                1e-3,
            ),
        ] {
            assert!(
                (computed / written - 1.0).abs() < tolerance,
                "{} at {}: {} against {}",
                name,
                corner.name,
                computed,
                written
            );
        }
    }
}

#[test]
fn the_area_counts_every_device() {
    let design = design();
    let sizes = committed_sizes();
    let sd = design.layout.sd_length_um;
    let mut by_hand = 0.0;
    for (_, group, ..) in DEVICES {
        let size = sizes[group];
        by_hand += size.fingers as f64 * size.finger_w_um * (size.l_um + 2.0 * sd);
    }
    assert!((area_um2(&sizes, sd) - by_hand).abs() < 1e-9);
    assert!((frontend_sizing().comparator().unwrap().area_um2 / by_hand - 1.0).abs() < 1e-5);
    assert_eq!(fixed_sizes(&design).len(), 10);
}

// SIZING FILE
fn sizing_text() -> String {
    std::fs::read_to_string("tests/cases/sizing/frontend.toml").unwrap()
}

#[test]
fn the_sizing_file_refuses_a_broken_comparator() {
    let text = sizing_text();
    let start = text.find("[comparator.predicted.tt]").unwrap();
    let line = text[start..]
        .lines()
        .find(|l| l.starts_with("offset_sigma_mv"))
        .unwrap();
    let broken = text.replacen(line, "offset_sigma_mv = 7.0", 1);
    let error = Sizing::parse(Path::new("case.toml"), &broken).unwrap_err().0;
    assert!(error.contains("root sum of squares"), "{}", error);

    let broken = text.replacen("name = \"kick_cap\"", "name = \"cap\"", 1);
    let error = Sizing::parse(Path::new("case.toml"), &broken).unwrap_err().0;
    assert!(error.contains("groups are"), "{}", error);

    let broken = text.replacen("[comparator.predicted.ff_hot]", "[comparator.predicted.ff]", 1);
    let error = Sizing::parse(Path::new("case.toml"), &broken).unwrap_err().0;
    assert!(error.contains("predictions are for"), "{}", error);
}

// NETLIST
#[test]
fn the_netlist_has_every_device_with_its_diffusions() {
    let block = borlet::block::comparator(frontend_sizing().comparator().unwrap()).unwrap();
    let text = borlet::netlist::write_block(&block, "sky130A").unwrap();
    assert!(text.contains(&format!(".subckt comparator {}", COMPARATOR_PORTS.join(" "))));
    let sizes = committed_sizes();
    let instances: Vec<&str> = text.lines().filter(|l| l.starts_with('X')).collect();
    let expected: u32 = DEVICES.iter().map(|(_, group, ..)| sizes[*group].fingers).sum();
    assert_eq!(instances.len() as u32, expected);
    for line in instances {
        for key in [" ad=", " as=", " pd=", " ps="] {
            assert!(line.contains(key), "{}", line);
        }
        assert!(!line.contains(" m="), "{}", line);
    }
    assert_eq!(
        std::fs::read_to_string("views/netlist/comparator.spice").unwrap(),
        text,
        "views/netlist/comparator.spice is not the committed sizing's netlist"
    );
}

// POST
#[test]
fn the_post_divides_the_offset_by_the_predicted_sigma() {
    let sizing = frontend_sizing();
    let predicted = sizing.comparator().unwrap().predicted["ss_cold"].clone();
    let log = "offset_mv = -2.5\ndelay_ns = 20\nkickback_uv = 30\n";
    let ratios = comparator_offset_ratios(&sizing, "ss_cold", log).unwrap();
    assert_eq!(ratios[0].0, "offset_per_predicted_sigma");
    let centred = comparator_offset_ratios(&sizing, "ss_cold", &log.replace("-2.5", "0")).unwrap();
    assert_eq!(centred[0].1, 0.0);
    assert!((ratios[0].1 - (-2.5 / predicted.offset_sigma_mv)).abs() < 1e-12);
    assert!((ratios[1].1 - 20.0 / predicted.delay_ns).abs() < 1e-12);
    assert!((ratios[2].1 - 30.0 / predicted.kickback_uv).abs() < 1e-12);
    for broken in [
        "delay_ns = 20\nkickback_uv = 30\n",
        "offset_mv = abc\ndelay_ns = 20\nkickback_uv = 30\n",
        "offset_mv = 1\noffset_mv = 2\ndelay_ns = 20\nkickback_uv = 30\n",
        "offset_mv = 1\ndelay_ns = 0\nkickback_uv = 30\n",
        "offset_mv = 1\ndelay_ns = 20\nkickback_uv = 0\n",
        "offset_mv = 1.5 mV\ndelay_ns = 20\nkickback_uv = 30\n",
        "offset_mv = 1\ndelay_ns = 20 ns\nkickback_uv = 30\n",
    ] {
        assert!(
            comparator_offset_ratios(&sizing, "ss_cold", broken).is_err(),
            "{}",
            broken
        );
    }
    assert!(comparator_offset_ratios(&sizing, "nocorner", log).is_err());
    let mut unkicked = frontend_sizing();
    unkicked
        .comparator
        .as_mut()
        .unwrap()
        .predicted
        .get_mut("ss_cold")
        .unwrap()
        .kickback_uv = 0.0;
    assert!(comparator_offset_ratios(&unkicked, "ss_cold", log).is_err());
    let mut instant = frontend_sizing();
    instant
        .comparator
        .as_mut()
        .unwrap()
        .predicted
        .get_mut("ss_cold")
        .unwrap()
        .delay_ns = 0.0;
    assert!(comparator_offset_ratios(&instant, "ss_cold", log).is_err());
}

#[test]
fn a_size_of_no_fingers_cannot_be_netlisted() {
    let mut sizing = frontend_sizing();
    let comparator = sizing.comparator.as_mut().unwrap();
    comparator.group[0].fingers = 0;
    let block = borlet::block::comparator(comparator).unwrap();
    assert!(borlet::netlist::write_block(&block, "sky130A").is_err());
}

// HAND CALCULATION
// ngspice operating point of views/netlist/comparator.spice at tt, 27 C, 1.8 V, IBIAS 2 uA, both inputs at
// 0.8 V and CLK low, summed over the fingers of in_p and of load_n:
//   gm_in = 16.8653 uS, gds_in = 0.137238 uS, id = 0.87797 uA, gm_load = 7.1086 uS, gds_load = 0.00743 uS
// so A = 16.8653 / (7.1086 + 0.00743 + 0.137238) = 2.3252. The pairs' sigmas come from the Pelgrom fit of the
// committed tt tables: the input pair 3 fingers at 1.5 um, the loads 2 at 4 um, the latch pair 1 at 2 um. The
// latch pair's current-factor term is left out here, which lowers the sum by less than 0.3 %.
#[test]
fn the_offset_prediction_matches_a_hand_calculation_at_tt() {
    let (nfet, pfet) = &pelgroms()[0];
    assert_eq!(nfet.corner, "tt");
    let (gm_in, gds_in, id, gm_load, gds_load) = (16.8653e-6, 0.137238e-6, 0.87797e-6, 7.1086e-6, 0.00743e-6);
    let gain = gm_in / (gm_load + gds_load + gds_in);
    let beta = |fit: &Pelgrom, area: f64| fit.a_beta_pct_um() * 1e-2 / area.sqrt();
    let input = (nfet.a_vt_mv_um(1.5).unwrap() * 1e-3 / 4.5f64.sqrt()).hypot(beta(nfet, 4.5) * id / gm_in);
    let load =
        (pfet.a_vt_mv_um(4.0).unwrap() * 1e-3 / 8f64.sqrt()).hypot(beta(pfet, 8.0) * id / gm_load) * gm_load / gm_in;
    let latch = pfet.a_vt_mv_um(2.0).unwrap() * 1e-3 / 2f64.sqrt() / gain;
    let hand = (input * input + load * load + latch * latch).sqrt();

    let predicted = frontend_sizing().comparator().unwrap().predicted["tt"].clone();
    assert!(
        (predicted.preamp_gain / gain - 1.0).abs() < 0.01,
        "{} against {}",
        predicted.preamp_gain,
        gain
    );
    assert!((predicted.load_sigma_mv / (load * 1e3) - 1.0).abs() < 0.01);
    assert!(
        (predicted.offset_sigma_mv / (hand * 1e3) - 1.0).abs() < 0.01,
        "{} against {}",
        predicted.offset_sigma_mv,
        hand * 1e3
    );
}

// OUTPUT BUFFER
// tests/cases/comparator/buffer.sp drives OP of the committed sizing's inverters and NAND latch with a 1 ps
// edge at tt, reads the charge that OP takes over its swing as a capacitance, and times OPB from OP at half
// supply. borlet's figures must lie within 25 % of both, which a doubled load or a delay taken on the wrong
// device or edge would not.
#[test]
fn the_output_buffer_matches_a_simulation_at_tt() {
    let sizing = frontend_sizing();
    let block = borlet::block::comparator(sizing.comparator().unwrap()).unwrap();
    let stage = borlet::block::Block {
        name: "stage".to_string(),
        ports: ["VDD", "VSS", "OP", "ON", "CMP"]
            .iter()
            .map(|p| p.to_string())
            .collect(),
        devices: block
            .devices
            .iter()
            .filter(|d| {
                ["buffer_", "set_", "hold_"]
                    .iter()
                    .any(|prefix| d.name.starts_with(prefix))
            })
            .cloned()
            .collect(),
        sd_length_um: block.sd_length_um,
    };
    assert_eq!(stage.devices.len(), 12);
    let folder = common::scratch("comparator", "buffer");
    std::fs::write(
        folder.join("stage.spice"),
        borlet::netlist::write_block(&stage, "sky130A").unwrap(),
    )
    .unwrap();
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let library = Path::new(&pdk).join("sky130A/libs.tech/combined/sky130.lib.spice");
    assert!(library.is_file(), "{} not found", library.display());
    std::fs::write(
        folder.join("models.spice"),
        format!(".lib \"{}\" tt\n", library.display()),
    )
    .unwrap();
    std::fs::write(
        folder.join(".spiceinit"),
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n",
    )
    .unwrap();
    std::fs::copy("tests/cases/comparator/buffer.sp", folder.join("buffer.sp")).unwrap();
    let output = std::process::Command::new("ngspice")
        .args(["-b", "buffer.sp"])
        .current_dir(&folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice is needed here");
    let log = common::accepted(&output);

    let predicted = &sizing.comparator().unwrap().predicted["tt"];
    let load = borlet::agree::printed_value(&log, "buffer_load_ff").unwrap();
    let delay = borlet::agree::printed_value(&log, "buffer_delay_ps").unwrap();
    for (name, simulated, figure) in [
        ("load", load, predicted.buffer_load_ff),
        ("delay", delay, predicted.buffer_delay_ps),
    ] {
        let ratio = simulated / figure;
        assert!(
            (0.75..=1.25).contains(&ratio),
            "buffer {}: simulated {} against predicted {}",
            name,
            simulated,
            figure
        );
    }
}

// OP and ON must see the same gates whatever CMP holds, so no device that they drive touches the SR latch,
// and the devices on ON mirror those on OP
#[test]
fn op_and_on_drive_mirrored_gates_and_nothing_of_the_sr_latch() {
    let mirror = |net: &str| -> String {
        match net {
            "OP" => "ON",
            "ON" => "OP",
            "XP" => "XN",
            "XN" => "XP",
            "OPB" => "ONB",
            "ONB" => "OPB",
            other => other,
        }
        .to_string()
    };
    let latch = ["CMP", "QA", "QB", "QC"];
    let driven = |gate: &str| -> Vec<(String, String, String)> {
        let mut found: Vec<_> = DEVICES
            .iter()
            .filter(|device| device.3 == gate)
            .map(|device| (device.1.to_string(), device.2.to_string(), device.4.to_string()))
            .collect();
        found.sort();
        found
    };
    let on_op = driven("OP");
    assert!(on_op.iter().any(|(group, ..)| group == "buffer_n"));
    for (group, drain, source) in &on_op {
        assert!(
            !latch.contains(&drain.as_str()) && !latch.contains(&source.as_str()),
            "{}",
            group
        );
    }
    let mut mirrored: Vec<_> = on_op
        .iter()
        .map(|(group, drain, source)| (group.clone(), mirror(drain), mirror(source)))
        .collect();
    mirrored.sort();
    assert_eq!(mirrored, driven("ON"));
}

// THE OTA'S LOAD
// The OTA takes the greatest predicted input capacitance over the corners, whichever corner holds it
fn with_inputs(first: f64, second: f64) -> borlet::comparator::ComparatorSizing {
    let mut comparator = frontend_sizing().comparator().unwrap().clone();
    let corners: Vec<String> = comparator.predicted.keys().cloned().collect();
    for (index, corner) in corners.iter().enumerate() {
        let value = match index {
            0 => first,
            1 => second,
            _ => 1.0,
        };
        comparator.predicted.get_mut(corner).unwrap().input_ff = value;
    }
    comparator
}

#[test]
fn the_ota_load_takes_the_greatest_input_in_either_order() {
    for (first, second) in [(15.0, 17.0), (17.0, 15.0)] {
        let load = with_inputs(first, second).input_load_f().unwrap();
        assert!(
            (load - 17.0e-15).abs() < 1e-20,
            "{} and {} gave {}",
            first,
            second,
            load
        );
    }
}

#[test]
fn the_ota_load_is_refused_without_a_predicted_input() {
    let mut comparator = frontend_sizing().comparator().unwrap().clone();
    comparator.predicted.clear();
    let error = comparator.input_load_f().unwrap_err();
    assert!(error.0.contains("no predicted input capacitance"), "{}", error.0);
}

#[test]
fn the_ota_load_is_refused_with_a_garbled_input() {
    for garbled in [f64::NAN, 0.0, -16.0] {
        let error = with_inputs(garbled, 17.0).input_load_f().unwrap_err();
        assert!(error.0.contains("not a positive number"), "{}", error.0);
    }
}
