use crate::error::{Error, Result, fail};
use crate::size::Sizing;

// An absent, repeated or garbled value is an error
pub fn printed_value(log: &str, name: &str) -> Result<f64> {
    let mut found: Option<f64> = None;
    for line in log.lines() {
        let Some((left, right)) = line.split_once('=') else {
            continue;
        };
        if left.trim() != name {
            continue;
        }
        // A unit or any other word after the number is refused, since it would be read past silently
        let value: f64 = right
            .trim()
            .parse()
            .ok()
            .filter(|v: &f64| v.is_finite())
            .ok_or_else(|| Error(format!("'{}' is printed as '{}', not a number", name, right.trim())))?;
        if found.is_some() {
            return fail(format!("'{}' is printed more than once", name));
        }
        found = Some(value);
    }
    found.ok_or_else(|| Error(format!("'{}' is not in the simulator's output", name)))
}

pub fn switch_ron_ratios(sizing: &Sizing, corner: &str, log: &str) -> Result<Vec<(String, f64)>> {
    let mut ratios = Vec::new();
    for throw in &sizing.switches.throw {
        let predicted = *throw
            .ron_ohm
            .get(corner)
            .ok_or_else(|| Error(format!("no prediction for {} at corner '{}'", throw.name, corner)))?;
        let simulated = printed_value(log, &format!("{}_ron_ohm", throw.name))?;
        if simulated.is_nan() || simulated <= 0.0 {
            return fail(format!("{}_ron_ohm = {} is not a resistance", throw.name, simulated));
        }
        ratios.push((throw.name.clone(), simulated / predicted));
    }
    Ok(ratios)
}

// Gains are compared in V/V, as the specification asks
pub fn ota_ac_ratios(sizing: &Sizing, corner: &str, log: &str) -> Result<Vec<(&'static str, f64)>> {
    let predicted = sizing
        .ota()?
        .predicted
        .get(corner)
        .ok_or_else(|| Error(format!("no OTA prediction at corner '{}'", corner)))?;
    let gain_db = printed_value(log, "gain_db")?;
    let gbw_hz = printed_value(log, "gbw_hz")?;
    if gbw_hz.is_nan() || gbw_hz <= 0.0 {
        return fail(format!("gbw_hz = {} is not a frequency", gbw_hz));
    }
    let swing_db = printed_value(log, "gain_min_swing_db")?;
    Ok(vec![
        ("gain_per_predicted", 10f64.powf(gain_db / 20.0) / predicted.gain_vv),
        ("gbw_per_predicted", gbw_hz / predicted.gbw_hz),
        (
            "swing_gain_per_predicted",
            10f64.powf((swing_db - predicted.gain_swing_db) / 20.0),
        ),
    ])
}

// The offset is signed, so the row's sigma over the samples is the simulated sigma over the predicted one, and
// an offset of zero is a sample like any other. Every other figure must be positive where a ratio is formed.
pub fn comparator_offset_ratios(sizing: &Sizing, corner: &str, log: &str) -> Result<Vec<(&'static str, f64)>> {
    let predicted = sizing.comparator()?.predicted_sigma_mv(corner)?;
    let offset_mv = printed_value(log, "offset_mv")?;
    let delay_ns = printed_value(log, "delay_ns")?;
    let kickback_uv = printed_value(log, "kickback_uv")?;
    let figures = &sizing.comparator()?.predicted[corner];
    if delay_ns <= 0.0 || kickback_uv <= 0.0 || figures.delay_ns <= 0.0 || figures.kickback_uv <= 0.0 {
        return fail(format!(
            "delay_ns = {} and kickback_uv = {} cannot be compared with {} ns and {} uV",
            delay_ns, kickback_uv, figures.delay_ns, figures.kickback_uv
        ));
    }
    Ok(vec![
        ("offset_per_predicted_sigma", offset_mv / predicted),
        ("delay_per_predicted", delay_ns / figures.delay_ns),
        ("kickback_per_predicted", kickback_uv / figures.kickback_uv),
    ])
}
