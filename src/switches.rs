use crate::design::{Corner, Design};
use crate::device::{MOST_FINGERS, greatest, least, round_sig};
use crate::error::{Error, Result, fail};
use crate::range::Range;
use crate::table::{Bias, CornerTables, Figure, Polarity};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Body {
    Vss,
    Vdd,
    Vcm,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Gate {
    Transmission,
    Nfet,
    Pfet,
}

impl Gate {
    pub fn name(self) -> &'static str {
        match self {
            Gate::Transmission => "transmission",
            Gate::Nfet => "nfet",
            Gate::Pfet => "pfet",
        }
    }
}

// THROWS
pub const THROWS: [(&str, u8, u8, &str, &str, Body); 6] = [
    ("s1_vref", 1, 1, "P", "VREF", Body::Vss),
    ("s1_vss", 1, 2, "P", "VSS", Body::Vss),
    ("s2_vref", 2, 1, "R", "VREF", Body::Vss),
    ("s2_vss", 2, 2, "R", "VSS", Body::Vss),
    ("s3_vcm", 3, 1, "Q", "VCM", Body::Vcm),
    ("s3_sum", 3, 2, "Q", "SUM", Body::Vcm),
];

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

// S1 and S2 drive the larger sensor plate with its lead stray, and S3 the whole sensor pair with the summing node
pub fn throw_specs(design: &Design) -> Vec<ThrowSpec> {
    let (largest_plate, sensor_sum) = design.sensor_extremes_f();
    let lead = largest_plate + design.conditions.stray_pf * 1e-12;
    let common = sensor_sum + design.switches.summing_node_ff * 1e-15;
    THROWS
        .iter()
        .map(|&(name, switch, position, node, to, body)| ThrowSpec {
            name,
            switch,
            position,
            node,
            to,
            body,
            load_f: if switch == 3 { common } else { lead },
        })
        .collect()
}

// OPERATING POINT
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

pub fn throw_biases(design: &Design, corner: &Corner, throw: &ThrowSpec) -> Result<(Bias, Bias)> {
    let voltage = net_voltage(design, corner, throw.to)?;
    let l_um = design.layout.switch_l_um;
    let nfet = Bias {
        l_um,
        vsb: voltage - body_voltage(design, corner, throw.body, Polarity::N),
        vgs: corner.vdd - voltage,
        vds: 0.0,
    };
    let pfet = Bias {
        l_um,
        vsb: body_voltage(design, corner, throw.body, Polarity::P) - voltage,
        vgs: voltage,
        vds: 0.0,
    };
    Ok((nfet, pfet))
}

pub fn finger_conductances(
    design: &Design,
    corner: &Corner,
    tables: &CornerTables,
    throw: &ThrowSpec,
) -> Result<(f64, f64)> {
    let (nfet_bias, pfet_bias) = throw_biases(design, corner, throw)?;
    let nfet = tables.table(Polarity::N).lookup(Figure::Gds, nfet_bias)?;
    let pfet = tables.table(Polarity::P).lookup(Figure::Gds, pfet_bias)?;
    Ok((nfet, pfet))
}

// Each terminal of a drawn finger adds its contacts, diffusion and wiring in series with the channel
pub fn with_terminals(channel: f64, terminal_ohm: f64) -> f64 {
    if channel > 0.0 {
        1.0 / (1.0 / channel + 2.0 * terminal_ohm)
    } else {
        channel
    }
}

fn ron_from(
    design: &Design,
    conductances: (f64, f64),
    nfets: u32,
    pfets: u32,
    throw: &str,
    corner: &str,
) -> Result<f64> {
    let layout = &design.layout;
    let nfet = with_terminals(conductances.0, layout.terminal_ohm_nfet);
    let pfet = with_terminals(conductances.1, layout.terminal_ohm_pfet);
    let conductance = nfets as f64 * nfet + pfets as f64 * pfet;
    if conductance.is_nan() || conductance <= 0.0 {
        return fail(format!(
            "{} does not conduct at {} (gds {} S)",
            throw, corner, conductance
        ));
    }
    Ok(1.0 / conductance)
}

pub fn throw_ron(
    design: &Design,
    corner: &Corner,
    tables: &CornerTables,
    throw: &ThrowSpec,
    nfets: u32,
    pfets: u32,
) -> Result<f64> {
    let conductances = finger_conductances(design, corner, tables, throw)?;
    ron_from(design, conductances, nfets, pfets, throw.name, &corner.name)
}

