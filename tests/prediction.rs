mod common;
use std::f64::consts::PI;

// Each test compares one predicted figure at tt with a hand calculation from an ngspice run, in a band that
// catches a factor of 2. A comparison that misses its band is a listed miss: it stays here, prints the miss,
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
