use crate::cf::cf_units;
use crate::design::{Corner, Design};
use crate::device::{Device, Group, Size, Small, check_groups, least, round_sig};
use crate::error::{Error, Result, fail};
use crate::range::Range;
use crate::response::{Response, cascode_resistance, parallel};
use crate::skip::Skipped;
use crate::switches::{self, SwitchSizing};
use crate::table::{Bias, CornerTables, Figure, Polarity};
use rayon::prelude::*;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

// TOPOLOGY
// Every device of a group has the group's length, finger width and finger count.
pub const GROUPS: [(&str, Polarity); 8] = [
    ("input", Polarity::N),
    ("tail", Polarity::N),
    ("source", Polarity::P),
    ("pcascode", Polarity::P),
    ("ncascode", Polarity::N),
    ("mirror", Polarity::N),
    ("pbias", Polarity::P),
    ("nbias", Polarity::N),
];

// device, group, drain, gate, source, body
pub const DEVICES: [(&str, &str, &str, &str, &str, &str); 18] = [
    ("in_p", "input", "F1", "INP", "TAIL", "VSS"),
    ("in_n", "input", "F2", "INN", "TAIL", "VSS"),
    ("tail", "tail", "TAIL", "IBIAS", "VSS", "VSS"),
    ("bias_in", "tail", "IBIAS", "IBIAS", "VSS", "VSS"),
    ("bias_vbp_sink", "tail", "VBP", "IBIAS", "VSS", "VSS"),
    ("bias_vbpc_sink", "tail", "VBPC", "IBIAS", "VSS", "VSS"),
    ("source_left", "source", "F1", "VBP", "VDD", "VDD"),
    ("source_right", "source", "F2", "VBP", "VDD", "VDD"),
    ("bias_vbp", "source", "VBP", "VBP", "VDD", "VDD"),
    ("bias_vbnc_source", "source", "VBNC", "VBP", "VDD", "VDD"),
    ("pcascode_left", "pcascode", "X", "VBPC", "F1", "VDD"),
    ("pcascode_right", "pcascode", "OUT", "VBPC", "F2", "VDD"),
    ("ncascode_left", "ncascode", "X", "VBNC", "Y1", "VSS"),
    ("ncascode_right", "ncascode", "OUT", "VBNC", "Y2", "VSS"),
    ("mirror_left", "mirror", "Y1", "X", "VSS", "VSS"),
    ("mirror_right", "mirror", "Y2", "X", "VSS", "VSS"),
    ("bias_vbpc", "pbias", "VBPC", "VBPC", "VDD", "VDD"),
    ("bias_vbnc", "nbias", "VBNC", "VBNC", "VSS", "VSS"),
];

pub const OTA_PORTS: [&str; 6] = ["VDD", "VSS", "IBIAS", "INP", "INN", "OUT"];

pub const FINGER_CHOICES: [u32; 8] = [1, 2, 3, 4, 6, 8, 12, 16];
pub const BIAS_FINGER_CHOICES: [u32; 2] = [1, 2];
const GAIN_SPLITS: [f64; 5] = [0.3, 0.4, 0.5, 0.6, 0.7];
const POLE_FACTORS: [f64; 4] = [2.0, 3.0, 5.0, 8.0];
const FRONT_CANDIDATES: usize = 6;

pub fn group_count(group: &str) -> usize {
    DEVICES.iter().filter(|device| device.1 == group).count()
}

pub fn group_polarity(group: &str) -> Option<Polarity> {
    GROUPS.iter().find(|entry| entry.0 == group).map(|entry| entry.1)
}

// REQUIREMENTS
#[derive(Debug, Clone, PartialEq)]
pub struct Requirements {
    pub cf_units: u32,
    pub cf_f: f64,
    pub gain_vv: f64,
    pub swing_gain_vv: f64,
    pub load_f: f64,
    pub comparator_f: f64,
    pub summing_f: f64,
    pub available_s: f64,
    pub residue: f64,
    pub phase_margin_deg: f64,
    pub tail_min_v: f64,
    pub saturation_margin_v: f64,
}

// Finite-gain term of the error budget: (N1 + N2) N1 dC / (2 A CF) at full scale
pub fn budget_gain(design: &Design, cf_f: f64) -> f64 {
    let conditions = &design.conditions;
    let n1 = conditions.n1 as f64;
    let n2 = n1 * conditions.kx_max;
    (n1 + n2) * n1 * design.largest_difference_f() / (2.0 * design.ota.gain_allowance_counts * cf_f)
}

// The budget gain holds over the whole swing, where the finite-gain term is largest, and each row is a floor
pub struct Rows {
    pub gain_db: f64,
    pub swing_gain_db: f64,
}

pub fn requirements(
    design: &Design,
    rows: &Rows,
    comparator_f: f64,
    available_s: f64,
    residue: f64,
) -> Result<Requirements> {
    if !(comparator_f.is_finite() && comparator_f >= 0.0) {
        return fail(format!("ota: a comparator input of {} F cannot load it", comparator_f));
    }
    let units = cf_units(design)?;
    let cf_f = units as f64 * design.cf.unit_low_ff * 1e-15;
    let budget = budget_gain(design, cf_f);
    let gain = budget.max(10f64.powf(rows.gain_db / 20.0));
    let swing_gain = budget.max(10f64.powf(rows.swing_gain_db / 20.0));
    let load_f = (units as f64 * design.cf.bottom_plate_ff + design.ota.wiring_ff) * 1e-15 + comparator_f;
    let (_, sensor_sum) = design.sensor_extremes_f();
    Ok(Requirements {
        cf_units: units,
        cf_f,
        gain_vv: gain,
        swing_gain_vv: swing_gain,
        load_f,
        comparator_f,
        summing_f: sensor_sum + design.switches.summing_node_ff * 1e-15,
        available_s,
        residue,
        phase_margin_deg: design.ota.phase_margin_deg + design.ota.phase_allowance_deg,
        tail_min_v: design.ota.tail_min_v,
        saturation_margin_v: design.ota.saturation_margin_v,
    })
}

// Closed-loop time constant of the integrator in a transfer: the output carries its own load and CF in series
// with the summing node, and the feedback factor is CF over CF plus the summing node
pub fn transfer_time_constant(gm: f64, c_out: f64, cf: f64, summing: f64) -> f64 {
    let beta = cf / (cf + summing);
    let series = cf * summing / (cf + summing);
    (c_out + series) / (beta * gm)
}

// EVALUATION
#[derive(Debug, Clone, PartialEq)]
pub struct Sizes {
    pub groups: BTreeMap<String, Size>,
}

impl Sizes {
    pub fn get(&self, group: &str) -> Result<Size> {
        self.groups
            .get(group)
            .copied()
            .ok_or_else(|| Error(format!("the OTA has no group '{}'", group)))
    }

    pub fn area_um2(&self, sd_length_um: f64) -> f64 {
        GROUPS
            .iter()
            .filter_map(|(group, _)| {
                let size = self.groups.get(*group)?;
                Some(size.area_um2(sd_length_um) * group_count(group) as f64)
            })
            .sum()
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub gain_vv: f64,
    pub gain_swing_vv: f64,
    pub gbw_hz: f64,
    pub pm_deg: f64,
    pub tail_v: f64,
    pub saturation_v: f64,
    pub settle_s: f64,
    pub supply_a: f64,
    pub gm_in_s: f64,
    pub c_out_f: f64,
    pub response: Response,
}

struct Devices<'a> {
    input: Device<'a>,
    tail: Device<'a>,
    source: Device<'a>,
    pcascode: Device<'a>,
    ncascode: Device<'a>,
    mirror: Device<'a>,
    pbias: Device<'a>,
    nbias: Device<'a>,
}

fn devices<'a>(sizes: &Sizes, tables: &'a CornerTables) -> Result<Devices<'a>> {
    let device = |group: &str| -> Result<Device<'a>> {
        let polarity = group_polarity(group).ok_or_else(|| Error(format!("no OTA group '{}'", group)))?;
        Ok(Device::new(tables, polarity, sizes.get(group)?))
    };
    Ok(Devices {
        input: device("input")?,
        tail: device("tail")?,
        source: device("source")?,
        pcascode: device("pcascode")?,
        ncascode: device("ncascode")?,
        mirror: device("mirror")?,
        pbias: device("pbias")?,
        nbias: device("nbias")?,
    })
}