pub fn settle_time(ron: f64, load_f: f64, residue: f64) -> f64 {
    ron * load_f * (1.0 / residue).ln()
}

// GATE CHOICE
// A type is left out where one finger of it conducts less than idle_ratio of one finger of the other type at
// every corner. The largest share is returned for the report.
pub fn choose_gate(
    design: &Design,
    corners: &[Corner],
    tables: &[CornerTables],
    throw: &ThrowSpec,
) -> Result<(Gate, Option<f64>)> {
    let mut pfet_share: f64 = 0.0;
    let mut nfet_share: f64 = 0.0;
    for (corner, table) in corners.iter().zip(tables) {
        let (nfet, pfet) = finger_conductances(design, corner, table, throw)?;
        let share = |part: f64, whole: f64| {
            if whole > 0.0 {
                part.max(0.0) / whole
            } else {
                f64::INFINITY
            }
        };
        pfet_share = pfet_share.max(share(pfet, nfet));
        nfet_share = nfet_share.max(share(nfet, pfet));
    }
    let idle = design.switches.idle_ratio;
    Ok(if pfet_share < idle {
        (Gate::Nfet, Some(pfet_share))
    } else if nfet_share < idle {
        (Gate::Pfet, Some(nfet_share))
    } else {
        (Gate::Transmission, None)
    })
}

// CANDIDATES
#[derive(Debug, Clone)]
pub struct Candidate {
    pub nfets: u32,
    pub pfets: u32,
    pub worst_settle: f64,
    pub worst_corner: usize,
}

fn finger_counts(gate: Gate, most: u32) -> Vec<(u32, u32)> {
    let mut counts = Vec::new();
    for nfets in 0..=most {
        for pfets in 0..=most {
            let allowed = match gate {
                Gate::Transmission => nfets > 0 && pfets > 0,
                Gate::Nfet => nfets > 0 && pfets == 0,
                Gate::Pfet => nfets == 0 && pfets > 0,
            };
            if allowed {
                counts.push((nfets, pfets));
            }
        }
    }
    counts
}

pub fn fastest(candidates: &[Candidate]) -> Option<&Candidate> {
    let times: Vec<f64> = candidates.iter().map(|c| c.worst_settle).collect();
    least(&times).map(|index| &candidates[index])
}

pub fn unreachable_message(throw: &str, available_s: f64, candidates: &[Candidate], corners: &[Corner]) -> String {
    match fastest(candidates) {
        Some(best) => format!(
            "{} cannot settle within {:.1} ns: the fastest, {} nfet and {} pfet fingers, takes {:.1} ns at {}",
            throw,
            available_s * 1e9,
            best.nfets,
            best.pfets,
            best.worst_settle * 1e9,
            corners
                .get(best.worst_corner)
                .map_or("an unknown corner", |c| c.name.as_str())
        ),
        None => format!("{} has no candidate finger counts to evaluate", throw),
    }
}

// Least drawn area that settles at every corner, and of equal areas the faster
pub fn size_throw(
    design: &Design,
    corners: &[Corner],
    tables: &[CornerTables],
    throw: &ThrowSpec,
    gate: Gate,
) -> Result<Candidate> {
    let mut conductances = Vec::with_capacity(corners.len());
    for (corner, table) in corners.iter().zip(tables) {
        conductances.push(finger_conductances(design, corner, table, throw)?);
    }

    let mut candidates = Vec::new();
    for (nfets, pfets) in finger_counts(gate, design.switches.max_fingers) {
        let mut times = Vec::with_capacity(corners.len());
        for (corner, pair) in corners.iter().zip(&conductances) {
            let ron = ron_from(design, *pair, nfets, pfets, throw.name, &corner.name)?;
            times.push(settle_time(ron, throw.load_f, design.switches.settle_error));
        }
        let worst = greatest(&times).ok_or_else(|| Error("no corners to size at".into()))?;
        candidates.push(Candidate {
            nfets,
            pfets,
            worst_settle: times[worst],
            worst_corner: worst,
        });
    }

    let available = design.half_period_s();
    let feasible: Vec<&Candidate> = candidates.iter().filter(|c| c.worst_settle <= available).collect();
    let keys: Vec<(u32, f64)> = feasible.iter().map(|c| (c.nfets + c.pfets, c.worst_settle)).collect();
    match least(&keys) {
        Some(index) => Ok(feasible[index].clone()),
        None => fail(unreachable_message(throw.name, available, &candidates, corners)),
    }
}

