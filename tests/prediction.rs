mod common;
use std::f64::consts::PI;

// Each test compares one predicted figure at tt with an ngspice run or a hand calculation from one, in a band
// that catches a factor of 2. A comparison that misses its band is a listed miss: it stays here, prints the miss,
// and passes only while signoff/pending holds the row that names it.
const PENDING: &str = "signoff/pending";

fn within_or_listed(ratio: f64, band: std::ops::Range<f64>, row: &str, what: &str) {
    if band.contains(&ratio) {
        return;
    }
    let pending = std::fs::read_to_string(PENDING).unwrap();
    let listed = pending.lines().any(|line| line.split_whitespace().next() == Some(row));
    assert!(
        listed,
        "{} misses its band {:?} and {} has no row {}",
        what, band, PENDING, row
    );
    println!("listed miss {}: {}, outside {:?}", row, what, band);
}

// DEVICE FIGURES
// From tests/cases/prediction/ota_op.sp: the ngspice operating point of views/netlist/ota.spice at tt (kit
// models, 27 C, 1.8 V) with OUT held at VCM, one finger of each device on the output branch. The sizing in
// tests/cases/sizing/frontend.toml is the one that netlist was written from.
const INPUT_GM: f64 = 1.788635e-6;
const INPUT_GDS: f64 = 1.393910e-8;
const SOURCE_GDS: f64 = 2.761266e-8;
const PCASCODE_GM: f64 = 1.958713e-6;
const PCASCODE_GMB: f64 = 4.464809e-7;
const PCASCODE_GDS: f64 = 2.157302e-9;
const NCASCODE_GM: f64 = 1.795540e-6;
const NCASCODE_GMB: f64 = 3.880773e-7;
const NCASCODE_GDS: f64 = 1.306268e-8;
const MIRROR_GDS: f64 = 1.136971e-7;

// The drain overlap of one finger on OUT, ngspice's cgdo less its cgd, in fF
const PCASCODE_OVERLAP_FF: f64 = 0.073795 + 0.00160739;
const NCASCODE_OVERLAP_FF: f64 = 0.2463135 + 0.00570324;

// The tail node, and the current from VDD less the deck's 2 uA IBIAS source
const TAIL_V: f64 = 0.2240298;
const SUPPLY_A: f64 = 11.9156e-6 - 2.0e-6;

fn fingers(name: &str) -> f64 {
    let sizing = common::frontend_sizing();
    sizing.ota.unwrap().group(name).unwrap().fingers as f64
}

#[test]
fn gain_at_tt_agrees_with_a_hand_calculation_from_gm_and_gds() {
    let gm = INPUT_GM * fingers("input");
    let below = 1.0 / (SOURCE_GDS * fingers("source") + INPUT_GDS * fingers("input"));
    let ro = 1.0 / (PCASCODE_GDS * fingers("pcascode"));
    let up = ro + below + (PCASCODE_GM + PCASCODE_GMB) * fingers("pcascode") * ro * below;
    let mirror = 1.0 / (MIRROR_GDS * fingers("mirror"));
    let ro = 1.0 / (NCASCODE_GDS * fingers("ncascode"));
    let down = ro + mirror + (NCASCODE_GM + NCASCODE_GMB) * fingers("ncascode") * ro * mirror;
    let hand = gm * up * down / (up + down);

    // 21.46 uS into 2.30 GOhm in parallel with 0.75 GOhm
    assert!((hand - 12084.0).abs() < 20.0, "{}", hand);
    let predicted = common::frontend_sizing().ota.unwrap().predicted["tt"].gain_vv;
    within_or_listed(
        predicted / hand,
        0.9..1.1,
        "borlet:check:ota_gain_model",
        &format!(
            "gain predicted {} V/V against {:.0} from the operating point",
            predicted, hand
        ),
    );
}