const ITERATIONS: usize = 12;
const FLOOR_V: f64 = 0.005;

#[derive(Debug, Clone, Copy)]
struct Point {
    vdd: f64,
    vcm: f64,
    source_vsg: f64,
    vbpc: f64,
    vbnc: f64,
    tail_v: f64,
    input_vgs: f64,
    fold_a: f64,
    mirror_vgs: f64,
    supply_a: f64,
}

fn operating_point(design: &Design, corner: &Corner, d: &Devices) -> Result<Point> {
    let vdd = corner.vdd;
    let vcm = design.conditions.vcm_v;
    let reference = design.conditions.ibias_ua * 1e-6;

    // BIAS BRANCHES
    let vbn = d.tail.vgs_for(reference, None, 0.0)?;
    let mut vbp = vdd - 0.9;
    let mut vbp_a = reference;
    for _ in 0..ITERATIONS {
        vbp_a = d.tail.current(vbn, vbp.max(0.0), 0.0)?;
        vbp = vdd - d.source.vgs_for(vbp_a, None, 0.0)?;
    }
    let source_vsg = vdd - vbp;
    let mut vbpc = vdd - 0.9;
    let mut vbpc_a = reference;
    for _ in 0..ITERATIONS {
        vbpc_a = d.tail.current(vbn, vbpc.max(0.0), 0.0)?;
        vbpc = vdd - d.pbias.vgs_for(vbpc_a, None, 0.0)?;
    }
    let mut vbnc = 0.9;
    let mut vbnc_a = reference;
    for _ in 0..ITERATIONS {
        vbnc_a = d.source.current(source_vsg, (vdd - vbnc).max(0.0), 0.0)?;
        vbnc = d.nbias.vgs_for(vbnc_a, None, 0.0)?;
    }

    // INPUT, TAIL AND FOLD
    let mut fold_v = vdd - 0.25;
    let mut tail_v = 0.15;
    let (mut tail_a, mut fold_a, mut input_vgs) = (reference, 0.5 * reference, vcm);
    for _ in 0..ITERATIONS {
        tail_a = d.tail.current(vbn, tail_v, 0.0)?;
        input_vgs = d
            .input
            .vgs_for(0.5 * tail_a, Some((fold_v - tail_v).max(0.0)), tail_v)?;
        tail_v = (vcm - input_vgs).max(FLOOR_V);
        let source_a = d.source.current(source_vsg, (vdd - fold_v).max(0.0), 0.0)?;
        fold_a = source_a - 0.5 * tail_a;
        if fold_a.is_nan() || fold_a <= 0.0 {
            return fail(format!(
                "the sources carry {:.3e} A, less than half the tail's {:.3e} A, at {}",
                source_a, tail_a, corner.name
            ));
        }
        let cascode_vsg = d
            .pcascode
            .vgs_for(fold_a, Some((fold_v - vcm).max(0.0)), vdd - fold_v)?;
        fold_v = (vbpc + cascode_vsg).min(vdd - FLOOR_V);
    }

    // MIRROR
    let mut mirror_drain = 0.2;
    let mut mirror_vgs = 0.6;
    for _ in 0..ITERATIONS {
        mirror_vgs = d.mirror.vgs_for(fold_a, Some(mirror_drain), 0.0)?;
        let cascode_vgs = d
            .ncascode
            .vgs_for(fold_a, Some((mirror_vgs - mirror_drain).max(0.0)), mirror_drain)?;
        mirror_drain = (vbnc - cascode_vgs).max(FLOOR_V);
    }

    let sources = 2.0 * (0.5 * tail_a + fold_a);
    Ok(Point {
        vdd,
        vcm,
        source_vsg,
        vbpc,
        vbnc,
        tail_v,
        input_vgs,
        fold_a,
        mirror_vgs,
        supply_a: sources + vbp_a + vbpc_a + vbnc_a,
    })
}

struct OutputSide {
    r_out: f64,
    saturation_v: f64,
    gm_in: f64,
    input: Small,
    source: Small,
    pcascode: Small,
    ncascode: Small,
    mirror: Small,
}

// The output side with OUT held at a voltage by the bench's loop
fn output_side(d: &Devices, p: &Point, out: f64) -> Result<OutputSide> {
    let mut fold_v = p.vdd - 0.25;
    let mut cascode_vsg = 0.0;
    for _ in 0..ITERATIONS {
        cascode_vsg = d
            .pcascode
            .vgs_for(p.fold_a, Some((fold_v - out).max(0.0)), p.vdd - fold_v)?;
        fold_v = (p.vbpc + cascode_vsg).min(p.vdd - FLOOR_V);
    }
    let mut drain = 0.2;
    let mut ncascode_vgs = 0.0;
    for _ in 0..ITERATIONS {
        ncascode_vgs = d.ncascode.vgs_for(p.fold_a, Some((out - drain).max(0.0)), drain)?;
        drain = (p.vbnc - ncascode_vgs).max(FLOOR_V);
    }
    let input = d.input.small(p.input_vgs, (fold_v - p.tail_v).max(0.0), p.tail_v)?;
    let source = d.source.small(p.source_vsg, p.vdd - fold_v, 0.0)?;
    let pcascode = d.pcascode.small(cascode_vsg, (fold_v - out).max(0.0), p.vdd - fold_v)?;
    let ncascode = d.ncascode.small(ncascode_vgs, (out - drain).max(0.0), drain)?;
    let mirror = d.mirror.small(p.mirror_vgs, drain, 0.0)?;
    let up = cascode_resistance(&pcascode, source.gds + input.gds);
    let down = cascode_resistance(&ncascode, mirror.gds);
    let margins = [
        fold_v - p.tail_v - input.vdsat,
        p.vdd - fold_v - source.vdsat,
        fold_v - out - pcascode.vdsat,
        out - drain - ncascode.vdsat,
        drain - mirror.vdsat,
    ];
    Ok(OutputSide {
        r_out: parallel(up, down),
        saturation_v: margins.into_iter().fold(f64::INFINITY, f64::min),
        gm_in: input.gm,
        input,
        source,
        pcascode,
        ncascode,
        mirror,
    })
}

pub fn evaluate(
    design: &Design,
    corner: &Corner,
    tables: &CornerTables,
    sizes: &Sizes,
    requirements: &Requirements,
    s3_time_constant: f64,
) -> Result<Figures> {
    let d = devices(sizes, tables)?;
    let p = operating_point(design, corner, &d)?;
    let centre = output_side(&d, &p, p.vcm)?;
    let swing = design.cf.swing_v;
    let low = output_side(&d, &p, p.vcm - swing)?;
    let high = output_side(&d, &p, p.vcm + swing)?;

    // CAPACITANCES
    let layout = &design.layout;
    let junction_n = layout.junction_ff_nfet * 1e-15;
    let junction_p = layout.junction_ff_pfet * 1e-15;
    let fingers = |group: &Device| group.size.fingers as f64;
    let fold_c = centre.input.cgd
        + fingers(&d.input) * junction_n
        + centre.source.cgd
        + fingers(&d.source) * junction_p
        + centre.pcascode.cgs
        + fingers(&d.pcascode) * junction_p;
    let drains_c = centre.pcascode.cgd
        + fingers(&d.pcascode) * junction_p
        + centre.ncascode.cgd
        + fingers(&d.ncascode) * junction_n;
    let mirror_c = 2.0 * centre.mirror.cgg + drains_c;
    let cascode_node_c =
        centre.mirror.cgd + fingers(&d.mirror) * junction_n + centre.ncascode.cgs + fingers(&d.ncascode) * junction_n;
    let c_out = requirements.load_f + drains_c;

    let fold_pole = (centre.pcascode.gm + centre.pcascode.gmb + centre.source.gds + centre.input.gds) / fold_c;
    let mirror_pole = centre.mirror.gm / mirror_c;
    let cascode_pole = (centre.ncascode.gm + centre.ncascode.gmb) / cascode_node_c;
    let response = Response {
        gm: centre.gm_in,
        r_out: centre.r_out,
        c_out,
        direct_poles: vec![fold_pole],
        mirror_poles: vec![fold_pole, cascode_pole],
        mirror_loop: Some((mirror_pole, cascode_pole)),
    };
    let (gbw_hz, pm_deg) = response.unity_gain()?;

    let tau = transfer_time_constant(centre.gm_in, c_out, requirements.cf_f, requirements.summing_f);
    let settle_s = (1.0 / requirements.residue).ln() * (tau + s3_time_constant);
    Ok(Figures {
        gain_vv: response.dc_gain(),
        gain_swing_vv: (low.gm_in * low.r_out).min(high.gm_in * high.r_out),
        gbw_hz,
        pm_deg,
        tail_v: p.tail_v,
        saturation_v: centre.saturation_v,
        settle_s,
        supply_a: p.supply_a,
        gm_in_s: centre.gm_in,
        c_out_f: c_out,
        response,
    })
}