// SIZING FILE
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SizedThrow {
    pub name: String,
    pub switch: u8,
    pub position: u8,
    pub node: String,
    pub to: String,
    pub body: Body,
    pub gate: Gate,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub omitted_share: Option<f64>, // conductance of the omitted type over the kept one, per finger, worst corner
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
    pub settle_error: f64,
    pub throw: Vec<SizedThrow>,
    pub inverter: Vec<SizedInverter>,
}

impl SwitchSizing {
    pub fn check(&self, source: &str, corners: &[String]) -> Result<()> {
        let corners: BTreeSet<&str> = corners.iter().map(String::as_str).collect();
        for (key, value, range) in [
            ("switches.finger_w_um", self.finger_w_um, Range::closed(0.42, 100.0)),
            ("switches.l_um", self.l_um, Range::closed(0.15, 100.0)),
            (
                "switches.sd_length_um",
                self.sd_length_um,
                Range::open_closed(0.0, 10.0),
            ),
            ("switches.available_ns", self.available_ns, Range::open(0.0, 1e9)),
            ("switches.settle_error", self.settle_error, Range::open(0.0, 1.0)),
        ] {
            range.check(source, key, value)?;
        }

        // THROWS
        let mut seen = BTreeSet::new();
        for throw in &self.throw {
            let at = format!("{}: throw {}", source, throw.name);
            let Some(&(_, switch, position, node, to, body)) = THROWS.iter().find(|t| t.0 == throw.name) else {
                let names: Vec<&str> = THROWS.iter().map(|t| t.0).collect();
                return fail(format!(
                    "{} is not a throw of the switch block ({})",
                    at,
                    names.join(", ")
                ));
            };
            if !seen.insert(throw.name.as_str()) {
                return fail(format!("{} is listed twice", at));
            }
            if (
                throw.switch,
                throw.position,
                throw.node.as_str(),
                throw.to.as_str(),
                throw.body,
            ) != (switch, position, node, to, body)
            {
                return fail(format!(
                    "{}: switch {}, position {}, {} to {} with its body at {:?} should be switch {}, position {}, {} to \
                     {} with its body at {:?}",
                    at,
                    throw.switch,
                    throw.position,
                    throw.node,
                    throw.to,
                    throw.body,
                    switch,
                    position,
                    node,
                    to,
                    body
                ));
            }
            check_fingers(&at, throw.gate, throw.nfet_fingers, throw.pfet_fingers)?;
            Range::open_closed(0.0, 1e6).check(&at, "load_ff", throw.load_ff)?;
            if !corners.contains(throw.worst_corner.as_str()) {
                return fail(format!(
                    "{}: worst_corner '{}' is not one of the corners",
                    at, throw.worst_corner
                ));
            }
            for (key, figures) in [("ron_ohm", &throw.ron_ohm), ("settle_ns", &throw.settle_ns)] {
                let named: BTreeSet<&str> = figures.keys().map(String::as_str).collect();
                if named != corners {
                    return fail(format!(
                        "{}: {} must give every corner once, found {:?}",
                        at, key, named
                    ));
                }
                for (corner, value) in figures {
                    Range::open(0.0, 1e12).check(&at, &format!("{}.{}", key, corner), *value)?;
                }
            }
        }
        if seen.len() != THROWS.len() {
            let missing: Vec<&str> = THROWS.iter().map(|t| t.0).filter(|name| !seen.contains(name)).collect();
            return fail(format!(
                "{}: the switch block lacks the throws {}",
                source,
                missing.join(", ")
            ));
        }

        // INVERTERS
        let mut seen = BTreeSet::new();
        for inverter in &self.inverter {
            let at = format!("{}: inverter {}", source, inverter.name);
            let Some(switch) = (1..=3).find(|s| inverter.name == format!("s{}_inv", s)) else {
                return fail(format!(
                    "{} is not an inverter of the switch block (s1_inv, s2_inv, s3_inv)",
                    at
                ));
            };
            if !seen.insert(switch) {
                return fail(format!("{} is listed twice", at));
            }
            let (input, output) = (format!("S{}SEL", switch), format!("S{}SELB", switch));
            if inverter.input != input || inverter.output != output {
                return fail(format!(
                    "{}: drives {} from {}, but should drive {} from {}",
                    at, inverter.output, inverter.input, output, input
                ));
            }
            check_fingers(&at, Gate::Transmission, inverter.nfet_fingers, inverter.pfet_fingers)?;
        }
        if seen.len() != 3 {
            return fail(format!(
                "{}: the switch block needs the inverters s1_inv, s2_inv and s3_inv",
                source
            ));
        }
        Ok(())
    }
}
fn check_fingers(at: &str, gate: Gate, nfets: u32, pfets: u32) -> Result<()> {
    let (need_nfets, need_pfets) = match gate {
        Gate::Transmission => (true, true),
        Gate::Nfet => (true, false),
        Gate::Pfet => (false, true),
    };
    for (key, count, needed) in [("nfet_fingers", nfets, need_nfets), ("pfet_fingers", pfets, need_pfets)] {
        if needed {
            Range::closed(1.0, MOST_FINGERS).check(at, key, count as f64)?;
        } else if count != 0 {
            return fail(format!(
                "{}: {} = {}, but gate \"{}\" takes none",
                at,
                key,
                count,
                gate.name()
            ));
        }
    }
    Ok(())
}

