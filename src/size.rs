use crate::design::{Corner, Design};
use crate::error::{Error, Result, fail};
use crate::table::{Bias, CornerTables, Figure, Polarity};
use serde::{Deserialize, Serialize};
use std::cmp::Ordering;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Body {
    Vss,
    Vdd,
    Vcm,
}

/// One throw of an SPDT: the transmission gate from `node` to `to`.
#[derive(Debug, Clone, PartialEq)]
pub struct ThrowSpec {
    pub name: &'static str,
    pub switch: u8,
    pub position: u8,
    pub node: &'static str,
    pub to: &'static str,
    pub body: Body,
    pub load_f: f64,
}

/// Throws of S1, S2 and S3 with the load each must settle.
pub fn throw_specs(design: &Design) -> Vec<ThrowSpec> {
    let (c1, sensor_sum) = design.sensor_extremes_f();
    let lead = c1 + design.conditions.stray_pf * 1e-12;
    let common = sensor_sum + design.switches.summing_node_ff * 1e-15;
    let throw = |name, switch, position, node, to, body, load_f| ThrowSpec {
        name,
        switch,
        position,
        node,
        to,
        body,
        load_f,
    };
    vec![
        throw("s1_vref", 1, 1, "P", "VREF", Body::Vss, lead),
        throw("s1_vss", 1, 2, "P", "VSS", Body::Vss, lead),
        throw("s2_vref", 2, 1, "R", "VREF", Body::Vss, lead),
        throw("s2_vss", 2, 2, "R", "VSS", Body::Vss, lead),
        throw("s3_vcm", 3, 1, "Q", "VCM", Body::Vcm, common),
        throw("s3_sum", 3, 2, "Q", "SUM", Body::Vcm, common),
    ]
}

/// Voltage of a net at its operating point.
pub fn net_voltage(design: &Design, corner: &Corner, net: &str) -> Result<f64> {
    match net {
        "VSS" => Ok(0.0),
        "VDD" => Ok(corner.vdd),
        "VREF" => Ok(design.conditions.vr_v),
        "VCM" | "SUM" => Ok(design.conditions.vcm_v),
        other => fail(format!("no operating voltage for net {}", other)),
    }
}

fn body_voltage(design: &Design, corner: &Corner, body: Body, polarity: Polarity) -> f64 {
    match (body, polarity) {
        (Body::Vcm, _) => design.conditions.vcm_v,
        (_, Polarity::N) => 0.0,
        (_, Polarity::P) => corner.vdd,
    }
}

/// Biases of the nfet and pfet of a conducting throw, with vds = 0.
pub fn throw_biases(design: &Design, corner: &Corner, throw: &ThrowSpec) -> Result<(Bias, Bias)> {
    let v = net_voltage(design, corner, throw.to)?;
    let l_um = design.layout.switch_l_um;
    let nfet = Bias {
        l_um,
        vsb: v - body_voltage(design, corner, throw.body, Polarity::N),
        vgs: corner.vdd - v,
        vds: 0.0,
    };
    let pfet = Bias {
        l_um,
        vsb: body_voltage(design, corner, throw.body, Polarity::P) - v,
        vgs: v,
        vds: 0.0,
    };
    Ok((nfet, pfet))
}

/// On-resistance of a throw with the given finger counts.
pub fn throw_ron(
    design: &Design,
    corner: &Corner,
    tables: &CornerTables,
    throw: &ThrowSpec,
    nfets: u32,
    pfets: u32,
) -> Result<f64> {
    let (nbias, pbias) = throw_biases(design, corner, throw)?;
    let gn = tables.table(Polarity::N).lookup(Figure::Gds, nbias)?;
    let gp = tables.table(Polarity::P).lookup(Figure::Gds, pbias)?;
    let conductance = nfets as f64 * gn + pfets as f64 * gp;
    if conductance.is_nan() || conductance <= 0.0 {
        return fail(format!(
            "{} does not conduct at {} (gds {} S)",
            throw.name, corner.name, conductance
        ));
    }
    Ok(1.0 / conductance)
}