// CONSTRAINTS
#[derive(Debug, Clone, PartialEq)]
pub struct Shortfall {
    pub constraint: &'static str,
    pub corner: String,
    pub figure: String,
    pub limit: String,
    pub ratio: f64, // figure over limit, in the sense where 1 just meets it
}

pub fn shortfalls(corner: &str, figures: &Figures, requirements: &Requirements) -> Vec<Shortfall> {
    let db = |gain: f64| 20.0 * gain.log10();
    let mut misses = Vec::new();
    let mut check = |constraint, met: bool, figure: String, limit: String, ratio: f64| {
        if !met {
            misses.push(Shortfall {
                constraint,
                corner: corner.to_string(),
                figure,
                limit,
                ratio,
            });
        }
    };
    check(
        "DC gain at VCM",
        figures.gain_vv >= requirements.gain_vv,
        format!("{:.2} dB", db(figures.gain_vv)),
        format!("{:.2} dB", db(requirements.gain_vv)),
        figures.gain_vv / requirements.gain_vv,
    );
    check(
        "DC gain at the ends of the swing",
        figures.gain_swing_vv >= requirements.swing_gain_vv,
        format!("{:.2} dB", db(figures.gain_swing_vv)),
        format!("{:.2} dB", db(requirements.swing_gain_vv)),
        figures.gain_swing_vv / requirements.swing_gain_vv,
    );
    check(
        "settling of a transfer",
        figures.settle_s <= requirements.available_s,
        format!("{:.1} ns", figures.settle_s * 1e9),
        format!("{:.1} ns", requirements.available_s * 1e9),
        requirements.available_s / figures.settle_s,
    );
    check(
        "phase margin",
        figures.pm_deg >= requirements.phase_margin_deg,
        format!("{:.1} deg", figures.pm_deg),
        format!("{:.1} deg", requirements.phase_margin_deg),
        figures.pm_deg / requirements.phase_margin_deg,
    );
    check(
        "drain voltage above saturation in the signal path",
        figures.saturation_v >= requirements.saturation_margin_v,
        format!("{:.3} V", figures.saturation_v),
        format!("{:.3} V", requirements.saturation_margin_v),
        figures.saturation_v / requirements.saturation_margin_v,
    );
    check(
        "voltage across the tail",
        figures.tail_v >= requirements.tail_min_v,
        format!("{:.3} V", figures.tail_v),
        format!("{:.3} V", requirements.tail_min_v),
        figures.tail_v / requirements.tail_min_v,
    );
    misses
}

// SEARCH
// The front stage (input pair and tail) is taken from the least-area candidates that leave the tail its
// voltage and reach the transconductance for settling. The gain is split between the upper half (sources and
// pcascodes) and the lower half (mirror and ncascodes) at several shares, each half is the least-area one that
// holds its share with its poles above a multiple of the unity-gain frequency, and every resulting OTA is then
// evaluated whole. The least-area OTA that meets every constraint at every corner is kept. A candidate that
// cannot be evaluated is passed over and counted under its stage, and a stage that keeps nothing and misses
// nothing for a shortfall stops the search with those errors.
#[derive(Debug, Clone, Copy)]
struct Choice {
    l_um: f64,
    fingers: u32,
}

fn options(tables: &[CornerTables], choices: &[u32], most: u32) -> Vec<Choice> {
    let lengths = &tables[0].nfet.axes[0];
    let mut list = Vec::new();
    for &l_um in lengths {
        for &fingers in choices.iter().filter(|&&f| f <= most) {
            list.push(Choice { l_um, fingers });
        }
    }
    list
}

struct Front {
    input: Choice,
    tail: Choice,
    area: f64,
    gm: Vec<f64>,
    input_gds: Vec<f64>,
    input_drain_c: Vec<f64>,
}

struct Half {
    parts: [Choice; 3],
    area: f64,
    // per corner and per output voltage (low, centre, high): conductance below the cascode and the cascode's
    // gm + gmb and gds; per corner: the node capacitance that sets the half's slowest pole, and that pole's gm
    below: Vec<[f64; 3]>,
    cascode_gm: Vec<[f64; 3]>,
    cascode_gds: Vec<[f64; 3]>,
    node_c: Vec<f64>,
    node_g: Vec<f64>,
    second_c: Vec<f64>,
    second_g: Vec<f64>,
    margin: f64, // least drain voltage above saturation, at VCM and every corner
}

fn size_of(option: Choice, design: &Design) -> Size {
    Size {
        l_um: option.l_um,
        finger_w_um: design.layout.finger_w_um,
        fingers: option.fingers,
    }
}

fn option_area(option: Choice, design: &Design) -> f64 {
    size_of(option, design).area_um2(design.layout.sd_length_um)
}

// Every finger choice of a mirrored device with its diode's gate voltage at IBIAS, per corner
fn diodes(
    design: &Design,
    tables: &[CornerTables],
    polarity: Polarity,
    stage: &str,
    skipped: &mut Skipped,
) -> Result<Vec<(Choice, Vec<f64>)>> {
    let reference = design.conditions.ibias_ua * 1e-6;
    let before = skipped.total();
    let mut kept = Vec::new();
    for option in options(tables, &FINGER_CHOICES, design.ota.max_fingers) {
        let gate: Result<Vec<f64>> = tables
            .iter()
            .map(|table| Device::new(table, polarity, size_of(option, design)).vgs_for(reference, None, 0.0))
            .collect();
        match gate {
            Ok(gate) => kept.push((option, gate)),
            Err(error) => skipped.count(stage, &error),
        }
    }
    stop_on_errors(&kept, false, before, skipped)?;
    Ok(kept)
}

fn fronts(
    design: &Design,
    corners: &[Corner],
    tables: &[CornerTables],
    requirements: &Requirements,
    s3_time_constants: &[f64],
    skipped: &mut Skipped,
) -> Result<Vec<Front>> {
    let reference = design.conditions.ibias_ua * 1e-6;
    let vcm = design.conditions.vcm_v;
    let junction_n = design.layout.junction_ff_nfet * 1e-15;
    let most = design.ota.max_fingers;
    let tau_floor = (1.0 / requirements.residue).ln();

    // INPUT PAIRS
    struct InputFigures {
        tail_v: f64,
        gm: f64,
        gds: f64,
        drain_c: f64,
    }
    let input_figures = |option: Choice, corner: &Corner, table: &CornerTables| -> Result<InputFigures> {
        let device = Device::new(table, Polarity::N, size_of(option, design));
        let fold_v = corner.vdd - 0.25;
        let mut tail_v = 0.15;
        let mut vgs = vcm;
        for _ in 0..4 {
            vgs = device.vgs_for(0.5 * reference, Some(fold_v - tail_v), tail_v)?;
            tail_v = (vcm - vgs).max(FLOOR_V);
        }
        let small = device.small(vgs, fold_v - tail_v, tail_v)?;
        Ok(InputFigures {
            tail_v,
            gm: small.gm,
            gds: small.gds,
            drain_c: small.cgd + option.fingers as f64 * junction_n,
        })
    };
    let before = skipped.total();
    let mut inputs = Vec::new();
    for option in options(tables, &FINGER_CHOICES, most) {
        let per_corner: Result<Vec<InputFigures>> = corners
            .iter()
            .zip(tables)
            .map(|(corner, table)| input_figures(option, corner, table))
            .collect();
        match per_corner {
            Ok(figures) => inputs.push((option, figures)),
            Err(error) => skipped.count("input pairs", &error),
        }
    }
    stop_on_errors(&inputs, false, before, skipped)?;

    // TAILS
    let tails = diodes(design, tables, Polarity::N, "tails", skipped)?;

    // PAIRS WITH TAILS
    // The tail must carry nearly its mirrored current across the voltage that the pair leaves it
    let saturated = |tail: Choice, vbn: &[f64], figures: &[InputFigures]| -> Result<bool> {
        for (index, table) in tables.iter().enumerate() {
            let device = Device::new(table, Polarity::N, size_of(tail, design));
            let current = device.current(vbn[index], figures[index].tail_v, 0.0)?;
            if current.is_nan() || current < 0.9 * reference {
                return Ok(false);
            }
        }
        Ok(true)
    };
    let before = skipped.total();
    let mut shortfall = false;
    let mut list = Vec::new();
    for (input, figures) in &inputs {
        let enough = (0..corners.len()).all(|index| {
            let tau = (requirements.available_s / tau_floor - s3_time_constants[index]).max(0.0);
            let needed =
                transfer_time_constant(1.0, requirements.load_f, requirements.cf_f, requirements.summing_f) / tau;
            figures[index].tail_v >= requirements.tail_min_v && figures[index].gm >= needed
        });
        if !enough {
            shortfall = true;
            continue;
        }
        for (tail, vbn) in &tails {
            match saturated(*tail, vbn, figures) {
                Ok(true) => {}
                Ok(false) => {
                    shortfall = true;
                    continue;
                }
                Err(error) => {
                    skipped.count("front stages", &error);
                    continue;
                }
            }
            list.push(Front {
                input: *input,
                tail: *tail,
                area: group_count("input") as f64 * option_area(*input, design)
                    + group_count("tail") as f64 * option_area(*tail, design),
                gm: figures.iter().map(|f| f.gm).collect(),
                input_gds: figures.iter().map(|f| f.gds).collect(),
                input_drain_c: figures.iter().map(|f| f.drain_c).collect(),
            });
        }
    }
    stop_on_errors(&list, shortfall, before, skipped)?;
    list.sort_by(|a, b| a.area.total_cmp(&b.area));
    Ok(list)
}

