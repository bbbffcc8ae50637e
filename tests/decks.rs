mod common;

use std::f64::consts::LN_2;
use std::fs;
use std::process::Command;

const CASES: &str = "tests/cases/decks";
const OTA_FIGURES: [&str; 5] = ["gain_db", "gain_vv", "gbw_hz", "pm_deg", "gain_min_swing_db"];
const COMPARATOR_FIGURES: [&str; 7] = [
    "offset_mv",
    "hysteresis_mv",
    "delay_ns",
    "delay_small_ns",
    "kickback_uv",
    "trip_up_mv",
    "trip_down_mv",
];

// DECK RUNS
/// What one run of a bench printed, standard output ahead of standard error.
struct Run {
    success: bool,
    log: String,
}

/// A bench as signoff writes it, with the case bias inlined by body.awk, VDD at 1.8 V and
/// one section of a case library in place of the netlist, run by ngspice in a folder of its own.
fn run(bench: &str, library: &str, section: &str) -> Run {
    let root = std::env::current_dir().unwrap();
    let cases = root.join(CASES);
    let body = Command::new("awk")
        .args(["-f", "benches/crossing/body.awk"])
        .arg("-v")
        .arg(format!("root={}", root.display()))
        .arg("-v")
        .arg(format!("bias={}", cases.join("bias.spice").display()))
        .arg(format!("benches/{bench}.sp"))
        .output()
        .expect("awk must be on the path");
    let body = common::accepted(&body);

    let folder = common::scratch("decks", &format!("{bench}-{section}"));
    let deck = format!(
        "{bench} on {section}\n.param vdd=1.8\n.lib \"{}\" {section}\n{body}",
        cases.join(library).display()
    );
    fs::write(folder.join("deck.sp"), deck).unwrap();
    fs::write(
        folder.join(".spiceinit"),
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n",
    )
    .unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice is needed here");
    let log = common::stdout(&output) + &String::from_utf8_lossy(&output.stderr);
    fs::write(folder.join("ngspice.log"), &log).unwrap();
    Run {
        success: output.status.success(),
        log,
    }
}

// LOG FIGURES
/// Each of `names`, printed exactly once as "name = number" in a log with no error line.
fn figures(log: &str, names: &[&str]) -> Result<Vec<f64>, String> {
    if let Some(line) = log
        .lines()
        .find(|line| line.trim_start().to_lowercase().starts_with("error"))
    {
        return Err(format!("the log reports an error: {line}"));
    }
    names
        .iter()
        .map(|name| {
            let prefix = format!("{name} = ");
            let mut printed = log.lines().filter_map(|line| line.strip_prefix(&prefix));
            let text = printed.next().ok_or(format!("no {name}"))?;
            if printed.next().is_some() {
                return Err(format!("{name} is printed twice"));
            }
            match text.parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => Err(format!("{name} is '{text}', not a finite number")),
            }
        })
        .collect()
}

/// The figures of a run that must succeed.
fn measured(run: &Run, names: &[&str]) -> Vec<f64> {
    assert!(run.success, "ngspice failed:\n{}", run.log);
    figures(&run.log, names).unwrap_or_else(|error| panic!("{error}\n{}", run.log))
}

fn near(name: &str, value: f64, expected: f64, tolerance: f64) {
    assert!(
        (value - expected).abs() <= tolerance,
        "{name} = {value}, expected {expected} within {tolerance}"
    );
}

/// The bench printed `line` and none of `absent`.
fn refused(run: &Run, line: &str, absent: &[&str]) {
    assert!(
        run.log.lines().any(|printed| printed == line),
        "no '{line}' in\n{}",
        run.log
    );
    for name in absent {
        let prefix = format!("{name} = ");
        assert!(
            !run.log.lines().any(|printed| printed.starts_with(&prefix)),
            "{name} is printed in\n{}",
            run.log
        );
    }
}