/// Time to settle a step to the residue: R C ln(1 / residue).
pub fn settle_time(ron: f64, load_f: f64, residue: f64) -> f64 {
    ron * load_f * (1.0 / residue).ln()
}

/// The index of the least key; on a tie, the first.
pub fn least<T: PartialOrd + Copy>(keys: &[T]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, key) in keys.iter().enumerate() {
        match best {
            Some(b) if key.partial_cmp(&keys[b]) != Some(Ordering::Less) => {}
            _ => best = Some(index),
        }
    }
    best
}

/// The index of the greatest key; on a tie, the first.
pub fn greatest<T: PartialOrd + Copy>(keys: &[T]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, key) in keys.iter().enumerate() {
        match best {
            Some(b) if key.partial_cmp(&keys[b]) != Some(Ordering::Greater) => {}
            _ => best = Some(index),
        }
    }
    best
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SizedThrow {
    pub name: String,
    pub node: String,
    pub to: String,
    pub body: Body,
    pub position: u8,
    pub nfet_fingers: u32,
    pub pfet_fingers: u32,
    pub load_ff: f64,
    pub worst_corner: String,
    pub ron_ohm: BTreeMap<String, f64>,
    pub settle_ns: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SizedInverter {
    pub name: String,
    pub input: String,
    pub output: String,
    pub nfet_fingers: u32,
    pub pfet_fingers: u32,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SwitchSizing {
    pub finger_w_um: f64,
    pub l_um: f64,
    pub sd_length_um: f64,
    pub available_ns: f64,
    pub throw: Vec<SizedThrow>,
    pub inverter: Vec<SizedInverter>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    pub kit: String,
    pub corners: Vec<String>,
    pub switches: SwitchSizing,
}

impl Sizing {
    pub fn load(path: &Path) -> Result<Sizing> {
        let text = std::fs::read_to_string(path)
            .map_err(|error| Error(format!("{}: cannot read sizing: {}", path.display(), error)))?;
        toml::from_str(&text).map_err(|error| Error(format!("{}: {}", path.display(), error.to_string().trim())))
    }

    pub fn to_text(&self) -> Result<String> {
        let body = toml::to_string(self).map_err(|error| Error(format!("cannot write sizing: {}", error)))?;
        Ok(format!(
            "# Generated by borlet size from the design input and the gm/ID tables.\n{}",
            body
        ))
    }
}

/// Candidate finger counts of a throw, evaluated at every corner.
#[derive(Debug, Clone)]
pub struct Candidate {
    pub nfets: u32,
    pub pfets: u32,
    pub worst_settle: f64,
    pub worst_corner: usize,
}

fn evaluate(
    design: &Design,
    corners: &[Corner],
    tables: &[CornerTables],
    throw: &ThrowSpec,
    nfets: u32,
    pfets: u32,
) -> Result<Candidate> {
    let mut times = Vec::with_capacity(corners.len());
    for (corner, table) in corners.iter().zip(tables) {
        let ron = throw_ron(design, corner, table, throw, nfets, pfets)?;
        times.push(settle_time(ron, throw.load_f, design.switches.settle_error));
    }
    let worst = greatest(&times).ok_or_else(|| Error("no corners".into()))?;
    Ok(Candidate {
        nfets,
        pfets,
        worst_settle: times[worst],
        worst_corner: worst,
    })
}

/// Least drawn area that settles at every corner; equal areas go to the faster one.
pub fn size_throw(
    design: &Design,
    corners: &[Corner],
    tables: &[CornerTables],
    throw: &ThrowSpec,
) -> Result<Candidate> {
    let available = design.half_period_s();
    let most = design.switches.max_fingers;
    let mut best: Option<Candidate> = None;
    let mut best_time = f64::INFINITY;
    for total in 2..=2 * most {
        let mut feasible = Vec::new();
        for nfets in 1..total {
            let pfets = total - nfets;
            if nfets > most || pfets > most {
                continue;
            }
            let candidate = evaluate(design, corners, tables, throw, nfets, pfets)?;
            if candidate.worst_settle < best_time {
                best_time = candidate.worst_settle;
                best = Some(candidate.clone());
            }
            if candidate.worst_settle <= available {
                feasible.push(candidate);
            }
        }
        let times: Vec<f64> = feasible.iter().map(|c| c.worst_settle).collect();
        if let Some(index) = least(&times) {
            return Ok(feasible[index].clone());
        }
    }
    let best = best.ok_or_else(|| Error("no candidate evaluated".into()))?;
    fail(format!(
        "{} cannot settle within {:.1} ns: the best, {} nfet and {} pfet fingers, takes {:.1} ns at {}",
        throw.name,
        available * 1e9,
        best.nfets,
        best.pfets,
        best.worst_settle * 1e9,
        corners[best.worst_corner].name
    ))
}

pub fn size_switches(design: &Design, corners: &[Corner], tables: &[CornerTables]) -> Result<Sizing> {
    let mut throws = Vec::new();
    for spec in throw_specs(design) {
        let chosen = size_throw(design, corners, tables, &spec)?;
        let mut ron_ohm = BTreeMap::new();
        let mut settle_ns = BTreeMap::new();
        for (corner, table) in corners.iter().zip(tables) {
            let ron = throw_ron(design, corner, table, &spec, chosen.nfets, chosen.pfets)?;
            ron_ohm.insert(corner.name.clone(), round_sig(ron, 6));
            settle_ns.insert(
                corner.name.clone(),
                round_sig(settle_time(ron, spec.load_f, design.switches.settle_error) * 1e9, 6),
            );
        }
        throws.push(SizedThrow {
            name: spec.name.to_string(),
            node: spec.node.to_string(),
            to: spec.to.to_string(),
            body: spec.body,
            position: spec.position,
            nfet_fingers: chosen.nfets,
            pfet_fingers: chosen.pfets,
            load_ff: round_sig(spec.load_f * 1e15, 6),
            worst_corner: corners[chosen.worst_corner].name.clone(),
            ron_ohm,
            settle_ns,
        });
    }

    // The timing driver comes later; one minimum inverter makes each complement
    let inverter = (1..=3)
        .map(|s| SizedInverter {
            name: format!("s{}_inv", s),
            input: format!("S{}SEL", s),
            output: format!("S{}SELB", s),
            nfet_fingers: 1,
            pfet_fingers: 1,
        })
        .collect();

    Ok(Sizing {
        kit: design.kit.clone(),
        corners: corners.iter().map(|c| c.name.clone()).collect(),
        switches: SwitchSizing {
            finger_w_um: design.layout.finger_w_um,
            l_um: design.layout.switch_l_um,
            sd_length_um: design.layout.sd_length_um,
            available_ns: round_sig(design.half_period_s() * 1e9, 6),
            throw: throws,
            inverter,
        },
    })
}

pub fn round_sig(value: f64, digits: i32) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(digits - 1 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

/// The sizing as a designer reads it, with the settling margin of each throw.
pub fn report(sizing: &Sizing) -> String {
    let s = &sizing.switches;
    let mut text = format!(
        "switches: W {} um fingers, L {} um, {:.1} ns to settle\n",
        s.finger_w_um, s.l_um, s.available_ns
    );
    text.push_str("throw     nfets pfets  load_fF  worst     ");
    for corner in &sizing.corners {
        text.push_str(&format!("{:>12}", format!("ron_{}", corner)));
    }
    text.push_str("  settle_ns\n");
    for throw in &s.throw {
        text.push_str(&format!(
            "{:<9} {:>5} {:>5} {:>8.1}  {:<9} ",
            throw.name, throw.nfet_fingers, throw.pfet_fingers, throw.load_ff, throw.worst_corner
        ));
        for corner in &sizing.corners {
            text.push_str(&format!("{:>12.1}", throw.ron_ohm[corner]));
        }
        text.push_str(&format!("  {:>9.2}\n", throw.settle_ns[&throw.worst_corner]));
    }
    text
}