#[test]
fn gain_bandwidth_at_tt_agrees_with_gm_over_two_pi_cl() {
    let sizing = common::frontend_sizing();
    let ota = sizing.ota.as_ref().unwrap();

    // The front end's load, and the drains on OUT: one pcascode and one ncascode finger each, their junction
    // from the design input and their overlap from the operating point
    let design = common::design();
    let junction_p = design.layout.junction_ff_pfet;
    let junction_n = design.layout.junction_ff_nfet;
    let drains_ff = fingers("pcascode") * (junction_p + PCASCODE_OVERLAP_FF)
        + fingers("ncascode") * (junction_n + NCASCODE_OVERLAP_FF);
    let load = (ota.load_ff + drains_ff) * 1e-15;
    let hand = INPUT_GM * fingers("input") / (2.0 * PI * load);
    assert!((hand - 11.82e6).abs() < 0.05e6, "{}", hand);
    let ratio = ota.predicted["tt"].gbw_hz / hand;
    assert!(
        (0.9..1.1).contains(&ratio),
        "predicted {} against {}",
        ota.predicted["tt"].gbw_hz,
        hand
    );
}

#[test]
fn tail_voltage_and_supply_at_tt_agree_with_the_operating_point() {
    let predicted = &common::frontend_sizing().ota.unwrap().predicted["tt"];
    assert!(
        (predicted.tail_v / TAIL_V - 1.0).abs() < 0.05,
        "{} against {}",
        predicted.tail_v,
        TAIL_V
    );
    let supply = predicted.supply_ua * 1e-6;
    assert!(
        (supply / SUPPLY_A - 1.0).abs() < 0.05,
        "{} against {}",
        supply,
        SUPPLY_A
    );
    let gm = predicted.gm_in_us * 1e-6;
    let simulated = INPUT_GM * fingers("input");
    assert!((gm / simulated - 1.0).abs() < 0.05, "{} against {}", gm, simulated);
}

// From ota_ac at tt in `signoff run signoff/frontend.toml` on this sizing, the least gain over VCM +- 0.29 V
const SWING_GAIN_DB: f64 = 80.2057;

#[test]
fn least_gain_over_the_swing_at_tt_agrees_with_ota_ac() {
    let predicted = common::frontend_sizing().ota.unwrap().predicted["tt"].gain_swing_db;
    let off = predicted - SWING_GAIN_DB;
    within_or_listed(
        off.abs(),
        0.0..1.0,
        "borlet:check:ota_gain_model",
        &format!(
            "least swing gain predicted {} dB against {} dB simulated",
            predicted, SWING_GAIN_DB
        ),
    );
}

#[test]
fn settling_at_tt_agrees_with_a_hand_calculation() {
    let sizing = common::frontend_sizing();
    let ota = sizing.ota.as_ref().unwrap();

    // CF of 13.32 pF (74 units of 180 fF) against the summing node's 474.12 fF: the inverse law's 274.12 fF
    // at kx = 0.52 and 200 fF of wiring
    let cf = 13.32e-12;
    assert!((ota.cf_pf * 1e-12 - cf).abs() < 1e-15, "{}", ota.cf_pf);
    let summing = 474.12e-15;
    let beta = cf / (cf + summing);
    let series = cf * summing / (cf + summing);
    let load = ota.predicted["tt"].c_out_ff * 1e-15;
    let ota_tau = (load + series) / (beta * INPUT_GM * fingers("input"));
    // S3 to SUM settles in 11.48 ns to 1e-4 at tt, from the switch sizing
    let s3_tau = 11.4773e-9 / 1e4f64.ln();
    let hand = 1e4f64.ln() * (ota_tau + s3_tau);
    assert!((hand - 343.4e-9).abs() < 1e-9, "{}", hand);
    let predicted = ota.predicted["tt"].settle_ns * 1e-9;
    assert!((predicted / hand - 1.0).abs() < 0.05, "{} against {}", predicted, hand);
}

// From tests/cases/prediction/ota_settle.sp: a transient of views/netlist/ota.spice at tt (kit models, 27 C,
// 1.8 V, IBIAS 2 uA, INP at VCM) closed as the integrator with ideal capacitors. CF is fed back from OUT to the
// summing node, the sensor pair of the largest difference reaches it through S3's tt resistance, and the load
// is on OUT. The pair's driven plates move by VR in opposite directions, and the time runs from that edge until
// OUT stays within the residue of its final step.
const SETTLE_S: f64 = 388.188e-9;
const SETTLE_STEP_V: f64 = -1.07001e-3;
const SETTLE_DECK: &str = "tests/cases/prediction/ota_settle.sp";