#[test]
fn a_missing_doubled_or_garbled_figure_is_not_read() {
    let log = "gain_db = 80\ngain_vv = 10000\ngbw_hz = 1.29948E+07\npm_deg = 60.0005\ngain_min_swing_db = 80\n";
    assert_eq!(
        figures(log, &OTA_FIGURES).unwrap(),
        vec![80.0, 10000.0, 1.29948e7, 60.0005, 80.0]
    );
    let cases = [
        (log.replace("gbw_hz = 1.29948E+07\n", ""), "no gbw_hz"),
        (String::new(), "no gain_db"),
        (log.to_string() + "pm_deg = 61\n", "pm_deg is printed twice"),
        (log.replace("60.0005", "6O.0005"), "not a finite number"),
        (log.replace("60.0005", "nan"), "not a finite number"),
        (log.replace("pm_deg = ", "pm_deg="), "no pm_deg"),
        (
            "Error: ota_ac: |v(out)/v(inp)| does not cross 1 between 1 Hz and 1 GHz\n".to_string() + log,
            "reports an error",
        ),
    ];
    for (text, says) in cases {
        let error = figures(&text, &OTA_FIGURES).unwrap_err();
        assert!(error.contains(says), "{error}");
    }
}

// OTA AC
/// A gain over two real poles, in V/V and Hz.
struct TwoPole {
    gain: f64,
    pole1: f64,
    pole2: f64,
}

impl TwoPole {
    fn magnitude(&self, frequency: f64) -> f64 {
        self.gain.abs() / ((1.0 + (frequency / self.pole1).powi(2)) * (1.0 + (frequency / self.pole2).powi(2))).sqrt()
    }

    /// The root in f^2 of (1 + f^2 / p1^2) (1 + f^2 / p2^2) = gain^2, in the form that keeps
    /// its precision when p2 is far above p1.
    fn unity(&self) -> f64 {
        let quadratic = 1.0 / (self.pole1 * self.pole2).powi(2);
        let linear = 1.0 / self.pole1.powi(2) + 1.0 / self.pole2.powi(2);
        let constant = 1.0 - self.gain.powi(2);
        (-2.0 * constant / (linear + (linear.powi(2) - 4.0 * quadratic * constant).sqrt())).sqrt()
    }

    fn margin_deg(&self) -> f64 {
        let unity = self.unity();
        180.0 - ((unity / self.pole1).atan() + (unity / self.pole2).atan()).to_degrees()
    }
}

/// The model of two_pole, with 1e4 V/V and unit gain at 13 MHz.
fn two_pole() -> TwoPole {
    TwoPole {
        gain: 1e4,
        pole1: 13e6 / (0.75e8f64 - 1.0).sqrt(),
        pole2: 13e6 * 3f64.sqrt(),
    }
}

fn db(ratio: f64) -> f64 {
    20.0 * ratio.log10()
}

/// The bench's figures of a model at 1 Hz and at unit gain. The bench interpolates the
/// crossing between points 1/20 decade apart, and for these models that leaves it within
/// 0.2 % of the closed form in frequency and 0.03 degrees in phase.
fn holds_two_pole(figures: &[f64], model: &TwoPole) {
    let gain = model.magnitude(1.0);
    near("gain_db", figures[0], db(gain), 1e-3);
    near("gain_vv", figures[1], gain, 1e-4 * gain);
    near("gbw_hz", figures[2], model.unity(), 5e-3 * model.unity());
    near("pm_deg", figures[3], model.margin_deg(), 0.1);
}

#[test]
fn ota_figures_match_a_two_pole_model() {
    let model = two_pole();
    assert!((model.unity() / 13e6 - 1.0).abs() < 1e-12);
    let figures = measured(&run("ota_ac", "ota.lib", "two_pole"), &OTA_FIGURES);
    holds_two_pole(&figures, &model);
    near("gain_min_swing_db", figures[4], db(model.magnitude(1.0)), 1e-3);
}