fn swing_outputs(design: &Design) -> [f64; 3] {
    let vcm = design.conditions.vcm_v;
    let swing = design.cf.swing_v;
    [vcm - swing, vcm, vcm + swing]
}

// A cascode under the gate voltage of its bias diode, the diode at IBIAS and the cascode at half of it. The
// cascode's source node, measured from the cascode's own rail, settles where the two gate-source voltages differ.
struct Stack {
    node_v: [f64; 3], // at the low end of the swing, VCM and the high end
    gm: [f64; 3],     // gm + gmb
    gds: [f64; 3],
    source_c: f64,
    drain_c: f64,
    margin: f64,
}

fn stacks(
    design: &Design,
    corners: &[Corner],
    tables: &[CornerTables],
    polarity: Polarity,
    skipped: &mut Skipped,
) -> Result<Vec<(Choice, Choice, Vec<Stack>)>> {
    let reference = design.conditions.ibias_ua * 1e-6;
    let most = design.ota.max_fingers;
    let (junction, start, stage) = match polarity {
        Polarity::N => (design.layout.junction_ff_nfet * 1e-15, 0.2, "ncascode stacks"),
        Polarity::P => (design.layout.junction_ff_pfet * 1e-15, 0.25, "pcascode stacks"),
    };
    let outputs = swing_outputs(design);

    // A stack at one corner, or none where the cascode's source node reaches its drain
    let stack_at = |diode: Choice, cascode: Choice, corner: &Corner, table: &CornerTables| -> Result<Option<Stack>> {
        let diode_device = Device::new(table, polarity, size_of(diode, design));
        let cascode_device = Device::new(table, polarity, size_of(cascode, design));
        let bias = diode_device.vgs_for(reference, None, 0.0)?;
        let mut stack = Stack {
            node_v: [0.0; 3],
            gm: [0.0; 3],
            gds: [0.0; 3],
            source_c: 0.0,
            drain_c: 0.0,
            margin: 0.0,
        };
        for (slot, &out) in outputs.iter().enumerate() {
            let out = match polarity {
                Polarity::N => out,
                Polarity::P => corner.vdd - out,
            };
            let mut node = start;
            let mut vgs = 0.0;
            for _ in 0..4 {
                if node >= out {
                    return Ok(None);
                }
                vgs = cascode_device.vgs_for(0.5 * reference, Some(out - node), node)?;
                node = (bias - vgs).max(FLOOR_V);
            }
            if node >= out {
                return Ok(None);
            }
            let small = cascode_device.small(vgs, out - node, node)?;
            stack.node_v[slot] = node;
            stack.gm[slot] = small.gm + small.gmb;
            stack.gds[slot] = small.gds;
            if slot == 1 {
                stack.source_c = small.cgs + cascode.fingers as f64 * junction;
                stack.drain_c = small.cgd + cascode.fingers as f64 * junction;
                stack.margin = out - node - small.vdsat;
            }
        }
        Ok(Some(stack))
    };

    // Pairs are solved in parallel and taken in their order
    let mut pairs = Vec::new();
    for &diode in &options(tables, &BIAS_FINGER_CHOICES, most) {
        for &cascode in &options(tables, &FINGER_CHOICES, most) {
            pairs.push((diode, cascode));
        }
    }
    let solved: Vec<Result<Option<Vec<Stack>>>> = pairs
        .par_iter()
        .map(|&(diode, cascode)| {
            let mut per_corner = Vec::new();
            for (corner, table) in corners.iter().zip(tables) {
                match stack_at(diode, cascode, corner, table)? {
                    Some(stack) => per_corner.push(stack),
                    None => return Ok(None),
                }
            }
            Ok(Some(per_corner))
        })
        .collect();
    let before = skipped.total();
    let mut shortfall = false;
    let mut list = Vec::new();
    for ((diode, cascode), outcome) in pairs.into_iter().zip(solved) {
        match outcome {
            Ok(Some(per_corner)) => list.push((diode, cascode, per_corner)),
            Ok(None) => shortfall = true,
            Err(error) => skipped.count(stage, &error),
        }
    }
    stop_on_errors(&list, shortfall, before, skipped)?;
    Ok(list)
}

// Sources, pcascodes and the pcascodes' bias diode
fn upper_halves(
    design: &Design,
    corners: &[Corner],
    tables: &[CornerTables],
    skipped: &mut Skipped,
) -> Result<Vec<Half>> {
    let junction_p = design.layout.junction_ff_pfet * 1e-15;
    let folds = stacks(design, corners, tables, Polarity::P, skipped)?;

    // SOURCES
    let sources = diodes(design, tables, Polarity::P, "sources", skipped)?;

    // SOURCES UNDER EACH FOLD
    // Conductance below the cascode at each output voltage, the fold node's capacitance and the least margin
    let below_fold = |source: Choice, vsg: &[f64], per_corner: &[Stack]| -> Result<(Vec<[f64; 3]>, Vec<f64>, f64)> {
        let mut below = Vec::new();
        let mut node_c = Vec::new();
        let mut margin = f64::INFINITY;
        for (index, table) in tables.iter().enumerate() {
            let device = Device::new(table, Polarity::P, size_of(source, design));
            let fold = &per_corner[index];
            let mut conductances = [0.0; 3];
            for (slot, conductance) in conductances.iter_mut().enumerate() {
                let drain = fold.node_v[slot];
                if slot == 1 {
                    let small = device.small(vsg[index], drain, 0.0)?;
                    *conductance = small.gds;
                    node_c.push(fold.source_c + small.cgd + source.fingers as f64 * junction_p);
                    margin = margin.min(drain - small.vdsat).min(fold.margin);
                } else {
                    let point = Bias {
                        l_um: source.l_um,
                        vsb: 0.0,
                        vgs: vsg[index],
                        vds: drain,
                    };
                    let gds = table.pfet.lookup(Figure::Gds, point)?;
                    *conductance = gds * device.size.fingers as f64 * device.size.finger_w_um / table.pfet.w_um;
                }
            }
            below.push(conductances);
        }
        Ok((below, node_c, margin))
    };
    let under: Vec<Vec<_>> = sources
        .par_iter()
        .map(|(source, vsg)| {
            folds
                .iter()
                .map(|(_, _, per_corner)| below_fold(*source, vsg, per_corner))
                .collect()
        })
        .collect();
    let before = skipped.total();
    let mut halves = Vec::new();
    for ((source, _), under_source) in sources.iter().zip(under) {
        for ((diode, cascode, per_corner), found) in folds.iter().zip(under_source) {
            let (below, node_c, margin) = match found {
                Ok(found) => found,
                Err(error) => {
                    skipped.count("upper halves", &error);
                    continue;
                }
            };
            halves.push(Half {
                parts: [*source, *cascode, *diode],
                area: group_count("source") as f64 * option_area(*source, design)
                    + group_count("pcascode") as f64 * option_area(*cascode, design)
                    + group_count("pbias") as f64 * option_area(*diode, design),
                below,
                cascode_gm: per_corner.iter().map(|f| f.gm).collect(),
                cascode_gds: per_corner.iter().map(|f| f.gds).collect(),
                node_g: per_corner.iter().map(|f| f.gm[1]).collect(),
                node_c,
                second_c: per_corner.iter().map(|f| f.drain_c).collect(),
                second_g: vec![0.0; corners.len()],
                margin,
            });
        }
    }
    stop_on_errors(&halves, false, before, skipped)?;
    halves.sort_by(|a, b| a.area.total_cmp(&b.area));
    Ok(halves)
}