// BLOCK SIZING
pub fn switch_sizing(design: &Design, corners: &[Corner], tables: &[CornerTables]) -> Result<SwitchSizing> {
    let mut throws = Vec::new();
    for spec in throw_specs(design) {
        let (gate, omitted_share) = choose_gate(design, corners, tables, &spec)?;
        let chosen = size_throw(design, corners, tables, &spec, gate)?;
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
            switch: spec.switch,
            position: spec.position,
            node: spec.node.to_string(),
            to: spec.to.to_string(),
            body: spec.body,
            gate,
            omitted_share: omitted_share.map(|share| round_sig(share, 3)),
            nfet_fingers: chosen.nfets,
            pfet_fingers: chosen.pfets,
            load_ff: round_sig(spec.load_f * 1e15, 6),
            worst_corner: corners[chosen.worst_corner].name.clone(),
            ron_ohm,
            settle_ns,
        });
    }

    // The timing driver comes later, so one minimum inverter makes each complement
    let inverter = (1..=3)
        .map(|switch| SizedInverter {
            name: format!("s{}_inv", switch),
            input: format!("S{}SEL", switch),
            output: format!("S{}SELB", switch),
            nfet_fingers: 1,
            pfet_fingers: 1,
        })
        .collect();

    Ok(SwitchSizing {
        finger_w_um: design.layout.finger_w_um,
        l_um: design.layout.switch_l_um,
        sd_length_um: design.layout.sd_length_um,
        available_ns: round_sig(design.half_period_s() * 1e9, 6),
        settle_error: design.switches.settle_error,
        throw: throws,
        inverter,
    })
}

// REPORT
pub fn report(switches: &SwitchSizing, corners: &[String]) -> String {
    let mut text = format!(
        "switches: W {} um fingers, L {} um, {:.1} ns to settle\n",
        switches.finger_w_um, switches.l_um, switches.available_ns
    );
    text.push_str("throw     gate          nfets pfets  load_fF  worst     ");
    for corner in corners {
        text.push_str(&format!("{:>12}", format!("ron_{}", corner)));
    }
    text.push_str("  settle_ns\n");
    for throw in &switches.throw {
        text.push_str(&format!(
            "{:<9} {:<12} {:>6} {:>5} {:>8.1}  {:<9} ",
            throw.name,
            throw.gate.name(),
            throw.nfet_fingers,
            throw.pfet_fingers,
            throw.load_ff,
            throw.worst_corner
        ));
        for corner in corners {
            text.push_str(&format!("{:>12.1}", throw.ron_ohm[corner]));
        }
        text.push_str(&format!("  {:>9.2}\n", throw.settle_ns[&throw.worst_corner]));
    }
    for throw in &switches.throw {
        if let (Gate::Nfet | Gate::Pfet, Some(share)) = (throw.gate, throw.omitted_share) {
            let (kept, left_out) = if throw.gate == Gate::Nfet {
                ("nfet", "pfet")
            } else {
                ("pfet", "nfet")
            };
            text.push_str(&format!(
                "{}: {} only, since one {} finger conducts at most {:.1e} of one {} finger\n",
                throw.name, kept, left_out, share, kept
            ));
        }
    }
    text
}