// The loop leaves OUT short of its share by 1 / (1 + gain) of the shift, which lifts the
// least gain by 0.003 dB.
#[test]
fn the_least_swing_gain_is_found_at_either_end() {
    let model = two_pole();
    let least = db(5000.0 * model.magnitude(1.0) / model.gain);
    for section in ["low_end_weaker", "high_end_weaker"] {
        let figures = measured(&run("ota_ac", "ota.lib", section), &OTA_FIGURES);
        holds_two_pole(&figures, &model);
        near("gain_min_swing_db", figures[4], least, 0.01);
    }
}

#[test]
fn a_crossing_just_inside_the_sweep_is_measured() {
    let top = TwoPole {
        gain: 1e4,
        pole1: 0.9e9 / (1e8 / (1.0 + (0.9e9f64 / 1e12).powi(2)) - 1.0).sqrt(),
        pole2: 1e12,
    };
    let bottom = TwoPole {
        gain: 1.1,
        pole1: 1e3,
        pole2: 1e12,
    };
    for (section, model) in [("crossing_under_1ghz", top), ("gain_over_one", bottom)] {
        let figures = measured(&run("ota_ac", "ota.lib", section), &OTA_FIGURES);
        holds_two_pole(&figures, &model);
        near("gain_min_swing_db", figures[4], db(model.magnitude(1.0)), 1e-3);
    }
}

#[test]
fn a_gain_that_does_not_cross_unity_in_the_sweep_is_refused() {
    for section in ["crossing_over_1ghz", "gain_under_one"] {
        refused(
            &run("ota_ac", "ota.lib", section),
            "Error: ota_ac: |v(out)/v(inp)| does not cross 1 between 1 Hz and 1 GHz",
            &["gain_db", "gain_vv", "gbw_hz", "pm_deg"],
        );
    }
}

#[test]
fn a_phase_just_inside_6_degrees_at_1_hz_is_accepted() {
    let model = TwoPole {
        gain: 1e4,
        pole1: 1.0 / 5.5f64.to_radians().tan(),
        pole2: 1e12,
    };
    let figures = measured(&run("ota_ac", "ota.lib", "phase_under_limit"), &OTA_FIGURES);
    holds_two_pole(&figures, &model);
    near("gain_min_swing_db", figures[4], db(model.magnitude(1.0)), 1e-3);
}

#[test]
fn a_phase_past_6_degrees_at_1_hz_is_refused() {
    for (section, phase) in [("phase_over_limit", "-6.49991"), ("inverted", "179.943")] {
        let run = run("ota_ac", "ota.lib", section);
        for share in ["-1", "-0.5", "0", "0.5", "1"] {
            let line = format!(
                "Error: ota_ac: at share {share} of the swing the phase at the lowest frequency is {phase} degrees, \
                 not near 0: a pole lies near it or OUT falls with INP"
            );
            refused(&run, &line, &[]);
        }
    }
}

// COMPARATOR OFFSET
const GAIN: f64 = 10.0;
const TAU_NS: f64 = 2.0;
const EDGE_NS: f64 = 1.0;
const STATE_NS: f64 = 0.02;
const RINT: f64 = 100e3;
const CINT: f64 = 40e-15;

/// A section of the comparator model: trip points in mV, thresholds in V, kicks in C.
struct Clocked {
    trip_up_mv: f64,
    trip_down_mv: f64,
    threshold_up: f64,
    threshold_down: f64,
    kick_rise: f64,
    kick_fall: f64,
}

/// From CLK to CMP at half supply, for an overdrive in V.
fn delay_ns(threshold: f64, overdrive: f64) -> f64 {
    EDGE_NS / 4.0 + TAU_NS * (threshold / (GAIN * overdrive)).ln() + STATE_NS * LN_2
}

/// The peak at INP of a charge that enters over half the clock edge.
fn kick_uv(charge: f64) -> f64 {
    let time = EDGE_NS * 1e-9 / 2.0;
    1e6 * charge / time * RINT * (1.0 - (-time / (RINT * CINT)).exp())
}