// Mirror, ncascodes and the ncascodes' bias diode
fn lower_halves(
    design: &Design,
    corners: &[Corner],
    tables: &[CornerTables],
    skipped: &mut Skipped,
) -> Result<Vec<Half>> {
    let reference = design.conditions.ibias_ua * 1e-6;
    let most = design.ota.max_fingers;
    let junction_n = design.layout.junction_ff_nfet * 1e-15;
    let cascodes = stacks(design, corners, tables, Polarity::N, skipped)?;

    // Each mirror's halves are found in parallel and taken in their order
    let mirrors: Vec<Vec<Result<Half>>> = options(tables, &FINGER_CHOICES, most)
        .par_iter()
        .map(|&mirror| {
            let grids: Vec<DrainGrid> = tables
                .iter()
                .map(|table| {
                    let device = Device::new(table, Polarity::N, size_of(mirror, design));
                    DrainGrid::new(&device, 0.5 * reference)
                })
                .collect();
            let over = |(diode, cascode, per_corner): &(Choice, Choice, Vec<Stack>)| -> Result<Half> {
                let mut below = Vec::new();
                let mut node_c = Vec::new();
                let mut node_g = Vec::new();
                let mut second_c = Vec::new();
                let mut second_g = Vec::new();
                let mut margin = f64::INFINITY;
                for (index, grid) in grids.iter().enumerate() {
                    let entry = &per_corner[index];
                    let mut conductances = [0.0; 3];
                    for (slot, conductance) in conductances.iter_mut().enumerate() {
                        let drain = entry.node_v[slot];
                        let small = grid.at(drain)?;
                        *conductance = small.gds;
                        if slot == 1 {
                            // Mirror gate node, and the cascode's source node on the output side
                            node_c.push(2.0 * small.cgg + entry.drain_c);
                            node_g.push(small.gm);
                            second_c.push(small.cgd + mirror.fingers as f64 * junction_n + entry.source_c);
                            second_g.push(entry.gm[1]);
                            margin = margin.min(drain - small.vdsat).min(entry.margin);
                        }
                    }
                    below.push(conductances);
                }
                Ok(Half {
                    parts: [mirror, *cascode, *diode],
                    area: group_count("mirror") as f64 * option_area(mirror, design)
                        + group_count("ncascode") as f64 * option_area(*cascode, design)
                        + group_count("nbias") as f64 * option_area(*diode, design),
                    below,
                    cascode_gm: per_corner.iter().map(|f| f.gm).collect(),
                    cascode_gds: per_corner.iter().map(|f| f.gds).collect(),
                    node_c,
                    node_g,
                    second_c,
                    second_g,
                    margin,
                })
            };
            cascodes.iter().map(over).collect()
        })
        .collect();
    let before = skipped.total();
    let mut halves = Vec::new();
    for found in mirrors.into_iter().flatten() {
        match found {
            Ok(half) => halves.push(half),
            Err(error) => skipped.count("lower halves", &error),
        }
    }
    stop_on_errors(&halves, false, before, skipped)?;
    halves.sort_by(|a, b| a.area.total_cmp(&b.area));
    Ok(halves)
}

// A device carrying a fixed current, on a grid of drain voltages, for the many cascodes that set its drain.
// The grid probes every drain whether a cascode sets it or not, and some lie where the tables give no figure
// (at 0 V the device carries nothing). Such a point is no error until a half needs it, so it keeps its message
// and the half is counted.
struct DrainGrid {
    step: f64,
    points: Vec<Result<Small>>,
}

const DRAIN_STEP_V: f64 = 0.01;
const DRAIN_POINTS: usize = 100;

impl DrainGrid {
    fn new(device: &Device, current: f64) -> DrainGrid {
        let points = (0..DRAIN_POINTS)
            .map(|k| {
                let drain = k as f64 * DRAIN_STEP_V;
                let vgs = device.vgs_for(current, Some(drain), 0.0)?;
                device.small(vgs, drain, 0.0)
            })
            .collect();
        DrainGrid {
            step: DRAIN_STEP_V,
            points,
        }
    }

    fn at(&self, drain: f64) -> Result<Small> {
        let position = drain / self.step;
        let last = self.points.len() - 1;
        if position.is_nan() || position < 0.0 || position >= last as f64 {
            return fail(format!(
                "a mirror drain of {} V is outside the grid of 0 to {} V",
                drain,
                last as f64 * self.step
            ));
        }
        let index = position.floor() as usize;
        let (a, b) = (self.points[index].clone()?, self.points[index + 1].clone()?);
        let t = position - index as f64;
        let mix = |x: f64, y: f64| x + t * (y - x);
        Ok(Small {
            id: mix(a.id, b.id),
            gm: mix(a.gm, b.gm),
            gmb: mix(a.gmb, b.gmb),
            gds: mix(a.gds, b.gds),
            cgg: mix(a.cgg, b.cgg),
            cgs: mix(a.cgs, b.cgs),
            cgd: mix(a.cgd, b.cgd),
            vdsat: mix(a.vdsat, b.vdsat),
        })
    }
}

// The least-area half whose output resistance reaches the target at every corner and output voltage, with
// its poles at least the given angular frequencies
fn least_half<'a>(
    halves: &'a [Half],
    targets: &[[f64; 3]],
    extra_below: &[f64],
    extra_node_c: &[f64],
    pole_floor: &[f64],
    upper: bool,
    margin: f64,
) -> Option<&'a Half> {
    'half: for half in halves {
        if half.margin < margin {
            continue;
        }
        for corner in 0..targets.len() {
            let node_pole = if upper {
                half.node_g[corner] / (half.node_c[corner] + extra_node_c[corner])
            } else {
                half.node_g[corner] / half.node_c[corner]
            };
            if node_pole < pole_floor[corner] {
                continue 'half;
            }
            if !upper && half.second_g[corner] / half.second_c[corner] < pole_floor[corner] {
                continue 'half;
            }
            for (slot, target) in targets[corner].iter().enumerate() {
                let below = half.below[corner][slot] + extra_below[corner];
                let ro = 1.0 / half.cascode_gds[corner][slot];
                let rs = 1.0 / below;
                let resistance = ro + rs + half.cascode_gm[corner][slot] * ro * rs;
                if resistance < *target {
                    continue 'half;
                }
            }
        }
        return Some(half);
    }
    None
}

#[derive(Debug, Clone)]
pub struct Sized {
    pub sizes: Sizes,
    pub area_um2: f64,
    pub figures: Vec<Figures>,
    pub evaluated: usize,
    pub skipped: Skipped,
}

pub fn sizes_from(parts: &[(&str, Size)]) -> Sizes {
    Sizes {
        groups: parts.iter().map(|(name, size)| (name.to_string(), *size)).collect(),
    }
}

// Least area first, and of equal areas the first found
pub fn least_area(areas: &[f64]) -> Option<usize> {
    least(areas)
}