// A missing, repeated or garbled parameter fails
fn deck_param(deck: &str, name: &str) -> f64 {
    let values: Vec<&str> = deck
        .lines()
        .filter(|line| line.to_lowercase().starts_with(".param "))
        .flat_map(|line| line.split_whitespace().skip(1))
        .filter_map(|token| token.split_once('='))
        .filter(|(key, _)| *key == name)
        .map(|(_, value)| value)
        .collect();
    assert_eq!(values.len(), 1, "the deck sets {} {} times", name, values.len());
    values[0]
        .parse()
        .unwrap_or_else(|_| panic!("the deck sets {} to '{}', not a number", name, values[0]))
}

fn close(value: f64, expected: f64) -> bool {
    (value / expected - 1.0).abs() < 1e-5
}

#[test]
fn settling_deck_holds_the_sizing_and_the_design_input() {
    let deck = std::fs::read_to_string(SETTLE_DECK).unwrap();
    let sizing = common::frontend_sizing();
    let design = common::design();
    let s3 = sizing.switches.throw.iter().find(|t| t.name == "s3_sum").unwrap();
    let c0 = design.conditions.c0_ff * 1e-15;
    let kx = design.conditions.kx_max;
    for (name, expected) in [
        ("cf", sizing.ota.as_ref().unwrap().cf_pf * 1e-12),
        ("c1", c0 / (1.0 - kx)),
        ("c2", c0 / (1.0 + kx)),
        ("wiring", design.switches.summing_node_ff * 1e-15),
        ("s3_ohm", s3.ron_ohm["tt"]),
        ("residue", sizing.switches.settle_error),
    ] {
        let value = deck_param(&deck, name);
        assert!(
            close(value, expected),
            "{} = {} in the deck against {}",
            name,
            value,
            expected
        );
    }
}

#[test]
#[should_panic(expected = "sets s3_ohm 0 times")]
fn a_missing_deck_parameter_fails() {
    deck_param(".param cf=13.32e-12\n", "s3_ohm");
}

#[test]
#[should_panic(expected = "sets cf 2 times")]
fn a_repeated_deck_parameter_fails() {
    deck_param(".param cf=13.32e-12\n.param vdd=1.8 cf=1e-12\n", "cf");
}

#[test]
#[should_panic(expected = "not a number")]
fn a_garbled_deck_parameter_fails() {
    deck_param(".param cf=13.32p\n", "cf");
}

#[test]
fn settling_at_tt_agrees_with_a_transient() {
    let sizing = common::frontend_sizing();
    let ota = sizing.ota.as_ref().unwrap();

    // The step is the charge of one transfer over CF, small enough that the OTA does not slew
    let design = common::design();
    let c0 = design.conditions.c0_ff * 1e-15;
    let kx = design.conditions.kx_max;
    let charge = design.conditions.vr_v * (c0 / (1.0 - kx) - c0 / (1.0 + kx));
    let step = -charge / (ota.cf_pf * 1e-12);
    assert!(
        (SETTLE_STEP_V / step - 1.0).abs() < 0.01,
        "{} against {}",
        SETTLE_STEP_V,
        step
    );

    // The charge first lifts OUT by 17.6 mV through CF before the OTA pulls it back, which the model's start
    // at one step leaves out, while OUT then closes on its final value faster than the model's time constant.
    // S3 takes 11.5 ns of the prediction, and a run with S3 shorted settled 3.8 ns sooner.
    let predicted = ota.predicted["tt"].settle_ns * 1e-9;
    let ratio = predicted / SETTLE_S;
    assert!(
        (0.8..1.25).contains(&ratio),
        "settling predicted {} against {} in the transient",
        predicted,
        SETTLE_S
    );
}

// From tests/cases/prediction/comparator_reset.sp: a transient of views/netlist/comparator.spice at tt (kit
// models, 27 C, 1.8 V, IBIAS 2 uA) with both inputs at VCM and the clock held low, read at 1 us once the NAND
// latch has settled with CMP low. PN and PP read the same.
const COMPARATOR_TAIL_V: f64 = 0.15913;
const COMPARATOR_PREAMP_OUT_V: f64 = 0.617976;
const COMPARATOR_SUPPLY_A: f64 = 3.7566e-6;