/// The bench's delays come out about 0.5 % short under its time step control, and within
/// 0.05 % of the closed form in a run with trtol=0.1.
fn holds_clocked(section: &str, model: &Clocked) {
    let figures = measured(
        &run("comparator_offset", "comparator.lib", section),
        &COMPARATOR_FIGURES,
    );
    let slower = model.threshold_up.max(model.threshold_down);
    let expected = [
        (model.trip_up_mv + model.trip_down_mv) / 2.0,
        (model.trip_up_mv - model.trip_down_mv).abs(),
        delay_ns(slower, 1e-3),
        delay_ns(slower, 0.1e-3),
        kick_uv(model.kick_rise.max(model.kick_fall)),
        model.trip_up_mv,
        model.trip_down_mv,
    ];
    let tolerances = [
        1e-3,
        1e-3,
        0.01 * expected[2],
        0.01 * expected[3],
        5e-3 * expected[4],
        1e-3,
        1e-3,
    ];
    for (number, name) in COMPARATOR_FIGURES.iter().enumerate() {
        near(name, figures[number], expected[number], tolerances[number]);
    }
}

#[test]
fn a_positive_offset_with_a_slower_rise_and_a_harder_rising_kick_is_measured() {
    holds_clocked(
        "offset_up",
        &Clocked {
            trip_up_mv: 3.600158691406,
            trip_down_mv: 2.799987792969,
            threshold_up: 0.2,
            threshold_down: 0.1,
            kick_rise: 2e-18,
            kick_fall: 1e-18,
        },
    );
}

#[test]
fn a_negative_offset_with_a_slower_fall_and_a_harder_falling_kick_is_measured() {
    holds_clocked(
        "offset_down",
        &Clocked {
            trip_up_mv: -2.099914550781,
            trip_down_mv: -1.499938964844,
            threshold_up: 0.1,
            threshold_down: 0.2,
            kick_rise: 1e-18,
            kick_fall: 2e-18,
        },
    );
}

fn refused_comparator(section: &str, line: &str) {
    refused(
        &run("comparator_offset", "comparator.lib", section),
        &format!("Error: comparator_offset: {line}"),
        &COMPARATOR_FIGURES,
    );
}

#[test]
fn a_comparator_that_decides_1_everywhere_is_refused_at_its_first_evaluation() {
    refused_comparator(
        "always_one",
        "trip_up: at -40 mV the first evaluation did not leave CMP at 0 (CMP between 1.8 and 1.8 V)",
    );
}

#[test]
fn a_trip_point_outside_the_bracket_is_refused() {
    for (section, search, decision) in [
        ("under_bracket", "trip_up", "1"),
        ("over_bracket", "trip_up", "0"),
        ("trip_down_over_bracket", "trip_down", "0"),
    ] {
        refused_comparator(
            section,
            &format!(
                "{search}: both ends of the +-40 mV bracket decide {decision}, so the trip point is not inside it"
            ),
        );
    }
}

#[test]
fn a_comparator_that_falls_as_the_input_rises_is_refused() {
    refused_comparator(
        "folded",
        "trip_up: the low end of the +-40 mV bracket decides 1 and the high end 0, so CMP falls as the input rises",
    );
}

#[test]
fn a_decision_that_does_not_follow_the_overdrive_is_refused() {
    refused_comparator(
        "notched",
        "trip_up: at 4.60016 mV, beyond the trip point, CMP did not change",
    );
}

#[test]
fn a_level_between_high_and_low_is_refused() {
    refused_comparator(
        "unresolved",
        "trip_up: at 3.75 mV CMP is neither high nor low at the end of the evaluation (between 1.03486 and 1.03486 V)",
    );
}

#[test]
fn a_decision_before_the_clock_edge_has_no_delay() {
    refused_comparator(
        "unclocked",
        "trip_up: at 4.60016 mV the decision delay was not measured",
    );
}

#[test]
fn a_transient_that_stops_short_is_refused() {
    refused_comparator(
        "diverging",
        "trip_up: the transient stopped at 1E-07 s, short of 3.1E-07 s",
    );
}