pub fn size_ota(
    design: &Design,
    corners: &[Corner],
    tables: &[CornerTables],
    requirements: &Requirements,
    s3_time_constants: &[f64],
) -> Result<Sized> {
    let corner_count = corners.len();
    if tables.len() != corner_count || s3_time_constants.len() != corner_count {
        return fail(format!(
            "ota: {} corners, but {} table sets and {} S3 time constants",
            corner_count,
            tables.len(),
            s3_time_constants.len()
        ));
    }
    within_tables(design, corners, tables)?;
    let mut skipped = Skipped::default();
    let fronts = fronts(design, corners, tables, requirements, s3_time_constants, &mut skipped)?;
    if fronts.is_empty() {
        return fail(noted(front_message(design, corners, tables, requirements), &skipped));
    }
    let uppers = upper_halves(design, corners, tables, &mut skipped)?;
    let lowers = lower_halves(design, corners, tables, &mut skipped)?;
    if uppers.is_empty() || lowers.is_empty() {
        let message = format!(
            "ota: no {} half biases up at every corner within the tables",
            if uppers.is_empty() { "upper" } else { "lower" }
        );
        return fail(noted(message, &skipped));
    }

    let before = skipped.total();
    let mut evaluated: Vec<Sized> = Vec::new();
    let mut tried: Vec<Sizes> = Vec::new();
    let mut misses_found: Vec<Shortfall> = Vec::new();
    // The halves for every front, share and pole factor are picked in parallel and taken in their order
    let mut settings = Vec::new();
    for front in fronts.iter().take(FRONT_CANDIDATES) {
        for &share in &GAIN_SPLITS {
            for &factor in &POLE_FACTORS {
                settings.push((front, share, factor));
            }
        }
    }
    let picks: Vec<Option<(&Half, &Half)>> = settings
        .par_iter()
        .map(|&(front, share, factor)| {
            let floor: Vec<f64> = (0..corner_count)
                .map(|c| factor * (front.gm[c] / requirements.load_f))
                .collect();
            let target = |portion: f64| -> Vec<[f64; 3]> {
                (0..corner_count)
                    .map(|c| {
                        let needed = |gain: f64| gain / (portion * front.gm[c]);
                        [
                            needed(requirements.swing_gain_vv),
                            needed(requirements.gain_vv),
                            needed(requirements.swing_gain_vv),
                        ]
                    })
                    .collect()
            };
            let upper = least_half(
                &uppers,
                &target(share),
                &front.input_gds,
                &front.input_drain_c,
                &floor,
                true,
                requirements.saturation_margin_v,
            )?;
            let zeros = vec![0.0; corner_count];
            let lower = least_half(
                &lowers,
                &target(1.0 - share),
                &zeros,
                &zeros,
                &floor,
                false,
                requirements.saturation_margin_v,
            )?;
            Some((upper, lower))
        })
        .collect();
    for (&(front, _, _), pick) in settings.iter().zip(picks) {
        let Some((upper, lower)) = pick else {
            continue;
        };
        let sizes = sizes_from(&[
            ("input", size_of(front.input, design)),
            ("tail", size_of(front.tail, design)),
            ("source", size_of(upper.parts[0], design)),
            ("pcascode", size_of(upper.parts[1], design)),
            ("pbias", size_of(upper.parts[2], design)),
            ("mirror", size_of(lower.parts[0], design)),
            ("ncascode", size_of(lower.parts[1], design)),
            ("nbias", size_of(lower.parts[2], design)),
        ]);
        // Several shares and pole factors lead to the same OTA, which is evaluated once
        if tried.contains(&sizes) {
            continue;
        }
        tried.push(sizes.clone());
        let whole: Result<Vec<Figures>> = corners
            .iter()
            .zip(tables)
            .zip(s3_time_constants)
            .map(|((corner, table), &s3)| evaluate(design, corner, table, &sizes, requirements, s3))
            .collect();
        let figures = match whole {
            Ok(figures) => figures,
            Err(error) => {
                skipped.count("OTAs", &error);
                continue;
            }
        };
        let mut misses: Vec<Shortfall> = corners
            .iter()
            .zip(&figures)
            .flat_map(|(corner, result)| shortfalls(&corner.name, result, requirements))
            .collect();
        if misses.is_empty() {
            let area_um2 = sizes.area_um2(design.layout.sd_length_um);
            evaluated.push(Sized {
                sizes,
                area_um2,
                figures,
                evaluated: 0,
                skipped: Skipped::default(),
            });
        } else if let Some(worst) = worst_miss(&misses) {
            misses_found.push(misses.swap_remove(worst));
        }
    }

    let areas: Vec<f64> = evaluated.iter().map(|s| s.area_um2).collect();
    if let Some(index) = least_area(&areas) {
        let mut sized = evaluated.swap_remove(index);
        sized.evaluated = tried.len();
        sized.skipped = skipped;
        return Ok(sized);
    }
    stop_on_errors(&evaluated, !misses_found.is_empty(), before, &skipped)?;
    let message = match nearest_miss(&misses_found) {
        Some(index) => {
            let miss = &misses_found[index];
            format!(
                "ota cannot be sized: {} at {} is {} at best, against {}",
                miss.constraint, miss.corner, miss.figure, miss.limit
            )
        }
        None => halves_message(&fronts, &uppers, &lowers, corners, requirements),
    };
    fail(noted(message, &skipped))
}

// An OTA's worst miss has the least ratio, and of equal ratios the first found is kept
pub fn worst_miss(misses: &[Shortfall]) -> Option<usize> {
    let mut worst: Option<usize> = None;
    for (index, miss) in misses.iter().enumerate() {
        if worst.is_none_or(|kept| miss.ratio.total_cmp(&misses[kept].ratio).is_lt()) {
            worst = Some(index);
        }
    }
    worst
}

// Of the OTAs' worst misses, the one nearest its limit has the greatest ratio, and of equal ratios the first
// found is kept
pub fn nearest_miss(misses: &[Shortfall]) -> Option<usize> {
    let mut nearest: Option<usize> = None;
    for (index, miss) in misses.iter().enumerate() {
        if nearest.is_none_or(|kept| miss.ratio > misses[kept].ratio) {
            nearest = Some(index);
        }
    }
    nearest
}

// A stage that kept no candidate, and passed over some for an error but none for a shortfall, stops the search
pub fn stop_on_errors<T>(kept: &[T], shortfall: bool, before: usize, skipped: &Skipped) -> Result<()> {
    if kept.is_empty() && !shortfall && skipped.total() > before {
        return skipped.only_errors("ota");
    }
    Ok(())
}

// A message that the search gives up with also says what it skipped
fn noted(message: String, skipped: &Skipped) -> String {
    if skipped.is_empty() {
        message
    } else {
        format!("{}; {}", message, skipped.describe())
    }
}

// No pair of halves held its share of the gain, so the best gain that any pair gives at VCM, poles aside, is named
fn halves_message(
    fronts: &[Front],
    uppers: &[Half],
    lowers: &[Half],
    corners: &[Corner],
    requirements: &Requirements,
) -> String {
    let resistance = |half: &Half, corner: usize, extra: f64| {
        let ro = 1.0 / half.cascode_gds[corner][1];
        let rs = 1.0 / (half.below[corner][1] + extra);
        ro + rs + half.cascode_gm[corner][1] * ro * rs
    };
    let mut nearest: Option<(f64, usize)> = None;
    for (index, _) in corners.iter().enumerate() {
        let best = fronts
            .iter()
            .take(FRONT_CANDIDATES)
            .map(|front| {
                let up = uppers
                    .iter()
                    .map(|half| resistance(half, index, front.input_gds[index]))
                    .fold(0.0, f64::max);
                let down = lowers
                    .iter()
                    .map(|half| resistance(half, index, 0.0))
                    .fold(0.0, f64::max);
                front.gm[index] * parallel(up, down)
            })
            .fold(0.0, f64::max);
        if nearest.is_none_or(|(gain, _)| best < gain) {
            nearest = Some((best, index));
        }
    }
    match nearest {
        Some((gain, index)) => format!(
            "ota cannot be sized: DC gain at VCM at {} is {:.2} dB at best, against {:.2} dB",
            corners[index].name,
            20.0 * gain.log10(),
            20.0 * requirements.gain_vv.log10()
        ),
        None => "ota cannot be sized: no corners to size at".to_string(),
    }
}

// Every pin voltage must lie on the tables' vgs and vds axes, so that no search point is refused for that alone
pub fn within_tables(design: &Design, corners: &[Corner], tables: &[CornerTables]) -> Result<()> {
    for (corner, set) in corners.iter().zip(tables) {
        let voltages = [("vdd", corner.vdd), ("VCM", design.conditions.vcm_v)];
        if let Some(miss) = set.outside_axes(&corner.name, &[(2, "vgs"), (3, "vds")], &voltages) {
            return fail(format!("ota: {}", miss));
        }
    }
    Ok(())
}