// The deck's IBIAS source feeds the bias diode from VDD
const COMPARATOR_IBIAS_A: f64 = 2.0e-6;

#[test]
fn comparator_preamplifier_at_tt_agrees_with_the_reset_state() {
    let sizing = common::frontend_sizing();
    let predicted = &sizing.comparator().unwrap().predicted["tt"];
    let ratio = predicted.tail_v / COMPARATOR_TAIL_V;
    assert!(
        (0.8..1.25).contains(&ratio),
        "tail predicted {} V against {} V",
        predicted.tail_v,
        COMPARATOR_TAIL_V
    );

    // A ratio says little of a node one gate-source voltage below VDD, so it is held within 50 mV
    let off = predicted.preamp_out_v - COMPARATOR_PREAMP_OUT_V;
    assert!(
        off.abs() < 0.05,
        "preamplifier output predicted {} V against {} V",
        predicted.preamp_out_v,
        COMPARATOR_PREAMP_OUT_V
    );
}

#[test]
fn comparator_supply_at_tt_agrees_with_the_reset_state() {
    let sizing = common::frontend_sizing();
    let predicted = &sizing.comparator().unwrap().predicted["tt"];
    let supply = predicted.supply_ua * 1e-6;
    let ratio = supply / COMPARATOR_SUPPLY_A;
    assert!(
        (0.8..1.25).contains(&ratio),
        "supply predicted {} against {}",
        supply,
        COMPARATOR_SUPPLY_A
    );

    // IBIAS is more than half of the whole, so the tail's own share is held as well
    let ibias = common::design().conditions.ibias_ua * 1e-6;
    let tail = (supply - ibias) / (COMPARATOR_SUPPLY_A - COMPARATOR_IBIAS_A);
    assert!(
        (0.8..1.25).contains(&tail),
        "tail current predicted {} against {}",
        supply - ibias,
        COMPARATOR_SUPPLY_A - COMPARATOR_IBIAS_A
    );
}

// From tests/cases/prediction/comparator_clocked.sp: the same netlist and conditions with INP 1 mV above VCM and
// the clock of the comparator_offset bench, the latch tail node LT at the end of the second reset half, which
// ends at the level of the first, and the current of the latch pair there
const COMPARATOR_LATCH_TAIL_V: f64 = 1.38023;
const COMPARATOR_LATCH_LEAK_A: f64 = 5.05801e-10;

#[test]
fn comparator_latch_reset_level_at_tt_agrees_with_a_clocked_transient() {
    let sizing = common::frontend_sizing();
    let predicted = sizing.comparator().unwrap().predicted["tt"].latch_reset_v;
    let leak = common::design().comparator.reset_leak_na * 1e-9;
    within_or_listed(
        predicted - COMPARATOR_LATCH_TAIL_V,
        -0.05..0.05,
        "borlet:check:comparator_latch_reset_model",
        &format!(
            "latch tail in reset predicted {} V at a pair leak of {:.2} nA against {} V at {:.2} nA at the end of \
             the reset half",
            predicted,
            leak * 1e9,
            COMPARATOR_LATCH_TAIL_V,
            COMPARATOR_LATCH_LEAK_A * 1e9
        ),
    );
}

// From tests/cases/prediction/comparator_input.sp: the AC current into INP at 1 MHz over 2 pi f, at tt
// with both inputs at VCM and the clock low
const COMPARATOR_INPUT_F: f64 = 1.610016e-14;

#[test]
fn comparator_input_at_tt_agrees_with_an_ac_run() {
    let sizing = common::frontend_sizing();
    let predicted = sizing.comparator().unwrap().predicted["tt"].input_ff * 1e-15;
    let ratio = predicted / COMPARATOR_INPUT_F;
    assert!(
        (0.8..1.25).contains(&ratio),
        "predicted {} against {}",
        predicted,
        COMPARATOR_INPUT_F
    );
}
