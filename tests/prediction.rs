mod common;
use std::f64::consts::PI;

// DEVICE FIGURES
// From the ngspice operating point of views/netlist/ota.spice at tt (kit models, 27 C, 1.8 V), with OUT held at
// VCM by the bench's loop, one finger of each device. The sizing in tests/cases/sizing/frontend.toml is the one
// that netlist was written from.
const INPUT_GM: f64 = 1.803419e-6;
const INPUT_GDS: f64 = 1.237998e-8;
const SOURCE_GDS: f64 = 1.974294e-7;
const PCASCODE_GM: f64 = 2.973678e-6;
const PCASCODE_GMB: f64 = 6.667473e-7;
const PCASCODE_GDS: f64 = 3.560241e-9;
const NCASCODE_GM: f64 = 3.765265e-6;
const NCASCODE_GMB: f64 = 8.199749e-7;
const NCASCODE_GDS: f64 = 1.738845e-8;
const MIRROR_GDS: f64 = 6.178956e-8;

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

    // 21.6 uS into 1.45 GOhm in parallel with 0.73 GOhm
    assert!((hand - 10496.0).abs() < 20.0, "{}", hand);
    let predicted = common::frontend_sizing().ota.unwrap().predicted["tt"].gain_vv;
    let ratio = predicted / hand;
    assert!((0.9..1.1).contains(&ratio), "predicted {} against {}", predicted, hand);
}

#[test]
fn gain_bandwidth_at_tt_agrees_with_gm_over_two_pi_cl() {
    let sizing = common::frontend_sizing();
    let ota = sizing.ota.as_ref().unwrap();

    // The front end's load, and the drains on OUT: one pcascode and one ncascode, junction and overlap per finger
    let drains_ff = fingers("pcascode") * (0.75 + 0.052) + fingers("ncascode") * (0.9 + 0.245);
    let load = (ota.load_ff + drains_ff) * 1e-15;
    let hand = INPUT_GM * fingers("input") / (2.0 * PI * load);
    assert!((hand - 14.30e6).abs() < 0.05e6, "{}", hand);
    let ratio = ota.predicted["tt"].gbw_hz / hand;
    assert!(
        (0.9..1.1).contains(&ratio),
        "predicted {} against {}",
        ota.predicted["tt"].gbw_hz,
        hand
    );
}

// From the same operating point: the tail node, and the current from VDD less the bench's 2 uA IBIAS source
const TAIL_V: f64 = 0.2240023;
const SUPPLY_A: f64 = 11.5641e-6 - 2.0e-6;

// From ota_ac at tt in `signoff run signoff/frontend.toml`, the least gain over VCM +- 0.35 V
const SWING_GAIN_DB: f64 = 77.9343;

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

#[test]
fn least_gain_over_the_swing_at_tt_agrees_with_ota_ac() {
    let predicted = common::frontend_sizing().ota.unwrap().predicted["tt"].gain_swing_db;
    assert!(
        (predicted - SWING_GAIN_DB).abs() < 1.0,
        "{} against {}",
        predicted,
        SWING_GAIN_DB
    );
}

#[test]
fn settling_at_tt_agrees_with_a_hand_calculation() {
    let sizing = common::frontend_sizing();
    let ota = sizing.ota.as_ref().unwrap();

    // CF of 10.98 pF against the summing node: the inverse law's 274.12 fF at kx = 0.52 and 200 fF of wiring
    let cf = 10.98e-12;
    let summing = 474.12e-15;
    let beta = cf / (cf + summing);
    let series = cf * summing / (cf + summing);
    let load = ota.predicted["tt"].c_out_ff * 1e-15;
    let ota_tau = (load + series) / (beta * INPUT_GM * fingers("input"));
    let s3_tau = 11.4773e-9 / 1e4f64.ln();
    let hand = 1e4f64.ln() * (ota_tau + s3_tau);
    assert!((hand - 320.8e-9).abs() < 1e-9, "{}", hand);
    let predicted = ota.predicted["tt"].settle_ns * 1e-9;
    assert!((predicted / hand - 1.0).abs() < 0.05, "{} against {}", predicted, hand);
}