// Names the front-stage constraint that nothing met, with the best figure found
fn front_message(design: &Design, corners: &[Corner], tables: &[CornerTables], requirements: &Requirements) -> String {
    let reference = design.conditions.ibias_ua * 1e-6;
    let vcm = design.conditions.vcm_v;
    let mut best_tail: Vec<f64> = vec![f64::NEG_INFINITY; corners.len()];
    for option in options(tables, &FINGER_CHOICES, design.ota.max_fingers) {
        for (index, (corner, table)) in corners.iter().zip(tables).enumerate() {
            let device = Device::new(table, Polarity::N, size_of(option, design));
            if let Ok(vgs) = device.vgs_for(0.5 * reference, Some(corner.vdd - 0.4), 0.0) {
                best_tail[index] = best_tail[index].max(vcm - vgs);
            }
        }
    }
    for (index, corner) in corners.iter().enumerate() {
        if best_tail[index] < requirements.tail_min_v {
            return format!(
                "ota cannot be sized: voltage across the tail at {} is {:.3} V at best, against {:.3} V",
                corner.name, best_tail[index], requirements.tail_min_v
            );
        }
    }
    format!(
        "ota cannot be sized: no input pair and tail leave {:.3} V across the tail and reach the \
         transconductance for settling within {:.1} ns at every corner",
        requirements.tail_min_v,
        requirements.available_s * 1e9
    )
}

