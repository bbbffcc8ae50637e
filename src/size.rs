use crate::comparator::{self, ComparatorSizing};
use crate::design::{Corner, Design};
use crate::error::{Error, Result, fail};
use crate::mismatch::Pelgrom;
use crate::ota::{self, OtaSizing};
use crate::range::Range;
use crate::table::{Bias, CornerTables, Figure, Polarity, kit_devices};
use serde::{Deserialize, Serialize};
use std::cmp::Ordering;
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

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

// SELECTION
// Ties go to the first
pub fn least<T: PartialOrd + Copy>(keys: &[T]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, key) in keys.iter().enumerate() {
        match best {
            Some(chosen) if key.partial_cmp(&keys[chosen]) != Some(Ordering::Less) => {}
            _ => best = Some(index),
        }
    }
    best
}

pub fn greatest<T: PartialOrd + Copy>(keys: &[T]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, key) in keys.iter().enumerate() {
        match best {
            Some(chosen) if key.partial_cmp(&keys[chosen]) != Some(Ordering::Greater) => {}
            _ => best = Some(index),
        }
    }
    best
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

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OperatingPoint {
    pub vcm_v: f64,
    pub vref_v: f64,
    pub ibias_ua: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sizing {
    pub kit: String,
    pub corners: Vec<String>,
    pub operating_point: OperatingPoint,
    pub switches: SwitchSizing,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub ota: Option<OtaSizing>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub comparator: Option<ComparatorSizing>,
}

const MOST_FINGERS: f64 = 1000.0;

impl Sizing {
    pub fn load(path: &Path) -> Result<Sizing> {
        let text = std::fs::read_to_string(path)
            .map_err(|error| Error(format!("{}: cannot read sizing: {}", path.display(), error)))?;
        Sizing::parse(path, &text)
    }

    pub fn parse(path: &Path, text: &str) -> Result<Sizing> {
        let sizing: Sizing =
            toml::from_str(text).map_err(|error| Error(format!("{}: {}", path.display(), error.to_string().trim())))?;
        sizing.check(&path.display().to_string())?;
        Ok(sizing)
    }

    pub fn to_text(&self) -> Result<String> {
        let body = toml::to_string(self).map_err(|error| Error(format!("cannot write sizing: {}", error)))?;
        Ok(format!(
            "# Generated by borlet size from the design input and the gm/ID tables.\n{}",
            body
        ))
    }

    pub fn check(&self, source: &str) -> Result<()> {
        if let Err(error) = kit_devices(&self.kit) {
            return fail(format!("{}: kit: {}", source, error));
        }
        let corners: BTreeSet<&str> = self.corners.iter().map(String::as_str).collect();
        if corners.is_empty() || corners.len() != self.corners.len() {
            return fail(format!(
                "{}: corners must name each corner once, found {:?}",
                source, self.corners
            ));
        }

        // DEVICES AND BIAS
        let switches = &self.switches;
        for (key, value, range) in [
            (
                "operating_point.vcm_v",
                self.operating_point.vcm_v,
                Range::open(0.0, 1.98),
            ),
            (
                "operating_point.vref_v",
                self.operating_point.vref_v,
                Range::closed_open(0.0, 1.98),
            ),
            (
                "operating_point.ibias_ua",
                self.operating_point.ibias_ua,
                Range::open_closed(0.0, 1000.0),
            ),
            ("switches.finger_w_um", switches.finger_w_um, Range::closed(0.42, 100.0)),
            ("switches.l_um", switches.l_um, Range::closed(0.15, 100.0)),
            (
                "switches.sd_length_um",
                switches.sd_length_um,
                Range::open_closed(0.0, 10.0),
            ),
            ("switches.available_ns", switches.available_ns, Range::open(0.0, 1e9)),
            ("switches.settle_error", switches.settle_error, Range::open(0.0, 1.0)),
        ] {
            range.check(source, key, value)?;
        }

        // THROWS
        let mut seen = BTreeSet::new();
        for throw in &switches.throw {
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
        for inverter in &switches.inverter {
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

        // OTA
        if let Some(ota) = &self.ota {
            ota.check(source, &self.corners)?;
        }
        if let Some(comparator) = &self.comparator {
            comparator.check(source, &self.corners)?;
        }
        Ok(())
    }

    pub fn ota(&self) -> Result<&OtaSizing> {
        self.ota
            .as_ref()
            .ok_or_else(|| Error("the sizing has no [ota]; run borlet size".into()))
    }

    pub fn comparator(&self) -> Result<&ComparatorSizing> {
        self.comparator
            .as_ref()
            .ok_or_else(|| Error("the sizing has no [comparator]; run borlet size".into()))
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
pub fn size_switches(design: &Design, corners: &[Corner], tables: &[CornerTables]) -> Result<Sizing> {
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

    let sizing = Sizing {
        kit: design.kit.clone(),
        corners: corners.iter().map(|c| c.name.clone()).collect(),
        operating_point: OperatingPoint {
            vcm_v: design.conditions.vcm_v,
            vref_v: design.conditions.vr_v,
            ibias_ua: design.conditions.ibias_ua,
        },
        switches: SwitchSizing {
            finger_w_um: design.layout.finger_w_um,
            l_um: design.layout.switch_l_um,
            sd_length_um: design.layout.sd_length_um,
            available_ns: round_sig(design.half_period_s() * 1e9, 6),
            settle_error: design.switches.settle_error,
            throw: throws,
            inverter,
        },
        ota: None,
        comparator: None,
    };
    sizing.check("sizing")?;
    Ok(sizing)
}

// The OTA after the switches, since S3's settling shares the transfer with it, and after the comparator,
// whose input it drives. It is evaluated at the sign-off corners and then at its crossings.
pub struct Crossings<'a> {
    pub corners: &'a [Corner],
    pub tables: &'a [CornerTables],
}

pub fn add_ota(
    sizing: &mut Sizing,
    design: &Design,
    corners: &[Corner],
    tables: &[CornerTables],
    crossings: &Crossings,
    rows: &ota::Rows,
    comparator_f: f64,
) -> Result<String> {
    let requirements = ota::requirements(
        design,
        rows,
        comparator_f,
        design.half_period_s(),
        design.switches.settle_error,
    )?;
    let mut s3 = ota::s3_time_constants(&sizing.switches, corners)?;
    for (corner, table) in crossings.corners.iter().zip(crossings.tables) {
        s3.push(ota::s3_time_constant_at(design, corner, table, &sizing.switches)?);
    }
    let all_corners: Vec<Corner> = corners.iter().chain(crossings.corners).cloned().collect();
    let all_tables: Vec<CornerTables> = tables.iter().chain(crossings.tables).cloned().collect();
    let sized = ota::size_ota(design, &all_corners, &all_tables, &requirements, &s3)?;
    let count = corners.len();
    let margin = ota::s3_margin(
        design,
        corners,
        tables,
        &sizing.switches,
        &sized.figures[..count],
        &s3[..count],
    )?;
    sizing.ota = Some(ota::ota_sizing(
        design,
        corners,
        crossings.corners,
        &sized,
        &requirements,
        margin,
    ));
    sizing.check("sizing")?;
    Ok(format!(
        "ota search: {} OTAs evaluated; {}\n",
        sized.evaluated,
        sized.skipped.describe()
    ))
}

// The comparator's offset target comes from its row and the upper bound of its agreement row
pub fn add_comparator(
    sizing: &mut Sizing,
    design: &Design,
    corners: &[Corner],
    tables: &[CornerTables],
    pelgroms: &[(Pelgrom, Pelgrom)],
    offset_row_mv: f64,
    agreement_max: f64,
) -> Result<String> {
    let requirements = comparator::requirements(design, offset_row_mv, agreement_max)?;
    let sized = comparator::size_comparator(design, corners, tables, pelgroms, &requirements)?;
    sizing.comparator = Some(comparator::comparator_sizing(design, corners, &sized, &requirements));
    sizing.check("sizing")?;
    Ok(format!(
        "comparator search: {} preamplifiers tried; {}\n",
        sized.preamps_tried,
        sized.skipped.describe()
    ))
}

pub fn round_sig(value: f64, digits: i32) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(digits - 1 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

// REPORT
pub fn report(sizing: &Sizing) -> String {
    let switches = &sizing.switches;
    let mut text = format!(
        "switches: W {} um fingers, L {} um, {:.1} ns to settle\n",
        switches.finger_w_um, switches.l_um, switches.available_ns
    );
    text.push_str("throw     gate          nfets pfets  load_fF  worst     ");
    for corner in &sizing.corners {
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
        for corner in &sizing.corners {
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
    if let Some(ota) = &sizing.ota {
        text.push_str(&ota::report(ota, &sizing.corners));
    }
    if let Some(comparator) = &sizing.comparator {
        text.push_str(&comparator::report(comparator, &sizing.corners));
    }
    text
}