// SIZING FILE
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OtaCorner {
    pub gain_vv: f64,
    pub gain_db: f64,
    pub gain_swing_db: f64,
    pub gbw_hz: f64,
    pub pm_deg: f64,
    pub tail_v: f64,
    pub settle_ns: f64,
    pub supply_ua: f64,
    pub gm_in_us: f64,
    pub c_out_ff: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OtaSizing {
    pub sd_length_um: f64,
    pub area_um2: f64,
    pub cf_units: u32,
    pub cf_pf: f64,
    pub swing_v: f64,
    pub load_ff: f64,
    pub load_cf_ff: f64,
    pub load_comparator_ff: f64,
    pub load_wiring_ff: f64,
    pub gain_required_vv: f64,
    pub gain_swing_required_vv: f64,
    pub phase_required_deg: f64,
    pub vcm_tail_margin_v: f64,
    pub vcm_s3_margin_v: f64,
    pub vcm_searched_v: f64,
    pub s3_limit_found: bool,
    pub group: Vec<Group>,
    pub predicted: BTreeMap<String, OtaCorner>,
    #[serde(default)]
    pub crossing: BTreeMap<String, OtaCorner>,
}

impl OtaSizing {
    pub fn check(&self, source: &str, corners: &[String]) -> Result<()> {
        let at = format!("{}: ota", source);
        for (key, value, range) in [
            ("sd_length_um", self.sd_length_um, Range::open_closed(0.0, 10.0)),
            ("area_um2", self.area_um2, Range::open(0.0, 1e6)),
            ("cf_units", self.cf_units as f64, Range::closed(1.0, 10000.0)),
            ("cf_pf", self.cf_pf, Range::open(0.0, 1e4)),
            ("swing_v", self.swing_v, Range::open(0.0, 1.0)),
            ("load_ff", self.load_ff, Range::closed(0.0, 1e6)),
            ("load_cf_ff", self.load_cf_ff, Range::closed(0.0, 1e6)),
            ("load_comparator_ff", self.load_comparator_ff, Range::closed(0.0, 1e6)),
            ("load_wiring_ff", self.load_wiring_ff, Range::closed(0.0, 1e6)),
            (
                "phase_required_deg",
                self.phase_required_deg,
                Range::closed_open(0.0, 90.0),
            ),
            ("gain_required_vv", self.gain_required_vv, Range::closed(1.0, 1e9)),
            (
                "gain_swing_required_vv",
                self.gain_swing_required_vv,
                Range::closed(1.0, 1e9),
            ),
            ("vcm_tail_margin_v", self.vcm_tail_margin_v, Range::closed(-2.0, 2.0)),
            ("vcm_s3_margin_v", self.vcm_s3_margin_v, Range::closed(-2.0, 2.0)),
            ("vcm_searched_v", self.vcm_searched_v, Range::closed(0.0, 2.0)),
        ] {
            range.check(&at, key, value)?;
        }
        let parts = self.load_cf_ff + self.load_comparator_ff + self.load_wiring_ff;
        if (parts - self.load_ff).abs() > 1e-3 * self.load_ff.max(1.0) {
            return fail(format!(
                "{}: load_ff = {} is not the sum of its parts, {}",
                at, self.load_ff, parts
            ));
        }
        let expected: Vec<&str> = GROUPS.iter().map(|g| g.0).collect();
        check_groups(&at, &self.group, &expected, self.predicted.keys(), corners)?;
        if let Some(name) = self.crossing.keys().find(|name| corners.contains(name)) {
            return fail(format!("{}: crossing '{}' has the name of a corner", at, name));
        }
        let predictions = self.predicted.iter().map(|p| ("predicted", p));
        for (kind, (corner, figures)) in predictions.chain(self.crossing.iter().map(|p| ("crossing", p))) {
            let place = format!("{}.{}.{}", at, kind, corner);
            for (key, value, range) in [
                ("gain_vv", figures.gain_vv, Range::open(1.0, 1e9)),
                ("gain_db", figures.gain_db, Range::open(0.0, 180.0)),
                ("gain_swing_db", figures.gain_swing_db, Range::open(-200.0, 180.0)),
                ("gbw_hz", figures.gbw_hz, Range::open(0.0, 1e12)),
                ("pm_deg", figures.pm_deg, Range::closed(-180.0, 180.0)),
                ("tail_v", figures.tail_v, Range::closed(0.0, 2.0)),
                ("settle_ns", figures.settle_ns, Range::open(0.0, 1e9)),
                ("supply_ua", figures.supply_ua, Range::open(0.0, 1e6)),
                ("gm_in_us", figures.gm_in_us, Range::open(0.0, 1e6)),
                ("c_out_ff", figures.c_out_ff, Range::open(0.0, 1e9)),
            ] {
                range.check(&place, key, value)?;
            }
            let db = 20.0 * figures.gain_vv.log10();
            if (db - figures.gain_db).abs() > 0.01 {
                return fail(format!(
                    "{}: gain_db = {} does not match gain_vv = {} ({:.3} dB)",
                    place, figures.gain_db, figures.gain_vv, db
                ));
            }
        }
        Ok(())
    }

    pub fn group(&self, name: &str) -> Result<&Group> {
        self.group
            .iter()
            .find(|g| g.name == name)
            .ok_or_else(|| Error(format!("sizing has no OTA group '{}'", name)))
    }

    pub fn sizes(&self) -> Sizes {
        Sizes {
            groups: self.group.iter().map(|g| (g.name.clone(), g.size())).collect(),
        }
    }
}

// MARGINS OF VCM
// How far VCM can fall at ss_cold before the tail has less than its minimum, taken as the tail's excess
pub fn tail_margin(figures: &[Figures], requirements: &Requirements) -> f64 {
    figures
        .iter()
        .map(|f| f.tail_v - requirements.tail_min_v)
        .fold(f64::INFINITY, f64::min)
}

// The figures of the sign-off corners come first in the sized OTA, then those of the crossings
pub fn ota_sizing(
    design: &Design,
    corners: &[Corner],
    crossings: &[Corner],
    sized: &Sized,
    requirements: &Requirements,
    s3_margin: (f64, f64, bool),
) -> OtaSizing {
    let group = GROUPS
        .iter()
        .map(|(name, _)| {
            let size = sized.sizes.groups[*name];
            Group {
                name: name.to_string(),
                l_um: size.l_um,
                finger_w_um: size.finger_w_um,
                fingers: size.fingers,
            }
        })
        .collect();
    let table = |corners: &[Corner], figures: &[Figures]| -> BTreeMap<String, OtaCorner> {
        corners
            .iter()
            .zip(figures)
            .map(|(corner, f)| {
                (
                    corner.name.clone(),
                    OtaCorner {
                        gain_vv: round_sig(f.gain_vv, 6),
                        gain_db: round_sig(20.0 * round_sig(f.gain_vv, 6).log10(), 6),
                        gain_swing_db: round_sig(20.0 * f.gain_swing_vv.log10(), 6),
                        gbw_hz: round_sig(f.gbw_hz, 6),
                        pm_deg: round_sig(f.pm_deg, 4),
                        tail_v: round_sig(f.tail_v, 4),
                        settle_ns: round_sig(f.settle_s * 1e9, 4),
                        supply_ua: round_sig(f.supply_a * 1e6, 4),
                        gm_in_us: round_sig(f.gm_in_s * 1e6, 4),
                        c_out_ff: round_sig(f.c_out_f * 1e15, 4),
                    },
                )
            })
            .collect()
    };
    let (signoff, crossing) = sized.figures.split_at(corners.len().min(sized.figures.len()));
    OtaSizing {
        sd_length_um: design.layout.sd_length_um,
        area_um2: round_sig(sized.area_um2, 6),
        cf_units: requirements.cf_units,
        cf_pf: round_sig(requirements.cf_f * 1e12, 6),
        swing_v: design.cf.swing_v,
        load_ff: round_sig(requirements.load_f * 1e15, 6),
        load_cf_ff: round_sig(requirements.cf_units as f64 * design.cf.bottom_plate_ff, 6),
        load_comparator_ff: round_sig(requirements.comparator_f * 1e15, 6),
        load_wiring_ff: design.ota.wiring_ff,
        phase_required_deg: requirements.phase_margin_deg,
        gain_required_vv: round_sig(requirements.gain_vv, 6),
        gain_swing_required_vv: round_sig(requirements.swing_gain_vv, 6),
        vcm_tail_margin_v: round_sig(tail_margin(signoff, requirements), 3),
        vcm_s3_margin_v: round_sig(s3_margin.0, 3),
        vcm_searched_v: round_sig(s3_margin.1, 4),
        s3_limit_found: s3_margin.2,
        group,
        predicted: table(corners, signoff),
        crossing: table(crossings, crossing),
    }
}

// S3's settling time constants per corner, from the switch sizing's transfer throw
pub fn s3_time_constants(switches: &SwitchSizing, corners: &[Corner]) -> Result<Vec<f64>> {
    let throw = switches
        .throw
        .iter()
        .find(|t| t.name == "s3_sum")
        .ok_or_else(|| Error("the switch sizing has no s3_sum throw".into()))?;
    let residue_log = (1.0 / switches.settle_error).ln();
    corners
        .iter()
        .map(|corner| {
            throw
                .settle_ns
                .get(&corner.name)
                .map(|ns| ns * 1e-9 / residue_log)
                .ok_or_else(|| Error(format!("s3_sum has no settling time at {}", corner.name)))
        })
        .collect()
}

// S3's time constant at a condition that the switch sizing did not list, from its sized fingers
pub fn s3_time_constant_at(
    design: &Design,
    corner: &Corner,
    tables: &CornerTables,
    switches: &SwitchSizing,
) -> Result<f64> {
    let spec = switches::throw_specs(design)
        .into_iter()
        .find(|spec| spec.name == "s3_sum")
        .ok_or_else(|| Error("the switches have no s3_sum throw".into()))?;
    let throw = switches
        .throw
        .iter()
        .find(|t| t.name == spec.name)
        .ok_or_else(|| Error("the switch sizing has no s3_sum throw".into()))?;
    let ron = switches::throw_ron(design, corner, tables, &spec, throw.nfet_fingers, throw.pfet_fingers)?;
    Ok(ron * spec.load_f)
}

// How far VCM can rise before S3, as sized, and the OTA no longer settle a transfer in time, at the corner
// where that comes first, and the highest VCM searched, 50 mV below the lowest supply.
pub fn s3_margin(
    design: &Design,
    corners: &[Corner],
    tables: &[CornerTables],
    switches: &SwitchSizing,
    figures: &[Figures],
    s3_time_constants: &[f64],
) -> Result<(f64, f64, bool)> {
    let specs = switches::throw_specs(design);
    let residue_log = (1.0 / switches.settle_error).ln();
    let available = design.half_period_s();
    let settles = |vcm: f64| -> Result<bool> {
        let mut shifted = design.clone();
        shifted.conditions.vcm_v = vcm;
        for (index, (corner, table)) in corners.iter().zip(tables).enumerate() {
            let ota_tau = figures[index].settle_s / residue_log - s3_time_constants[index];
            for spec in specs.iter().filter(|spec| spec.switch == 3) {
                let throw = switches
                    .throw
                    .iter()
                    .find(|t| t.name == spec.name)
                    .ok_or_else(|| Error(format!("the switch sizing has no {} throw", spec.name)))?;
                // A switch that cannot be evaluated sets no limit, so its error stops the margin search
                let ron = switches::throw_ron(&shifted, corner, table, spec, throw.nfet_fingers, throw.pfet_fingers)
                    .map_err(|error| Error(format!("ota: S3 margin at VCM = {} V: {}", vcm, error)))?;
                if residue_log * (ron * spec.load_f + ota_tau) > available {
                    return Ok(false);
                }
            }
        }
        Ok(true)
    };
    let start = design.conditions.vcm_v;
    let top = corners.iter().map(|c| c.vdd).fold(f64::INFINITY, f64::min) - 0.05;
    if !settles(start)? {
        return Ok((0.0, top, true));
    }
    if settles(top)? {
        return Ok((top - start, top, false));
    }
    let (mut low, mut high) = (start, top);
    for _ in 0..40 {
        let middle = 0.5 * (low + high);
        if settles(middle)? {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok((low - start, top, true))
}

// REPORT
pub fn report(ota: &OtaSizing, corners: &[String]) -> String {
    let row = |corner: &str, p: &OtaCorner| {
        format!(
            "{:<13} {:>8.2} {:>9.2} {:>8.2} {:>7.1} {:>7.3} {:>10.1} {:>10.2}\n",
            corner,
            p.gain_db,
            p.gain_swing_db,
            p.gbw_hz * 1e-6,
            p.pm_deg,
            p.tail_v,
            p.settle_ns,
            p.supply_ua
        )
    };
    let db = |gain: f64| 20.0 * gain.log10();
    let mut text = format!(
        "ota: needs {:.0} V/V ({:.2} dB) at VCM and {:.2} dB over VCM +- the swing, CF = {} units, {:.2} pF at the low MIM corner\n",
        ota.gain_required_vv,
        db(ota.gain_required_vv),
        db(ota.gain_swing_required_vv),
        ota.cf_units,
        ota.cf_pf
    );
    text.push_str(&format!(
        "ota load {:.1} fF: CF bottom plates {:.1} fF, comparator input {:.1} fF (predicted), wiring {:.1} fF (estimate)\n",
        ota.load_ff, ota.load_cf_ff, ota.load_comparator_ff, ota.load_wiring_ff
    ));
    text.push_str("group       L_um  fingers  devices\n");
    for group in &ota.group {
        text.push_str(&format!(
            "{:<10} {:>5}  {:>7}  {:>7}\n",
            group.name,
            group.l_um,
            group.fingers,
            group_count(&group.name)
        ));
    }
    text.push_str(&format!("ota area {:.1} um2 of fingers\n", ota.area_um2));
    text.push_str("corner         gain_dB  swing_dB  gbw_MHz  pm_deg  tail_V  settle_ns  supply_uA\n");
    for corner in corners {
        if let Some(p) = ota.predicted.get(corner) {
            text.push_str(&row(corner, p));
        }
    }
    for (corner, p) in &ota.crossing {
        text.push_str(&row(corner, p));
    }
    text.push_str(&format!(
        "VCM may fall {:.3} V before the tail has less than its minimum at some corner\n",
        ota.vcm_tail_margin_v
    ));
    if ota.s3_limit_found {
        text.push_str(&format!(
            "VCM may rise {:.3} V before S3 and the OTA no longer settle a transfer at some corner\n",
            ota.vcm_s3_margin_v
        ));
    } else {
        text.push_str(&format!(
            "VCM may rise at least {:.3} V, to {:.3} V where the search stops, and S3 and the OTA still settle a transfer\n",
            ota.vcm_s3_margin_v, ota.vcm_searched_v
        ));
    }
    text
}
